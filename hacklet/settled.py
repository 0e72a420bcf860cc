"""Settled run on its own"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hacklet import group, measure, spice
from hacklet import pulses as transistor

LEVELS = transistor.LEVELS


def found_levels(folder):
    """Whether each of the levels 0 to 3 wrote its operating point under folder."""
    found = []
    for level in range(LEVELS):
        try:
            path = transistor.settled_folder(folder, level) / "settled.txt"
            found.append(transistor.holds_level(transistor.operating_point(path, ["v(level)"])["v(level)"], level))
        except (measure.MeasurementError, spice.SimulationError):
            found.append(False)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the settled levels of the group at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", type=Path, default=None, help="a channel netlist in place of the tree's")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ:
        parser.error("the settled run on its own is no signoff bench")
    name = "skewed" if args.channel else "tree"
    folder = (args.folder or spice.ROOT / "build" / "settled" / f"{args.corner}-{name}").resolve()

    # run the four levels, keeping the logs of a failed one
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
    logs = [transistor.settled_folder(folder, level) / "settled.log" for level in range(LEVELS)]
    fresh = sum(transistor.fresh_points(log.read_text()) for log in logs if log.is_file())

    # report each level
    found_each = found_levels(folder)
    for level, found_level in enumerate(found_each):
        print(f"level {level}: {'operating points found on the first set of options' if found_level else 'no operating point'}")
    if failed is None:
        for pair, levels in found.items():
            for where, held in levels.items():
                print(f"pair {pair}: settled levels at the {where} {np.round(held * 1e3, 4)} mV")
    print(f"fresh_points = {fresh}")
    print(f"levels_found = {sum(found_each)}")
    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
