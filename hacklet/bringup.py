"""Bring-up bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hacklet import drift, group, link, measure, spice, training
from hacklet import pulses as transistor

STEPS = link.STEPS
CODES = link.CODES
MIDSCALE = group.MIDSCALE


def conditions(corner, header):
    """Supply (V) and temperature (C) of the run, checked against the header that its decks include.

    Under signoff a row's at key moves the supply and temperature away from the corner's entry, so
    signoff's own values are taken there and the corner's entry only outside it.
    """
    entry = spice.setting(corner)
    supply = float(os.environ.get("SIGNOFF_VDD") or entry["vdd"])
    temperature = float(os.environ.get("SIGNOFF_TEMP") or entry["temp"])
    header_temperature, header_supply = drift.conditions_of(Path(header).read_text())
    if abs(header_supply - supply) > 1e-9 or abs(header_temperature - temperature) > 1e-9:
        raise ValueError(f"{header} sets {header_supply:g} V and {header_temperature:g} C, "
                         f"not the run's {supply:g} V and {temperature:g} C")
    return supply, temperature


def slicer_steps_mv(folder):
    """The three settled steps (mV) at the slicer input at mid-scale trim, from the settled run in folder."""
    held = transistor.read_settled(folder)
    return np.mean([np.diff(held[pair]["slicer"]) for pair in group.PAIRS], axis=0) * 1e3


def step_ratio(steps_mv):
    """Smallest over largest of the three settled steps."""
    steps = np.asarray(steps_mv, dtype=float)
    if steps.shape != (STEPS,) or not np.all(np.isfinite(steps)) or not np.all(steps > 0):
        raise ValueError(f"three finite positive steps needed, got {steps_mv!r}")
    return float(steps.min() / steps.max())


def pair_models(steps_mv, trim_ratio):
    """The eight pair models that the logic trains on, all the same, from the transistor group's runs.

    Segment k's step at code c is its settled step at the slicer at mid-scale times the trim run's
    ratio at c. The cursors, main tap and timing are the nominal pair's, since the bench makes no
    staircase run.
    """
    steps = np.asarray(steps_mv, dtype=float)
    ratio = np.asarray(trim_ratio, dtype=float)
    step_ratio(steps)
    if ratio.shape != (STEPS, CODES):
        raise ValueError(f"the trim ratio must have shape ({STEPS}, {CODES}), got {ratio.shape}")
    if not np.all(np.isfinite(ratio)) or not np.all(ratio > 0):
        raise ValueError("the trim ratio holds a value that is not finite and positive")
    if np.max(np.abs(ratio[:, MIDSCALE] - 1)) > 1e-6:
        raise ValueError(f"the trim ratio at code {MIDSCALE} is {ratio[:, MIDSCALE].tolist()}, not 1")

    nominal = link.PairModel.nominal()
    model = link.PairModel(steps[:, None] * ratio, nominal.cursors, nominal.main, nominal.timing)
    return [model] * training.PAIRS


def transistor_runs(setup, vdd, folder):
    """The trim run and the settled run side by side, each in a run folder of its own under folder."""
    settled_folder = group.run_folder(folder, "settled")
    with group.pool() as workers:
        trim = workers.submit(transistor.run_trim, setup, vdd, group.run_folder(folder, "trim"))
        settled = workers.submit(transistor.run_settled, setup, vdd, settled_folder)
        trim_ratio = trim.result()
        settled.result()
    return trim_ratio, slicer_steps_mv(settled_folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train the logic on the transistor group's trim and settled runs.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="a locked corner, or a crossed corner outside signoff")
    parser.add_argument("--folder", type=Path, default=None)
    args = parser.parse_args(argv)
    signoff = "SIGNOFF_DIR" in os.environ
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder
                  or spice.ROOT / "build" / "bringup" / args.corner).resolve()

    start = group.cpu_children()
    try:
        # set up the corner and the group
        spice.prepare(folder, None if signoff else args.corner)
        header = os.environ.get("SIGNOFF_HEADER") or folder / "header.spice"
        vdd, temperature = conditions(args.corner, header)
        print(f"bring-up at {args.corner}, {vdd:g} V, {temperature:g} C in {folder}", flush=True)
        setup = group.setup_for(args.corner, folder, [], 1.0, None)

        # build the pair models from the transistor runs
        print("stage 1: trim run and settled run", flush=True)
        trim_ratio, steps = transistor_runs(setup, vdd, folder)
        print(f"settled steps at the slicer input {np.round(steps, 1).tolist()} mV at code {MIDSCALE}", flush=True)
        models = pair_models(steps, trim_ratio)

        # train the logic on them
        print("stage 2: training, the logic in Icarus around the pair models", flush=True)
        trained = training.train(models, folder / "training", seed=1)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"bringup FAILED: {error}", file=sys.stderr)
        return 1

    # report, with a training that ends without ready as a figure
    print(f"training: ready {int(trained.ready)}, flags {trained.flags:#04x} "
          f"({', '.join(trained.flag_names()) or 'none'}), {trained.words} words"
          + (", timed out" if trained.timed_out else ""), flush=True)
    for index, codes in enumerate(trained.trim):
        print(f"pair {index}: trim codes {' '.join(str(int(code)) for code in codes)}")
    print(f"ran at {args.corner}, {vdd:g} V, {temperature:g} C")
    print(f"ready = {int(trained.ready)}")
    print(f"flags = {trained.flags}")
    print(f"trim_code_min = {int(np.min(trained.trim))}")
    print(f"trim_code_max = {int(np.max(trained.trim))}")
    print(f"settled_step_ratio = {step_ratio(steps):.4g}")
    for segment, step in enumerate(steps, start=1):
        print(f"settled_step_{segment}_mv = {step:.2f}")
    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
