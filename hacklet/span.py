"""Timing span of a pair's eyes"""

from typing import NamedTuple

import numpy as np

from hacklet import measure

UI = 125e-12
STEP = 2e-12
# 64 steps either side reach 128 ps, just past one UI
OFFSETS = np.arange(-64, 65) * STEP
EDGES = "rf"


class Span(NamedTuple):
    left: float
    right: float

    @property
    def width(self):
        return self.right - self.left

    @property
    def centre(self):
        return (self.left + self.right) / 2


def clock_edges(clocks, count):
    """The edge ('r' for ck, 'f' for ckb) that decided each symbol, as an array."""
    if not isinstance(clocks, str):
        raise measure.MeasurementError(f"clock edges must be a string of 'r' and 'f', got {type(clocks).__name__}")
    edges = np.array(list(clocks))
    if edges.size != count or not np.all(np.isin(edges, list(EDGES))):
        raise measure.MeasurementError(f"{edges.size} clock edges of 'r' and 'f' for {count} symbols")
    return edges


def pair_heights(samples, symbols, clocks):
    """The six eye heights of a pair: three over its ck-edge samples, then three over its ckb-edge samples."""
    samples = np.asarray(samples, dtype=float)
    symbols = np.asarray(symbols)
    edges = clock_edges(clocks, symbols.size)
    if samples.shape != symbols.shape:
        raise measure.MeasurementError(f"{samples.size} samples but {symbols.size} symbols")
    heights = []
    for edge in EDGES:
        try:
            heights.append(measure.eye_heights(samples[edges == edge], symbols[edges == edge]))
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"edge {edge}: {error}") from error
    return np.concatenate(heights)


def open_span(offsets, worst):
    """Open stretch (worst height above zero) that holds offset 0, or the nearest one.

    Each edge is interpolated between its last open and first closed step. A stretch that runs
    to the end of the scan has no edge there, so it fails rather than being reported short.
    """
    offsets = np.asarray(offsets, dtype=float)
    worst = np.asarray(worst, dtype=float)
    if offsets.ndim != 1 or offsets.size < 3 or worst.shape != offsets.shape:
        raise measure.MeasurementError(f"{worst.size} heights for {offsets.size} offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(worst))):
        raise measure.MeasurementError("offsets or heights hold NaN or infinite values")
    steps = np.diff(offsets)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps[0]:
        raise measure.MeasurementError("offsets must rise in equal steps")
    if offsets[0] > -UI or offsets[-1] < UI:
        raise measure.MeasurementError(f"the scan from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
                                       "does not reach one UI either side")

    # pick the open step nearest offset 0
    is_open = worst > 0
    if not np.any(is_open):
        raise measure.MeasurementError(f"no offset opens every eye; the best is {worst.max() * 1e3:.1f} mV")
    candidates = np.flatnonzero(is_open)
    index = int(candidates[np.argmin(np.abs(offsets[candidates]))])

    # walk out to the first closed step on each side
    closed = np.flatnonzero(~is_open)
    before, after = closed[closed < index], closed[closed > index]
    if before.size == 0 or after.size == 0:
        raise measure.MeasurementError(f"the open span around {offsets[index] * 1e12:.1f} ps runs to the end "
                                       f"of the scan ({offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps)")
    edges = []
    for outside, inside in ((before[-1], before[-1] + 1), (after[0], after[0] - 1)):
        fraction = worst[inside] / (worst[inside] - worst[outside])
        edges.append(offsets[inside] + (offsets[outside] - offsets[inside]) * fraction)
    return Span(float(edges[0]), float(edges[1]))


def scan(samples_at, symbols, clocks, offsets=OFFSETS):
    """Span of common offsets with all six eyes open, samples_at(offset) giving every symbol's sample."""
    worst = [np.min(pair_heights(samples_at(offset), symbols, clocks)) for offset in offsets]
    return open_span(offsets, worst)


def lane_span(time, diff, instants, symbols, clocks, offsets=OFFSETS):
    """Span of a pair's slicer input, each instant moved by the same offset."""
    instants = np.asarray(instants, dtype=float)
    return scan(lambda offset: measure.sample(time, diff, instants + offset), symbols, clocks, offsets)


def figures(spans, prefix=""):
    """Left and right edge, width and centre of each pair's span, in ps."""
    found = {}
    for pair, span in spans.items():
        for name in ("left", "right", "width", "centre"):
            found[f"{prefix}span_{pair}_{name}_ps"] = getattr(span, name) * 1e12
    if spans:
        found[f"{prefix}span_reach_ui"] = reach(spans) / UI
    return found


def reach(spans):
    """Distance (s) from the sampling instant, offset 0, to the nearer end of the narrower pair's span.

    It is negative where the instant lies outside a pair's open span.
    """
    if not spans:
        raise measure.MeasurementError("no pair has a timing span")
    return min(min(-found.left, found.right) for found in spans.values())


def agreement(lane, model):
    """Largest centre error (ps) and width error (% of the lane's width) over the pairs."""
    if not lane or set(lane) != set(model):
        raise measure.MeasurementError(f"lane spans of pairs {sorted(lane)}, model spans of {sorted(model)}")
    centre, width = [], []
    for pair in lane:
        if lane[pair].width <= 0:
            raise measure.MeasurementError(f"pair {pair}: lane span is {lane[pair].width * 1e12:.1f} ps wide")
        centre.append(abs(lane[pair].centre - model[pair].centre) * 1e12)
        width.append(abs(lane[pair].width - model[pair].width) / lane[pair].width * 100)
    return {"span_centre_error_ps": max(centre), "span_width_error_pct": max(width)}
