"""Lane plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hacklet import lane, measure, spice


def eye(folder, output, corner):
    """Fold the slicer input around each sampling edge of the PRBS run."""
    probes = lane.SLICE_PROBES + lane.CLOCK_PROBES
    columns = dict(zip(["time"] + probes, measure.load_columns(Path(folder) / "prbs.txt", probes)))
    time = columns["time"]
    vdd = float(spice.corner(corner)["vdd"])
    edges = np.sort(np.concatenate([measure.crossings(time, columns[c], vdd / 2, "rise") for c in lane.CLOCK_PROBES]))
    edges = edges[(edges > lane.SETTLE) & (edges + lane.UI < time[-1])]

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=90, sharey=True)
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    for axis, pair in zip(axes, lane.PAIRS):
        diff = columns[f"v({pair}_slicep)"] - columns[f"v({pair}_slicen)"]
        for edge in edges:
            axis.plot(offsets * 1e12, np.interp(edge + offsets, time, diff) * 1e3, color="tab:blue", lw=0.4, antialiased=False)
        axis.axvline(0, color="k", lw=0.8, ls="--")
        axis.set_title(f"pair {pair}, {len(edges)} edges")
        axis.set_xlabel("time from sampling edge (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input, differential (mV)")
    figure.suptitle(f"Slicer input eye, schematic lane at {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the eye at the slicer input from a lane run.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    output = args.output / f"eye_{args.corner}.png" if args.output.is_dir() else args.output
    try:
        eye(args.folder, output, args.corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"plot FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
