"""Peak-distortion model of the PAM4 eyes"""

import argparse
import dataclasses
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import norm

from hacklet import group, measure, plots, prbs, spice, span
from hacklet import pulses as transistor
from hacklet.link import PairModel

UI = 125e-12
PERIOD = 2 * UI
TARGET_BER = 1e-12
Q = float(norm.isf(TARGET_BER))
RANDOM_JITTER = 1e-12
SLICER_NOISE = 1e-3
DUTY_LIMIT = 0.03 * PERIOD
SCAN_STEP = 0.25e-12
CODE_VOLTS = 1e-3
SLICERS = 6
PULSE_COLUMNS = ["time", "segment1", "segment2", "segment3"]
SECOND_PAIR_OFFSET = group.SECOND_PAIR_OFFSET


@dataclass
class Pulses:
    """Each segment's pulse response at the slicer input (V) against time from its slot's launch (s)."""
    time: np.ndarray
    segments: np.ndarray

    def __post_init__(self):
        self.time = np.asarray(self.time, dtype=float)
        self.segments = np.asarray(self.segments, dtype=float)
        if self.time.ndim != 1 or self.time.size < 8:
            raise measure.MeasurementError(f"pulse time needs at least 8 points, got shape {self.time.shape}")
        if self.segments.shape != (3, self.time.size):
            raise measure.MeasurementError(f"pulses must have shape (3, {self.time.size}), got {self.segments.shape}")
        if not (np.all(np.isfinite(self.time)) and np.all(np.isfinite(self.segments))):
            raise measure.MeasurementError("pulses hold NaN or infinite values")
        steps = np.diff(self.time)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps[0]:
            raise measure.MeasurementError("pulse time must rise in equal steps")

    def scaled(self, gains):
        return Pulses(self.time, self.segments * np.asarray(gains, dtype=float)[:, None])

    def peak(self):
        """Time of the largest sum of the three pulses."""
        return float(self.time[np.argmax(self.segments.sum(axis=0))])

    def settled_steps(self):
        """Each segment's settled step, the sum of its pulse over one sample a UI."""
        table, _ = cursor_table(self, np.array([self.peak()]))
        return table[0].sum(axis=1)


@dataclass
class Sampling:
    """Sampling instants of the ck and ckb slicers, on the pulses' time base."""
    rising: float
    falling: float
    spread: float = 0.0
    gains: dict = None
    duty_excursion: float = 0.0

    @property
    def duty_error(self):
        """Largest measured error of the falling-edge instant, from the ckb skew or from the duty cycle."""
        return max(abs(self.falling - self.rising), self.duty_excursion)

    def gain(self, pair, edge):
        """Level gain of a pair's ck ('r') or ckb ('f') samples from the clock ripple on the held levels."""
        if not self.gains or pair not in self.gains:
            return 1.0
        return self.gains[pair][0 if edge == "r" else 1]

    def on_edge(self, pulses, pair, edge):
        return pulses.scaled([self.gain(pair, edge)] * 3)


@dataclass
class Slicer:
    pair: str
    index: int
    sign: int
    instant: float
    threshold: float
    left: float
    right: float

    @property
    def eye(self):
        return self.index % 3

    @property
    def reach(self):
        """Distance from the instant to the nearer edge of its open window, negative outside it."""
        return min(self.instant - self.left, self.right - self.instant)

    @property
    def margin(self):
        return self.reach - Q * RANDOM_JITTER

    @property
    def width(self):
        return self.right - self.left - 2 * Q * RANDOM_JITTER


@dataclass
class Analysis:
    slicers: list
    duty_shift: float
    worse_sign: int
    spread: float
    heights: np.ndarray
    wire_term: float
    doubled: "Analysis" = None

    @property
    def worst(self):
        return min(self.slicers, key=lambda slicer: slicer.margin)

    @property
    def open_margin(self):
        """Timing margin before the wire term."""
        return self.worst.margin - self.spread / 2

    @property
    def timing_margin(self):
        return self.open_margin - self.wire_term

    @property
    def eye_min(self):
        """Smallest of the three worst-case eye heights at the sampling instants."""
        return float(np.min(self.heights))

    @property
    def centring_error(self):
        """Centre of the worst rising-edge eye against its sampling instant (positive when the eye is late)."""
        rising = min((s for s in self.slicers if s.index < 3), key=lambda slicer: slicer.margin)
        return (rising.left + rising.right) / 2 - rising.instant


def cursor_table(pulses, taus):
    """h_k(tau + j UI) for every tau, segment k and cursor j; the main cursor's index is returned with it."""
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    pre = int(np.ceil((taus.max() - pulses.time[0]) / UI))
    post = int(np.ceil((pulses.time[-1] - taus.min()) / UI))
    points = taus[:, None] + np.arange(-pre, post + 1)[None, :] * UI
    table = np.stack([np.interp(points, pulses.time, segment, left=0.0, right=0.0) for segment in pulses.segments],
                     axis=1)
    return table, pre


def eye_bounds(table, main):
    """Worst-case lower and upper edge of each eye, centred on the middle of the settled swing.

    A symbol at level s puts G(s, j) = sum of h_k(tau + j UI) over k <= s into cursor j. Eye e is
    bounded by level e with every other cursor at its largest G and level e + 1 with every other
    cursor at its smallest G.
    """
    zero = np.zeros_like(table[:, :1, :])
    levels = np.concatenate([zero, np.cumsum(table, axis=1)], axis=1)
    isi = np.delete(levels, main, axis=2)
    highest = isi.max(axis=1).sum(axis=1)
    lowest = isi.min(axis=1).sum(axis=1)
    centre = levels[:, 3, :].sum(axis=1) / 2
    at_main = levels[:, :, main] - centre[:, None]
    return at_main[:, :3] + highest[:, None], at_main[:, 1:] + lowest[:, None]


def eye_heights(pulses, tau):
    table, main = cursor_table(pulses, [tau])
    low, high = eye_bounds(table, main)
    return high[0] - low[0]


def open_window(pulses, eye, threshold, instant, noise=SLICER_NOISE):
    """Edges of the stretch around instant where eye clears threshold by Q times the noise on both sides."""
    taus = instant + np.arange(-round(UI / SCAN_STEP), round(UI / SCAN_STEP) + 1) * SCAN_STEP
    table, main = cursor_table(pulses, taus)
    low, high = eye_bounds(table, main)
    clearance = np.minimum(high[:, eye] - threshold, threshold - low[:, eye]) - Q * noise
    return window_edges(taus, clearance, instant)


def window_edges(taus, clearance, instant):
    """Open stretch (clearance >= 0) holding instant, or the nearest one; None when every point is closed."""
    is_open = clearance >= 0
    if not np.any(is_open):
        return None
    index = int(np.argmin(np.abs(taus - instant)))
    if not is_open[index]:
        candidates = np.flatnonzero(is_open)
        index = int(candidates[np.argmin(np.abs(taus[candidates] - instant))])
    closed = np.flatnonzero(~is_open)
    before, after = closed[closed < index], closed[closed > index]

    # interpolate the zero crossing on each side
    edges = []
    for outside, inside, end in ((before, 1, 0), (after, -1, -1)):
        if outside.size == 0:
            edges.append(taus[end])
            continue
        k = outside[-1] if inside == 1 else outside[0]
        a, b = clearance[k], clearance[k + inside]
        edges.append(taus[k] + (taus[k + inside] - taus[k]) * (0 - a) / (b - a))
    return float(edges[0]), float(edges[1])


def analyse(pairs, sampling, thresholds, wire_term):
    """Timing margin of every slicer, the falling-edge instants moved either way by the duty shift."""
    shift = max(DUTY_LIMIT, sampling.duty_error)
    slicers = []
    for pair, pulses in pairs.items():
        for index in range(SLICERS):
            signs = (0,) if index < 3 else (1, -1)
            for sign in signs:
                instant = sampling.rising + sign * shift
                threshold = float(thresholds[pair][index])
                edge_pulses = sampling.on_edge(pulses, pair, "r" if index < 3 else "f")
                window = open_window(edge_pulses, index % 3, threshold, instant)
                left, right = window if window else (instant + UI, instant - UI)
                slicers.append(Slicer(pair, index, sign, instant, threshold, left, right))

    # pick the worse direction of the duty shift
    falling = {sign: min(s.margin for s in slicers if s.sign == sign) for sign in (1, -1)}
    worse = 1 if falling[1] <= falling[-1] else -1
    kept = [s for s in slicers if s.sign in (0, worse)]
    heights = np.min([eye_heights(sampling.on_edge(pulses, pair, edge), tau) for pair, pulses in pairs.items()
                      for edge, tau in (("r", sampling.rising), ("f", sampling.falling))], axis=0)
    return Analysis(kept, shift, worse, sampling.spread, heights, wire_term)


def at_wire2(pairs, sampling, shift):
    """Pulses and sampling instants moved and scaled as the wire runs found from wire 1 to wire 2."""
    moved = {}
    for pair, pulses in pairs.items():
        if pair not in shift.delays:
            raise measure.MeasurementError(f"no wire shift for pair {pair}")
        segments = [gain * np.interp(pulses.time - delay, pulses.time, segment)
                    for segment, delay, gain in zip(pulses.segments, shift.delays[pair], shift.gains[pair])]
        moved[pair] = Pulses(pulses.time, segments)
    return moved, dataclasses.replace(sampling, rising=sampling.rising + shift.clock,
                                      falling=sampling.falling + shift.clock)


def wire_term(analysis, doubled):
    """The wire term: the largest move of an open eye's centre, or the margin that wire 2 takes off.

    Where no window is open at both loads there is no centre to move, so the term is the margin lost from
    wire 1 to wire 2, never below zero, and the timing margin is then that of the worse load.
    """
    try:
        return abs(centre_shift(analysis, doubled))
    except measure.MeasurementError:
        print("wire term: no slicer has an open window at both wire loads, so the margin lost to wire 2 "
              "is taken", flush=True)
        return max(0.0, analysis.open_margin - doubled.open_margin)


def centre_shift(before, after):
    """Largest move of an eye's centre against its sampling instant, slicer by slicer, from before to after.

    Only slicers whose window is open in both count, because a closed window has no centre.
    """
    centres = lambda analysis: {(s.pair, s.index, s.sign): (s.left + s.right) / 2 - s.instant
                                for s in analysis.slicers if s.right > s.left}
    first, second = centres(before), centres(after)
    shifts = [second[key] - first[key] for key in first if key in second]
    if not shifts:
        raise measure.MeasurementError("no slicer has an open window at both wire loads")
    return float(max(shifts, key=abs))


def bathtub(analysis, offsets):
    """Worst slicer's error rate against the offset from its own sampling instant, random jitter included."""
    rates = np.zeros_like(offsets)
    for slicer in analysis.slicers:
        if slicer.right <= slicer.left:
            return np.full_like(offsets, 0.5)
        left, right = slicer.left - slicer.instant, slicer.right - slicer.instant
        rate = norm.sf((offsets - left) / RANDOM_JITTER) + norm.sf((right - offsets) / RANDOM_JITTER)
        rates = np.maximum(rates, np.minimum(rate, 0.5))
    return rates


def stream_samples(pulses, symbols, instants):
    """Level at each symbol's sampling instant for a repeating stream, with every cursor's ISI."""
    symbols = np.asarray(symbols, dtype=int)
    instants = np.broadcast_to(np.asarray(instants, dtype=float), symbols.shape)
    samples = np.empty(symbols.size)
    for tau in np.unique(instants):
        table, main = cursor_table(pulses, [tau])
        levels = np.concatenate([np.zeros((1, table.shape[2])), np.cumsum(table[0], axis=0)])
        cursors = np.arange(levels.shape[1])
        picked = np.flatnonzero(instants == tau)
        neighbours = symbols[(picked[:, None] - (cursors[None, :] - main)) % symbols.size]
        samples[picked] = levels[neighbours, cursors[None, :]].sum(axis=1) - levels[3].sum() / 2
    return samples


def stream_eye(pulses, symbols, sampling, first="r", pair=None):
    """Three eye heights over a repeating stream at the nominal sampling instants, no noise."""
    on_ck = np.arange(len(symbols)) % 2 == (0 if first == "r" else 1)
    instants = np.where(on_ck, sampling.rising, sampling.falling)
    samples = np.where(on_ck, stream_samples(sampling.on_edge(pulses, pair, "r"), symbols, instants),
                       stream_samples(sampling.on_edge(pulses, pair, "f"), symbols, instants))
    return measure.eye_heights(samples, symbols)


def predicted_worst_eye(pairs, streams, sampling, first="r"):
    """Worst eye height over both pairs' streams, for the lane's agreement row."""
    return float(min(np.min(stream_eye(pairs[p], streams[p], sampling, first, p)) for p in pairs))


def trained_thresholds(pulses, symbols, sampling, pair=None):
    """Each slicer's threshold where the training sets it, at the middle of its error-free span over the stream."""
    thresholds = np.zeros(SLICERS)
    for edge, tau in (("r", sampling.rising), ("f", sampling.falling)):
        samples = stream_samples(sampling.on_edge(pulses, pair, edge), symbols, tau)
        for eye in range(3):
            top, bottom = samples[symbols == eye].max(), samples[symbols == eye + 1].min()
            middle = (top + bottom) / 2
            thresholds[eye + (0 if edge == "r" else 3)] = np.round(middle / CODE_VOLTS) * CODE_VOLTS
    return thresholds


def trained_codes(steps):
    """Codes that bring each segment nearest the median of the group's steps at mid-scale, as training does."""
    steps = np.asarray(steps, dtype=float)
    target = np.median(steps[:, :, transistor.MIDSCALE])
    return np.argmin(np.abs(steps - target), axis=2)


def streams():
    return {"a": prbs.pattern(), "b": prbs.pattern(offset=SECOND_PAIR_OFFSET)}


def write_pulses(path, pulses):
    table = np.column_stack([pulses.time, pulses.segments.T])
    np.savetxt(path, table, header=" ".join(PULSE_COLUMNS), comments="", fmt="%.6e")


def load_pulses(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"no pulse file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if names != PULSE_COLUMNS:
            raise measure.MeasurementError(f"{path}: header {names} is not {PULSE_COLUMNS}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: unreadable pulse table: {error}") from error
    if table.shape[1] != len(PULSE_COLUMNS):
        raise measure.MeasurementError(f"{path}: {table.shape[1]} columns, {len(PULSE_COLUMNS)} expected")
    return Pulses(table[:, 0], table[:, 1:].T)


def measured(runs):
    """Pulses of each pair and the sampling instants, reduced to the UI around the pulses' peak."""
    pairs = {pair: Pulses(found.time, found.pulses) for pair, found in runs.pairs.items()}
    peak = np.mean([pulses.peak() for pulses in pairs.values()])
    reduce = lambda phases: peak + (np.asarray(phases) - peak + UI / 2) % UI - UI / 2
    rising, falling = reduce(runs.clock.rising), reduce(runs.clock.falling)
    spread = max(np.ptp(rising), np.ptp(falling))
    clock = runs.clock
    gains = {p: (runs.pairs[p].gain(clock.rising_clock), runs.pairs[p].gain(clock.falling_clock)) for p in pairs}
    excursion = float(np.max(np.abs(clock.duty_pct - 50))) / 100 * PERIOD
    return pairs, Sampling(float(np.mean(rising)), float(np.mean(falling)), float(spread), gains, excursion)


def steps_against_code(runs, pairs):
    """Each pair's settled steps (V) against code: its held levels' steps at mid-scale times the trim run's ratio."""
    missing = [pair for pair in pairs if runs.pairs[pair].settled is None]
    if missing:
        raise measure.MeasurementError(f"no settled levels for pair {', '.join(missing)}")
    return np.array([np.diff(runs.pairs[p].settled)[:, None] * runs.trim_ratio for p in pairs])


def pair_models(runs):
    """The two PairModels that training runs on."""
    pairs, sampling = measured(runs)
    steps = steps_against_code(runs, pairs)
    models = {}
    for index, (pair, pulses) in enumerate(pairs.items()):
        table, main = cursor_table(pulses, [sampling.rising, sampling.falling])
        average = (table / table.sum(axis=2, keepdims=True)).mean(axis=(0, 1))
        models[pair] = PairModel(steps[index] * 1e3, average / average.sum(), main)
    return models


def report(analysis, sampling, runs, pairs, codes, stream_min):
    clock = runs.clock
    worst = analysis.worst
    print(f"worst slicer: pair {worst.pair}, slicer {worst.index}, threshold {worst.threshold * 1e3:.0f} mV, "
          f"window {(worst.left - worst.instant) * 1e12:+.1f} to {(worst.right - worst.instant) * 1e12:+.1f} ps "
          f"about its instant", flush=True)
    doubled = analysis.doubled
    print(f"wire 2: worst slicer pair {doubled.worst.pair}, slicer {doubled.worst.index}, window "
          f"{(doubled.worst.left - doubled.worst.instant) * 1e12:+.1f} to "
          f"{(doubled.worst.right - doubled.worst.instant) * 1e12:+.1f} ps about its instant", flush=True)
    figures = {
        "timing_margin_ui": analysis.timing_margin / UI,
        "timing_margin_ps": analysis.timing_margin * 1e12,
        "random_jitter_ps": Q * RANDOM_JITTER * 1e12,
        "duty_shift_ps": analysis.duty_shift * 1e12,
        "duty_shift_sign": analysis.worse_sign,
        "duty_error_ps": sampling.duty_error * 1e12,
        "centring_error_ps": analysis.centring_error * 1e12,
        "clock_spread_ps": analysis.spread * 1e12,
        "wire_term_ps": analysis.wire_term * 1e12,
        "wire_clock_shift_ps": runs.wire.clock * 1e12,
        "wire_data_shift_ps": float(np.mean(list(runs.wire.delays.values()))) * 1e12,
        "wire_pulse_gain_min": float(np.min(list(runs.wire.gains.values()))),
        "wire_eye_min_mv": doubled.eye_min * 1e3,
        "wire_eye_min_shift_mv": (doubled.eye_min - analysis.eye_min) * 1e3,
        "wire_timing_margin_ui": doubled.open_margin / UI,
        "wire_timing_margin_shift_ui": (doubled.open_margin - analysis.open_margin) / UI,
    }
    for eye in range(3):
        figures[f"eye_height_{eye + 1}_mv"] = analysis.heights[eye] * 1e3
    for eye in range(3):
        widths = [s.width for s in analysis.slicers if s.eye == eye]
        figures[f"eye_width_{eye + 1}_ps"] = min(widths) * 1e12
    figures["eye_min_mv"] = analysis.eye_min * 1e3
    figures["stream_eye_min_mv"] = stream_min * 1e3
    for pair in pairs:
        for edge in "rf":
            figures[f"ripple_gain_{pair}{edge}_pct"] = (sampling.gain(pair, edge) - 1) * 100
    figures["clock_delay_ps"] = clock.delay * 1e12
    figures["duty_min_pct"] = float(np.min(clock.duty_pct))
    figures["duty_max_pct"] = float(np.max(clock.duty_pct))
    for pair in pairs:
        figures[f"latency_{pair}_ps"] = runs.pairs[pair].latency * 1e12
        for k in range(3):
            figures[f"trim_{pair}{k + 1}"] = int(codes[pair][k])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def at_codes(runs, codes):
    """Each pair's pulses scaled from mid-scale to its trim codes, and the sampling instants."""
    pairs, sampling = measured(runs)
    steps = steps_against_code(runs, pairs)
    for index, pair in enumerate(pairs):
        chosen = np.asarray(codes[pair], dtype=int)
        pairs[pair] = pairs[pair].scaled(steps[index, np.arange(3), chosen] / steps[index, :, transistor.MIDSCALE])
    return pairs, sampling


def lane_eye(runs, codes, symbols, first="r"):
    """Predicted worst eye height (V) of the lane's streams at its trim codes, for the agreement row."""
    pairs, sampling = at_codes(runs, codes)
    return predicted_worst_eye(pairs, symbols, sampling, first)


def transistor_runs(setup, corner, folder):
    """The model's transistor runs for the lane bench, on its setup."""
    return transistor.run_with(setup, corner, folder)


def lane_samplers(runs, models, codes, expected, clocks):
    """For each pair, its symbols and a function that gives every symbol's sample at a common offset of the instants.

    The lane's compared symbols are each sampled on the edge that the lane used, with the pulses scaled to
    the codes by the steps of the PairModels that training ran on.
    """
    pairs, sampling = measured(runs)
    samplers = {}
    for pair, pulses in pairs.items():
        steps = models[pair].steps_mv
        chosen = np.asarray(codes[pair], dtype=int)
        scaled = pulses.scaled(steps[np.arange(3), chosen] / steps[:, transistor.MIDSCALE])
        symbols = np.asarray(expected[pair], dtype=int)
        try:
            on_ck = span.clock_edges(clocks[pair], symbols.size) == "r"
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pair {pair}: {error}") from error
        rising, falling = sampling.on_edge(scaled, pair, "r"), sampling.on_edge(scaled, pair, "f")

        def samples_at(offset, symbols=symbols, on_ck=on_ck, rising=rising, falling=falling):
            return np.where(on_ck, stream_samples(rising, symbols, sampling.rising + offset),
                            stream_samples(falling, symbols, sampling.falling + offset))

        samplers[pair] = (symbols, samples_at)
    return samplers


def lane_eye_mv(runs, models, codes, expected, clocks):
    """Predicted worst eye (mV) over the lane's compared symbols, each sampled on the edge that the lane used."""
    samplers = lane_samplers(runs, models, codes, expected, clocks)
    worst = min(float(np.min(measure.eye_heights(samples_at(0.0), symbols)))
                for symbols, samples_at in samplers.values())
    return worst * 1e3


def lane_spans(runs, models, codes, expected, clocks):
    """Each pair's span of common offsets of the sampling instants with all six eyes open, no noise or jitter."""
    spans = {}
    for pair, (symbols, samples_at) in lane_samplers(runs, models, codes, expected, clocks).items():
        try:
            spans[pair] = span.scan(samples_at, symbols, clocks[pair])
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pair {pair}: {error}") from error
    return spans


def run_model(runs, folder, codes=None, thresholds=None):
    """The model at the given codes and thresholds (V), or where training would set them."""
    if codes is None:
        measured_pairs, _ = measured(runs)
        codes = dict(zip(measured_pairs, trained_codes(steps_against_code(runs, measured_pairs))))
    pairs, sampling = at_codes(runs, codes)
    for pair in pairs:
        write_pulses(Path(folder) / f"pulses_{pair}.txt", pairs[pair])
    symbols = streams()
    if thresholds is None:
        thresholds = {p: trained_thresholds(pairs[p], symbols[p], sampling, p) for p in pairs}
    for pair in pairs:
        print(f"pair {pair}: codes {np.asarray(codes[pair]).tolist()}, "
              f"thresholds {np.round(np.asarray(thresholds[pair]) * 1e3).tolist()} mV", flush=True)
    if runs.wire is None:
        raise measure.MeasurementError("no wire runs, so no wire term")

    # analyse at both loads; no term comes off wire 2, whose pulses and instants carry the shift themselves
    doubled = analyse(*at_wire2(pairs, sampling, runs.wire), thresholds, 0.0)
    analysis = analyse(pairs, sampling, thresholds, 0.0)
    analysis = dataclasses.replace(analysis, wire_term=wire_term(analysis, doubled), doubled=doubled)
    stream_min = predicted_worst_eye(pairs, symbols, sampling)

    # keep the bathtub for the plot
    offsets = np.arange(-UI / 2, UI / 2 + 1e-13, SCAN_STEP)
    rates = bathtub(analysis, offsets)
    np.savetxt(Path(folder) / "bathtub.txt", np.column_stack([offsets, rates]), header="offset error_rate",
               comments="", fmt="%.6e")
    return analysis, sampling, pairs, codes, stream_min


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the model's transistor runs and the peak-distortion model.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--bathtub", type=Path, default=None, help="only draw the bathtub of the last run to this PNG")
    parser.add_argument("--channel", type=Path, default=None, help="a channel netlist in place of the tree's")
    args = parser.parse_args(argv)
    if args.channel is not None and "SIGNOFF_DIR" in os.environ:
        parser.error("signoff runs on the tree's channel only")
    default = spice.ROOT / "build" / "model" / args.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or default).resolve()

    if args.bathtub is not None:
        try:
            plots.bathtub(folder, args.bathtub, args.corner)
        except (spice.SimulationError, ValueError) as error:
            print(f"plot FAILED: {error}", file=sys.stderr)
            return 1
        return 0

    start = group.cpu_children()
    try:
        print(f"model at {args.corner} in {folder}", flush=True)
        runs = transistor.run_all(args.corner, folder, args.channel)
        analysis, sampling, pairs, codes, stream_min = run_model(runs, folder)
    except (spice.SimulationError, ValueError) as error:
        print(f"model FAILED: {error}", file=sys.stderr)
        return 1
    report(analysis, sampling, runs, pairs, codes, stream_min)
    group.print_fallbacks()
    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
