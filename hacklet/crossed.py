"""Block benches at the crossed corners"""

import argparse
import sys
from pathlib import Path

from hacklet import block, spice

SUMMARY = spice.ROOT / "build" / "blocks" / "crossed_summary.txt"


def summary_lines(deck, corner, figures, seconds, failure=None):
    status = f"FAILED {failure}" if failure else "ok"
    lines = [f"[{Path(deck).stem} {corner}] {status}"]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    if seconds is not None:
        lines.append(f"cpu_seconds = {seconds:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block testbenches at the crossed corners, one run at a time.")
    parser.add_argument("decks", type=Path, nargs="+")
    parser.add_argument("--corners", nargs="+", help="crossed or locked corners, every crossed corner if none")
    parser.add_argument("--summary", type=Path, default=SUMMARY)
    args = parser.parse_args(argv)
    corners = args.corners or list(spice.crossings())

    # check every name before the first run
    for corner in corners:
        spice.setting(corner)
    for deck in args.decks:
        if not deck.is_file():
            raise SystemExit(f"no deck {deck}")

    # run each deck at each corner, keeping the summary up to date
    args.summary.parent.mkdir(parents=True, exist_ok=True)
    lines = []
    failures = 0
    for deck in args.decks:
        for corner in corners:
            try:
                log, seconds = block.run_block(deck, corner)
            except spice.SimulationError as error:
                failures += 1
                print(f"FAILED: {error}", flush=True)
                lines += summary_lines(deck, corner, {}, None, error) + [""]
                args.summary.write_text("\n".join(lines))
                continue
            figures = spice.measures("\n".join(block.figure_lines(log)))
            lines += summary_lines(deck, corner, figures, seconds) + [""]
            args.summary.write_text("\n".join(lines))
            print(f"{deck.stem} at {corner}: {len(figures)} figures, {seconds:.1f} CPU seconds", flush=True)

    print(f"runs = {len(args.decks) * len(corners)}")
    print(f"failed_runs = {failures}")
    print(f"summary in {args.summary}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
