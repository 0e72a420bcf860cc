"""Run a block testbench at one corner"""

import argparse
import sys
import resource
from pathlib import Path

from hacklet import spice


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure_lines(log):
    return [line.strip() for line in log.splitlines()
            if "=" in line and not line.lstrip().startswith(("*", "Note", "Warning"))]


def run_block(deck, corner, echo=False):
    """Run one deck at a locked or crossed corner; return its log and CPU seconds, or raise."""
    deck = Path(deck)
    spice.setting(corner)
    folder = spice.ROOT / "build" / "blocks" / deck.stem / corner
    spice.prepare(folder, corner)
    print(f"running {deck} at {corner} in {folder}", flush=True)
    start = child_seconds()
    log = spice.run(deck, folder, echo=echo)
    return log, child_seconds() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a plain ngspice block testbench at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt", help="a locked corner or a crossed corner")
    parser.add_argument("--echo", action="store_true", help="print the whole ngspice log")
    args = parser.parse_args(argv)

    # run and report
    try:
        log, seconds = run_block(args.deck, args.corner, echo=args.echo)
    except spice.SimulationError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for line in figure_lines(log):
        print(line)
    print(f"cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
