"""Lane plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from hacklet import group, measure, spice


def eye(folder, output, corner):
    """Fold the slicer input around each sampling edge of the PRBS run."""
    probes = group.SLICE_PROBES + group.CLOCK_PROBES
    columns = dict(zip(["time"] + probes, measure.load_columns(Path(folder) / "prbs.txt", probes)))
    time = columns["time"]
    vdd = float(spice.corner(corner)["vdd"])
    edges = np.sort(np.concatenate([measure.crossings(time, columns[c], vdd / 2, "rise") for c in group.CLOCK_PROBES]))
    edges = edges[(edges > group.SETTLE) & (edges + group.UI < time[-1])]

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=90, sharey=True)
    offsets = np.linspace(-group.UI, group.UI, 201)
    for axis, pair in zip(axes, group.PAIRS):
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


def bathtub(folder, output, corner):
    """Worst slicer's error rate against the offset from its sampling instant, from a model run."""
    path = Path(folder) / "bathtub.txt"
    if not path.is_file():
        raise spice.SimulationError(f"no bathtub file {path}; run the model bench first")
    with open(path) as handle:
        names = handle.readline().split()
        if names != ["offset", "error_rate"]:
            raise ValueError(f"{path}: header {names} is not offset error_rate")
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected two finite columns of at least 10 rows")
    offsets, rates = table[:, 0], np.clip(table[:, 1], 1e-18, 1)

    figure, axis = plt.subplots(figsize=(4.8, 3.2), dpi=90)
    axis.semilogy(offsets * 1e12, rates, color="tab:blue", lw=1.2)
    axis.axhline(1e-12, color="tab:red", lw=0.8, ls="--", label="1e-12")
    axis.axvline(0, color="k", lw=0.8, ls=":", label="sampling instant")
    axis.set_ylim(1e-18, 1)
    axis.set_xlabel("offset from the sampling instant (ps)")
    axis.set_ylabel("estimated error rate")
    axis.set_title(f"Bathtub, worst slicer, model at {corner}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def training_trace(folder, output):
    """The training trace of a lane run, from the result its cocotb bench wrote."""
    import json
    from types import SimpleNamespace

    from hacklet import training

    path = Path(folder) / "training" / "result.json"
    if not path.is_file():
        raise ValueError(f"no training result at {path}")
    data = json.loads(path.read_text())
    trace = [{key: np.array(value) if isinstance(value, list) else value for key, value in row.items()}
             for row in data["trace"]]
    training.plot_trace(SimpleNamespace(trace=trace, ready=data["ready"], flags=data["flags"]), output)
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the eye at the slicer input, or the training trace, from a lane run.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--training", action="store_true", help="draw the training trace instead of the eye")
    args = parser.parse_args(argv)
    if args.training:
        try:
            training_trace(args.folder, args.output)
        except (KeyError, ValueError) as error:
            print(f"plot FAILED: {error}", file=sys.stderr)
            return 1
        return 0
    output = args.output / f"eye_{args.corner}.png" if args.output.is_dir() else args.output
    try:
        eye(args.folder, output, args.corner)
    except (spice.SimulationError, ValueError) as error:
        print(f"plot FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
