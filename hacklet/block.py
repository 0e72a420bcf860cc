"""Run a block testbench at one corner"""

import argparse
import sys
import resource
from pathlib import Path

from hacklet import spice


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a plain ngspice block testbench at one corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--echo", action="store_true", help="print the whole ngspice log")
    args = parser.parse_args(argv)

    # make the run folder
    folder = spice.ROOT / "build" / "blocks" / args.deck.stem / args.corner
    spice.prepare(folder, args.corner)
    print(f"running {args.deck} at {args.corner} in {folder}", flush=True)

    # run and report
    start = child_seconds()
    try:
        log = spice.run(args.deck, folder, echo=args.echo)
    except spice.SimulationError as error:
        print(f"FAILED: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if "=" in line and not line.lstrip().startswith(("*", "Note", "Warning")):
            print(line.strip())
    print(f"cpu_seconds = {child_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
