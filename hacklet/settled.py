"""Settled run on its own"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hacklet import group, measure, spice
from hacklet import pulses as transistor

LEVELS = 4


def found_levels(folder):
    """Levels of the settled sweep in its output file, 0 where the run wrote none."""
    try:
        return int(transistor.sweep_columns(Path(folder) / "settled.txt", [])[0].size)
    except (measure.MeasurementError, spice.SimulationError):
        return 0


def level_starts(found, fresh, failed):
    """How each of the levels 0 to 3 was found, and whether that was on its first try.

    ngspice finds the first level from the deck's operating-point options and tries each later one from
    the level before. Where that fails it starts again from scratch, which the log counts.
    """
    if not 0 <= found <= LEVELS:
        raise measure.MeasurementError(f"the settled sweep holds {found} levels, not 0 to {LEVELS}")
    later = max(fresh - 1, 0)
    every = later >= found - 1 + int(failed)
    starts = []
    for level in range(LEVELS):
        if level >= found:
            starts.append(("no operating point", False))
        elif level == 0:
            starts.append(("first level of the sweep", True))
        elif later == 0:
            starts.append(("from the level before", True))
        elif every:
            starts.append(("from a fresh operating point", False))
        else:
            starts.append((f"found, with {later} later levels from a fresh operating point", False))
    return starts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the settled sweep of the group at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", type=Path, default=None, help="a channel netlist in place of the tree's")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        parser.error("the settled run on its own is no signoff bench")
    name = "skewed" if args.channel else "tree"
    folder = (args.folder or spice.ROOT / "build" / "settled" / f"{args.corner}-{name}").resolve()

    # run the sweep, keeping the log of a failed one
    start = group.cpu_children()
    spice.prepare(folder)
    vdd = float(spice.corner(args.corner)["vdd"])
    print(f"settled run at {args.corner} in {folder}" + (f" on {args.channel}" if args.channel else ""), flush=True)
    failed = None
    try:
        setup = group.setup_for(args.corner, folder, [], 1.0, None, args.channel)
        found = transistor.run_settled(setup, vdd, folder)
    except (spice.SimulationError, measure.MeasurementError) as error:
        failed = error
        print(f"settled run FAILED: {error}", flush=True)
    log = folder / "settled.log"
    fresh = transistor.fresh_points(log.read_text()) if log.is_file() else 0

    # report each level
    starts = level_starts(found_levels(folder) if failed else LEVELS, fresh, failed is not None)
    for level, (how, first) in enumerate(starts):
        print(f"level {level}: {how}, {'first try' if first else 'not on the first try'}")
    if failed is None:
        for pair, levels in found.items():
            for where, held in levels.items():
                print(f"pair {pair}: settled levels at the {where} {np.round(held * 1e3, 4)} mV")
    print(f"fresh_points = {fresh}")
    print(f"levels_first_try = {sum(first for _, first in starts)}")
    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
