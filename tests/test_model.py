"""Peak-distortion model"""

import copy
from pathlib import Path

import numpy as np
import pytest

from hacklet import measure, model, prbs, wire
from hacklet.link import PairModel

CASES = Path(__file__).parent / "cases"
PS = 1e-12
MV = 1e-3

# The triangle case: every segment's pulse is 100 mV at 300 ps, falling to 0 at 175 and 425 ps.
# With u = |x| / 125 ps at an offset x from the peak, the main cursor is 100 (1 - u) mV and the one
# neighbour is 100 u mV, so every settled step is 100 mV and the levels sit at -150, -50, 50, 150 mV.
PEAK = 300 * PS


def triangle(gains=(1.0, 1.0, 1.0)):
    return model.load_pulses(CASES / "pulses_triangle.txt").scaled(gains)


def test_triangle_file_reads_back():
    print("the triangle case loads with its peak at 300 ps and 100 mV settled steps")
    pulses = triangle()
    assert pulses.peak() == pytest.approx(PEAK)
    assert pulses.settled_steps() == pytest.approx([0.1, 0.1, 0.1])


def test_heights_at_peak_and_offset():
    # The neighbour's ISI spans 0 to 3 x 100 u mV, so every eye is 100 (1 - u) - 300 u = 100 (1 - 4 u) mV.
    # At 10 ps, u = 0.08 and each eye is 68 mV. At the peak each is 100 mV.
    print("worst-case heights: 100 mV at the peak, 68 mV at 10 ps either side")
    pulses = triangle()
    assert model.eye_heights(pulses, PEAK) == pytest.approx([0.1] * 3, abs=1e-9)
    assert model.eye_heights(pulses, PEAK + 10 * PS) == pytest.approx([0.068] * 3, abs=1e-6)
    assert model.eye_heights(pulses, PEAK - 10 * PS) == pytest.approx([0.068] * 3, abs=1e-6)


@pytest.mark.parametrize("gains, worst", [((0.8, 1.0, 1.0), 0), ((1.0, 1.0, 0.8), 2)])
def test_smaller_segment_gives_the_worst_eye(gains, worst):
    # At the peak there is no ISI, so eye e is segment e + 1's main cursor: 80 mV for the small one.
    print(f"segment gains {gains}: eye {worst + 1} is the worst at 80 mV")
    heights = model.eye_heights(triangle(gains), PEAK)
    assert int(np.argmin(heights)) == worst
    assert heights[worst] == pytest.approx(0.08, abs=1e-9)


def test_windows_at_one_e_minus_12():
    # Middle eye at threshold 0: edges 50 - 200 u mV apart from it, so 50 - 1.6 |x| = 7.034 gives |x| = 26.85 ps.
    # Top eye at threshold 100 mV: low edge 50 + 100 u, high edge 150 - 300 u; the high edge binds,
    # 50 - 2.4 |x| = 7.034 gives |x| = 17.90 ps. The 1e-12 width takes 2 x 7.034 ps of jitter off: 21.73 ps.
    print("1e-12 windows of the triangle: +/- 26.85 ps for the middle eye, +/- 17.90 ps for the top eye")
    pulses = triangle()
    assert model.Q == pytest.approx(7.034, abs=1e-3)
    middle = model.open_window(pulses, 1, 0.0, PEAK)
    top = model.open_window(pulses, 2, 0.1, PEAK)
    assert np.array(middle) - PEAK == pytest.approx([-26.85 * PS, 26.85 * PS], abs=0.02 * PS)
    assert np.array(top) - PEAK == pytest.approx([-17.90 * PS, 17.90 * PS], abs=0.02 * PS)
    slicer = model.Slicer("a", 2, 0, PEAK, 0.1, *top)
    assert slicer.width == pytest.approx(21.73 * PS, abs=0.05 * PS)


def test_closed_eye_has_no_window():
    print("a threshold outside the eye finds no window and a negative margin")
    pulses = triangle()
    assert model.open_window(pulses, 2, 0.149, PEAK) is None
    analysis = model.analyse({"a": pulses}, model.Sampling(PEAK, PEAK), {"a": [-0.1, 0.0, 0.149, -0.1, 0.0, 0.1]}, 0.0)
    assert analysis.timing_margin < -100 * PS


def test_bathtub_of_the_worst_slicers():
    # Sampled 4 ps late, the top eye's window is -21.90 to +13.90 ps about a ck slicer's instant, and
    # -29.40 to +6.40 ps about a ckb slicer's instant moved 7.5 ps later. Each edge's Gaussian tail
    # reaches 1e-12 at 7.034 ps inside it, so the worst of them is below 1e-12 from -14.87 to -0.63 ps.
    print("the bathtub 4 ps late is below 1e-12 from -14.87 to -0.63 ps")
    thresholds = {"a": [-0.1, 0.0, 0.1, -0.1, 0.0, 0.1]}
    analysis = model.analyse({"a": triangle()}, model.Sampling(PEAK + 4 * PS, PEAK + 4 * PS), thresholds, 0.0)
    offsets = np.arange(-40, 40.01, 0.01) * PS
    rates = model.bathtub(analysis, offsets)
    inside = offsets[rates <= 1e-12]
    assert inside[0] == pytest.approx(-14.87 * PS, abs=0.05 * PS)
    assert inside[-1] == pytest.approx(-0.63 * PS, abs=0.05 * PS)
    assert np.all(np.diff(inside) < 0.011 * PS)


def test_trained_thresholds_of_the_triangle():
    # With no ISI at the peak the samples are the held levels, so the thresholds are -100, 0 and 100 mV.
    print("thresholds at the middle of each error-free span: -100, 0, 100 mV")
    symbols = model.streams()["a"]
    found = model.trained_thresholds(triangle(), symbols, model.Sampling(PEAK, PEAK))
    assert found == pytest.approx([-0.1, 0.0, 0.1] * 2, abs=1e-9)


@pytest.mark.parametrize("early, sign", [(4 * PS, 1), (-4 * PS, -1)])
def test_duty_shift_picks_the_worse_sign(early, sign):
    # Sampled 4 ps off the peak, the falling-edge instant moved 7.5 ps away from the peak lands 11.5 ps off it.
    # The top eye then reaches 17.90 - 11.5 = 6.40 ps, minus 7.034 ps of jitter and a 2 ps wire term,
    # a margin of -2.634 ps. Moved towards the peak it would land 3.5 ps off, 14.40 ps from the edge.
    print(f"sampling {early / PS:+.0f} ps from the peak: the duty shift is worse with sign {sign:+d}")
    thresholds = {"a": [-0.1, 0.0, 0.1, -0.1, 0.0, 0.1]}
    sampling = model.Sampling(PEAK + early, PEAK + early)
    analysis = model.analyse({"a": triangle()}, sampling, thresholds, 2 * PS)
    assert analysis.duty_shift == pytest.approx(7.5 * PS)
    assert analysis.worse_sign == sign
    assert analysis.worst.index in (3, 5)
    assert analysis.worst.instant == pytest.approx(PEAK + early + sign * 7.5 * PS)
    assert analysis.timing_margin == pytest.approx(-2.634 * PS, abs=0.03 * PS)


def test_measured_duty_error_replaces_the_limit_when_larger():
    print("a measured duty error of 10 ps sets the shift instead of 7.5 ps")
    thresholds = {"a": [-0.1, 0.0, 0.1, -0.1, 0.0, 0.1]}
    analysis = model.analyse({"a": triangle()}, model.Sampling(PEAK, PEAK - 10 * PS), thresholds, 2 * PS)
    assert analysis.duty_shift == pytest.approx(10 * PS)

    # the top eye reaches 17.90 - 10 ps, less 7.034 ps of jitter and 2 ps of wire
    assert analysis.timing_margin == pytest.approx(-1.134 * PS, abs=0.03 * PS)

    # a worst cycle of 54 % duty is 10 ps of the 250 ps period
    excursion = model.Sampling(PEAK, PEAK, 0.0, None, 0.04 * model.PERIOD)
    assert model.analyse({"a": triangle()}, excursion, thresholds, 0.0).duty_shift == pytest.approx(10 * PS)


@pytest.mark.parametrize("small", ["a", "b"])
def test_worst_pair_in_both_orders(small):
    print(f"pair {small} has the smaller segment 3 and holds the worst slicer")
    pairs = {p: triangle((1.0, 1.0, 0.9) if p == small else (1.0, 1.0, 1.0)) for p in "ab"}
    thresholds = {"a": [-0.1, 0.0, 0.1] * 2, "b": [-0.1, 0.0, 0.1] * 2}
    analysis = model.analyse(pairs, model.Sampling(PEAK, PEAK), thresholds, 0.0)
    assert analysis.worst.pair == small
    assert analysis.heights[2] == pytest.approx(0.09, abs=1e-9)


@pytest.mark.parametrize("gains, worst", [((0.8, 1.0, 1.0), 0), ((1.0, 1.0, 0.8), 2)])
def test_eye_min_in_both_orders(gains, worst):
    # A segment at 0.8 leaves its eye 80 mV high at the peak, against 100 mV for the others.
    print(f"segment gains {gains}: eye {worst + 1} sets the worst eye, 80 mV")
    pairs = {"a": triangle(gains), "b": triangle()}
    thresholds = {"a": [-0.1, 0.0, 0.1] * 2, "b": [-0.1, 0.0, 0.1] * 2}
    analysis = model.analyse(pairs, model.Sampling(PEAK, PEAK), thresholds, 0.0)
    assert int(np.argmin(analysis.heights)) == worst
    assert analysis.eye_min == pytest.approx(0.08, abs=1e-9)


def test_stream_samples_by_hand():
    # 10 ps late, u = 0.08: sample n is 100 (0.92 s(n) + 0.08 s(n + 1)) - 150 mV for the stream 0, 3, 1, 2 repeating.
    print("samples of a repeating stream 10 ps after the peak, each with its next symbol's ISI")
    symbols = np.array([0, 3, 1, 2])
    samples = model.stream_samples(triangle(), symbols, PEAK + 10 * PS)
    expected = [100 * (0.92 * s + 0.08 * n) - 150 for s, n in zip(symbols, np.roll(symbols, -1))]
    assert samples / MV == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("gains, worst", [((0.9, 1.0, 1.0), 0), ((1.0, 1.0, 0.9), 2)])
def test_stream_eye_worst_in_both_orders(gains, worst):
    print(f"segment gains {gains}: the stream eye {worst + 1} is the smallest, 90 mV at the peak")
    symbols = model.streams()["a"]
    heights = model.stream_eye(triangle(gains), symbols, model.Sampling(PEAK, PEAK))
    assert int(np.argmin(heights)) == worst
    assert heights[worst] == pytest.approx(0.09, abs=1e-9)


def test_trained_codes_meet_the_median():
    # Steps of 100 mV at code 32 rising 0.5 mV a code; one segment 4 mV high needs 8 codes less.
    print("a segment 4 mV above the group's median is trimmed 8 codes down")
    code = np.arange(64)
    steps = np.tile(0.1 + 0.5e-3 * (code - 32), (2, 3, 1))
    steps[1, 2] += 4e-3
    codes = model.trained_codes(steps)
    assert codes.tolist() == [[32, 32, 32], [32, 32, 24]]


def test_pair_model_from_runs():
    print("the pair model built from runs carries the settled steps, not the staircase's, and unit-sum cursors")
    pulses = triangle()
    runs = fake_runs(pulses)
    models = model.pair_models(runs)
    assert set(models) == {"a", "b"}
    found = models["a"]
    assert isinstance(found, PairModel)
    assert found.steps_mv[:, 32] == pytest.approx([100, 100, 100])
    assert found.steps_mv[:, 0] == pytest.approx([84, 84, 84])
    assert found.cursors[found.main] == pytest.approx(1.0, abs=1e-9)


def wide_settled_runs(settled):
    """Fake runs whose settled run gives the levels settled (V) to both pairs, the triangle's pulses unchanged."""
    runs = fake_runs(triangle())
    pair = copy.copy(runs.pairs["a"])
    pair.settled = np.array(settled)
    runs.pairs = {"a": pair, "b": pair}
    return runs


def test_pair_model_takes_the_pulses_swing():
    print("a settled run of 110, 120 and 100 mV steps over 300 mV pulses gives steps of 100, 109.1 and 90.9 mV")
    models = model.pair_models(wide_settled_runs([-0.165, -0.055, 0.065, 0.165]))
    steps = models["a"].steps_mv
    print(f"  mid-scale steps {np.round(steps[:, 32], 2).tolist()} mV, code 0 {np.round(steps[:, 0], 2).tolist()} mV")
    assert steps[:, 32] == pytest.approx([100.0, 1200 / 11, 1000 / 11])
    assert steps[:, 0] == pytest.approx(0.84 * steps[:, 32])


def test_training_sees_the_models_eye_middles():
    print("with a settled run 10 % wider than the pulses, the pair model's eyes keep the model's middles, "
          "-100, 0 and 100 mV")
    runs = wide_settled_runs([-0.165, -0.055, 0.055, 0.165])
    found = model.pair_models(runs)["a"]
    pairs, sampling = model.measured(runs)
    symbols = prbs.pattern()
    expected = model.trained_thresholds(pairs["a"], symbols, sampling)[:3] * 1e3
    sampled = found.sampled_mv(symbols, [32, 32, 32])
    middles = [(sampled[symbols == eye].max() + sampled[symbols == eye + 1].min()) / 2 for eye in range(3)]
    print(f"  pair model {np.round(middles, 2).tolist()} mV, model {expected.tolist()} mV")
    assert expected == pytest.approx([-100.0, 0.0, 100.0])
    assert middles == pytest.approx(expected, abs=0.5)


def test_pulses_without_swing_fail():
    print("pulses that sum to no swing give no steps against code")
    runs = fake_runs(triangle((0.0, 0.0, 0.0)))
    with pytest.raises(measure.MeasurementError, match="swing"):
        model.pair_models(runs)


def test_runs_without_settled_levels_fail():
    print("a pair without settled levels gives no steps against code")
    runs = fake_runs(triangle())
    runs.pairs["b"] = copy.copy(runs.pairs["b"])
    runs.pairs["b"].settled = None
    with pytest.raises(measure.MeasurementError, match="settled"):
        model.pair_models(runs)


def even_law(offset=0.0):
    """Phase runs at four codes of a law whose every step is 250 ps / 128, with code 0 at offset (s)."""
    from hacklet import pulses as transistor
    codes = np.array([0, 40, 64, 127])
    return transistor.PhaseRuns(codes, offset + codes * model.PERIOD / 128)


def fake_runs(pulses, shift=None, late=0.0, drift=0.0):
    from hacklet import pulses as transistor
    # The staircase reads its top step 30 % short, as a receiver that has not settled would.
    pair = transistor.PairRuns(pulses.time, pulses.segments, np.array([-0.15, -0.05, 0.05, 0.12]), 0.5e-9,
                               np.zeros(3), settled=np.array([-0.15, -0.05, 0.05, 0.15]))
    ratio = np.tile((0.84 + 0.005 * np.arange(64)) / 1.0, (3, 1))
    instant = (PEAK + late) % model.UI
    clock = transistor.ClockRuns(np.full(4, instant), np.full(4, instant), np.full(4, 50.0), 0.0)
    shift = shift or wire.WireShift({p: np.zeros(3) for p in "ab"}, {p: np.ones(3) for p in "ab"}, 0.0, 0.0)
    drifts = {"temperature": drift, "supply": -drift / 2, "both": drift / 2}
    return transistor.TransistorRuns("tt", {"a": pair, "b": pair}, clock, ratio, wire=shift, phase=even_law(),
                                     drift=drifts)


def test_sampling_reduced_to_the_peak():
    # The clock phases come modulo one UI from the slot launch, 300 ps = 50 ps + 2 UI.
    print("clock phases of 50 ps are placed at the pulses' peak of 300 ps")
    runs = fake_runs(triangle())
    pairs, sampling = model.measured(runs)
    assert sampling.rising == pytest.approx(PEAK)
    assert sampling.duty_error == pytest.approx(0.0)

    # a cycle at 48.8 % duty puts the falling edge 3 ps off
    runs.clock.duty_pct[1] = 48.8
    assert model.measured(runs)[1].duty_error == pytest.approx(3 * PS)


def test_missing_pulse_file_fails():
    print("a missing pulse file fails with its name")
    with pytest.raises(measure.MeasurementError, match="no pulse file"):
        model.load_pulses(CASES / "pulses_absent.txt")


@pytest.mark.parametrize("name", ["pulses_garbled.txt", "pulses_headerless.txt", "pulses_short_row.txt"])
def test_garbled_pulse_file_fails(name):
    print(f"{name} must fail")
    with pytest.raises(measure.MeasurementError):
        model.load_pulses(CASES / name)


def test_uneven_pulse_time_fails():
    print("pulses on an uneven time grid fail")
    with pytest.raises(measure.MeasurementError, match="equal steps"):
        model.Pulses(np.array([0, 1, 2, 4, 5, 6, 7, 8]) * PS, np.zeros((3, 8)))


def test_run_model_writes_its_files(tmp_path):
    # Equal steps need no trim, so every code stays at 32 and the thresholds at -100, 0, 100 mV.
    print("the model on the triangle runs writes its pulses and bathtub, and the bathtub plots")
    from hacklet import plots
    found = model.run_model(fake_runs(triangle()), tmp_path)
    assert [list(found.codes[p]) for p in "ab"] == [[32, 32, 32]] * 2
    assert found.stream_min == pytest.approx(0.1, abs=1e-9)
    assert found.analysis.worst.threshold in (pytest.approx(-0.1), pytest.approx(0.1))
    assert model.load_pulses(tmp_path / "pulses_a.txt").peak() == pytest.approx(PEAK)
    plots.bathtub(tmp_path, tmp_path / "bathtub.png", "tt")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


def test_lane_eye_follows_the_codes():
    # Code 0 is 0.84 of mid-scale, so segment 1 at code 0 leaves the bottom eye at 84 mV.
    print("segment 1 at code 0 gives the lane's predicted worst eye of 84 mV")
    symbols = model.streams()
    codes = {"a": [0, 32, 32], "b": [32, 32, 32]}
    assert model.lane_eye(fake_runs(triangle()), codes, symbols) == pytest.approx(0.084, abs=1e-9)


def test_missing_bathtub_fails(tmp_path):
    print("a bathtub plot without a model run fails")
    from hacklet import plots, spice
    with pytest.raises(spice.SimulationError, match="no bathtub file"):
        plots.bathtub(tmp_path, tmp_path / "bathtub.png", "tt")


# Staircase measurements. The synthetic slicer input is the triangle pulse of each segment, scaled by
# 0.8, 1.0 and 1.2 so that a swapped segment shows, launched at each symbol's slot of the staircase.
GAINS = np.array([0.8, 1.0, 1.2])
OFFSET = 0.01


def staircase_wave(ripple=0.0, spikes=None):
    from hacklet import pulses as transistor
    symbols, stop = transistor.staircase()
    pulse = triangle()
    time = np.arange(0.0, stop + 0.1 * PS, 0.5 * PS)
    diff = np.full(time.size, OFFSET)
    launches = transistor.group.FIRST_EDGE + np.arange(symbols.size) * model.UI
    for launch, symbol in zip(launches, symbols):
        for k in range(symbol):
            diff += GAINS[k] * np.interp(time - launch, pulse.time, pulse.segments[k], left=0.0, right=0.0)
    centre = OFFSET + GAINS.sum() * 0.1 / 2
    diff += (diff - centre) * ripple * np.sin(2 * np.pi * (time - transistor.group.FIRST_EDGE) / model.PERIOD)
    if spikes is not None:
        for edge in spikes:
            diff -= 0.02 * np.clip(1 - np.abs(time - edge - 10 * PS) / (8 * PS), 0, None)
    return time, diff


@pytest.mark.parametrize("ripple", [0.0, 0.04])
def test_staircase_gives_each_segment_pulse(ripple):
    # Levels 3, 2, 1, 0 sit at 10 mV plus the sum of the segments' steps below them.
    print(f"the staircase with {ripple * 100:.0f} % clock ripple gives back each segment's pulse, scaled")
    from hacklet import pulses as transistor
    time, diff = staircase_wave(ripple)
    found = transistor.pair_pulses(time, diff)
    assert found.levels == pytest.approx(OFFSET + np.array([0, 0.08, 0.18, 0.3]), abs=0.3 * MV)
    expected = GAINS[:, None] * np.interp(found.time, triangle().time, triangle().segments[0], left=0, right=0)
    assert np.max(np.abs(found.pulses - expected)) < 0.5 * MV
    assert np.ptp(found.ripple) == pytest.approx(2 * ripple, abs=0.002)
    assert found.gain(model.PERIOD / 4) == pytest.approx(1 + ripple, abs=0.002)


def test_kickback_is_bridged():
    print("a 20 mV dip 10 ps after every clock edge is taken out before the pulses are cut")
    from hacklet import pulses as transistor
    _, stop = transistor.staircase()
    edges = np.arange(40 * PS, stop, model.UI)
    time, diff = staircase_wave(spikes=edges)
    bridged = transistor.bridge(time, diff, edges)
    clean = staircase_wave()[1]
    assert np.max(np.abs(diff - clean)) > 15 * MV
    assert np.max(np.abs(bridged - clean)) < 0.5 * MV


def test_level_at_the_edge_is_kept():
    print("a transition that ends at a clock edge keeps its value at the edge and 1 ps after it")
    from hacklet import pulses as transistor
    time = np.arange(0.0, 200 * PS, 0.1 * PS)
    edge = 100 * PS
    diff = np.interp(time, [edge - 10 * PS, edge + 1 * PS], [0.0, 100 * MV])
    bridged = transistor.bridge(time, diff, np.array([edge]))
    for instant in (edge, edge + 1 * PS):
        assert np.interp(instant, time, bridged) == pytest.approx(np.interp(instant, time, diff), abs=0.1 * MV)
    assert np.array_equal(bridged[time < edge], diff[time < edge])


def test_staircase_without_steps_fails():
    print("a slicer input that never leaves level 3 fails")
    from hacklet import pulses as transistor
    time, diff = staircase_wave()
    with pytest.raises(measure.MeasurementError):
        transistor.pair_pulses(time, np.full(time.size, 0.15))
    with pytest.raises(measure.MeasurementError, match="run ends"):
        transistor.pair_pulses(time[: time.size // 2], diff[: time.size // 2])


def clock_columns(rising_phase, skew, high):
    from hacklet import pulses as transistor
    time = np.arange(0.0, 5.3e-9, 0.5 * PS)
    edge = 10 * PS
    columns = {"time": time}
    for name, start in (("v(ck)", rising_phase), ("v(ckb)", rising_phase + model.UI + skew)):
        phase = (time - transistor.step_time(0) - start) % model.PERIOD
        rise = np.clip(phase / edge + 0.5, 0, 1)
        fall = np.clip((phase - high) / edge + 0.5, 0, 1)
        columns[name] = 0.7 * np.where(phase < model.PERIOD - edge, rise - fall, (phase - model.PERIOD) / edge + 0.5)
    return columns


@pytest.mark.parametrize("skew", [4 * PS, -4 * PS])
def test_clock_phase_and_duty(skew):
    # ck rises 30 ps into the UI and stays high 130 ps of 250 ps (52 %); ckb rises one UI later plus the skew.
    print(f"ck 30 ps into the UI at 52 % duty, ckb {skew / PS:+.0f} ps off its half period")
    from hacklet import pulses as transistor
    found = transistor.clock_timing(clock_columns(30 * PS, skew, 130 * PS), 0.7)
    assert found.rising == pytest.approx(30 * PS, abs=0.1 * PS)
    assert found.falling == pytest.approx(30 * PS + skew, abs=0.1 * PS)
    duty_ck = found.duty_pct[: found.duty_pct.size // 2]
    assert duty_ck == pytest.approx(52.0, abs=0.1)

    # ck4 rises 62.5 ps into the period, so ck at 30 ps is 217.5 ps after it, modulo the period
    assert found.delay == pytest.approx(217.5 * PS, abs=0.1 * PS)


def test_missing_staircase_file_fails(tmp_path):
    print("a staircase run without its waveform file fails")
    from hacklet import pulses as transistor, spice
    with pytest.raises((spice.SimulationError, measure.MeasurementError)):
        transistor.read_staircase(tmp_path, 0.7)


@pytest.mark.parametrize("gains, scaled", [((0.9, 1.0), slice(0, 3)), ((1.0, 0.9), slice(3, 6))])
def test_ripple_gain_scales_its_own_edge(gains, scaled):
    # A gain of 0.9 on one edge puts that edge's levels at -135, -45, 45, 135 mV, so its thresholds at -90, 0, 90 mV.
    print(f"ripple gains {gains}: the thresholds of that edge's slicers shrink to -90, 0, 90 mV")
    sampling = model.Sampling(PEAK, PEAK, 0.0, {"a": gains})
    symbols = model.streams()["a"]
    found = model.trained_thresholds(triangle(), symbols, sampling, "a")
    expected = np.array([-0.1, 0.0, 0.1] * 2)
    expected[scaled] *= 0.9
    assert found == pytest.approx(expected, abs=1e-9)
    analysis = model.analyse({"a": triangle()}, sampling, {"a": found}, 0.0)
    assert analysis.heights == pytest.approx([0.09] * 3, abs=1e-9)

    # The stream eye pools both edges, as the lane's does, so the outer eyes span 135 - 50 = 85 mV.
    assert model.stream_eye(triangle(), symbols, sampling, "r", "a") == pytest.approx([0.085, 0.09, 0.085], abs=1e-9)


@pytest.mark.parametrize("late", [4 * PS, -4 * PS])
def test_centring_error_sign(late):
    # The triangle's eyes are centred on its peak, so sampling 4 ps late leaves the eye centre 4 ps before the instant.
    print(f"sampling {late / PS:+.0f} ps off the peak gives a centring error of {-late / PS:+.0f} ps")
    thresholds = {"a": [-0.1, 0.0, 0.1] * 2}
    analysis = model.analyse({"a": triangle()}, model.Sampling(PEAK + late, PEAK + late), thresholds, 0.0)
    assert analysis.centring_error == pytest.approx(-late, abs=0.02 * PS)


def write_trim(folder, codes, scale=1.0):
    # Level s at the pad is s steps of 100 mV (0.84 + 0.005 code), with segment 3 scaled, centred on 0.
    rows = []
    for code in codes:
        step = 0.1 * (0.84 + 0.005 * min(code, 63))
        steps = np.array([step, step, step * scale])
        levels = np.concatenate(([0.0], np.cumsum(steps))) - steps.sum() / 2
        rows.append([code] + [value for level in levels for value in (0.5 + level / 2, 0.5 - level / 2)])
    names = ["v-sweep"] + [f"v({side}{level})" for level in range(4) for side in "pn"]
    np.savetxt(folder / "trim.txt", np.array(rows), header=" ".join(names), comments="", fmt="%.8e")


def test_trim_ratio_interpolates_the_swept_codes(tmp_path):
    # The ratio to code 32 is (0.84 + 0.005 code) / 1.0: 0.84 at code 0, 1.155 at code 63, 0.92 at code 16.
    print("the trim run's steps give 0.84 at code 0 and 1.155 at code 63 of mid-scale")
    from hacklet import pulses as transistor
    write_trim(tmp_path, [0, 16, 32, 48, 64], scale=1.1)
    ratio = transistor.read_trim(tmp_path)
    assert ratio.shape == (3, 64)
    assert ratio[:, [0, 16, 32, 63]] == pytest.approx(np.tile([0.84, 0.92, 1.0, 1.155], (3, 1)), abs=1e-6)


def test_trim_run_with_other_codes_fails(tmp_path):
    print("a trim file swept over other codes fails")
    from hacklet import pulses as transistor
    write_trim(tmp_path, [0, 8, 16, 24, 32])
    with pytest.raises(measure.MeasurementError, match="swept codes"):
        transistor.read_trim(tmp_path)


def test_trim_file_without_its_columns_fails(tmp_path):
    print("a trim file with only the sweep column fails")
    from hacklet import pulses as transistor
    (tmp_path / "trim.txt").write_text("v-sweep\n0\n16\n32\n48\n64\n")
    with pytest.raises(measure.MeasurementError, match="no column"):
        transistor.read_trim(tmp_path)


def test_every_slicer_reference_is_driven():
    print("the staircase deck drives every reference node of the lane instance")
    import re
    from hacklet import group, pulses as transistor
    nodes = set(re.findall(r"\b\w*_ref\w*\b", group.lane_instance(None)))
    driven = {line.split()[1] for line in transistor.reference_sources(0.7).splitlines()}
    assert nodes and driven == nodes


@pytest.mark.parametrize("small", ["a", "b"])
def test_lane_eye_mv_in_both_orders(small):
    # Segment 1 of one pair at code 0 is 0.84 of mid-scale, so its bottom eye is 84 mV and the worst.
    print(f"pair {small} at code 0 on segment 1 gives the lane's predicted eye of 84 mV")
    runs = fake_runs(triangle())
    models = model.pair_models(runs)
    codes = {p: [0, 32, 32] if p == small else [32, 32, 32] for p in "ab"}
    symbols = model.streams()
    clocks = {p: "rf" * 63 + "r" for p in "ab"}
    assert model.lane_eye_mv(runs, models, codes, symbols, clocks) == pytest.approx(84.0, abs=1e-6)


def test_lane_eye_mv_needs_an_edge_for_every_symbol():
    print("a clock string shorter than the symbols fails")
    runs = fake_runs(triangle())
    with pytest.raises(measure.MeasurementError, match="clock edges"):
        model.lane_eye_mv(runs, model.pair_models(runs), {p: [32] * 3 for p in "ab"}, model.streams(),
                          {p: "rf" * 10 for p in "ab"})


def settled_file(folder, sweep=(0, 1, 2, 3), slicer=(-0.12, -0.04, 0.04, 0.12), drop=None, split=0.0):
    """One file a level, in a folder of its own, as each run writes it.

    Pair a lies split above the given levels and pair b below them, at the slicer and the pads."""
    from hacklet import pulses as transistor
    names = ["time", "v(level)"] + [name for name in transistor.SLICE_PROBES + transistor.PAD_PROBES if name != drop]
    for index, level in enumerate(sweep):
        values = {"time": 0.0, "v(level)": level}
        for pair, sign in (("a", 1), ("b", -1)):
            pad = 0.108 * (index - 1.5) + sign * split
            held = slicer[index] + sign * split
            values.update({f"v({pair}_slicep)": 0.5 + held / 2, f"v({pair}_slicen)": 0.5 - held / 2,
                           f"v({pair}_padp)": 0.6 + pad / 2, f"v({pair}_padn)": 0.6 - pad / 2})
        run_folder = transistor.settled_folder(folder, index)
        run_folder.mkdir(exist_ok=True)
        first = [values[name] for name in names]
        later = [1e-12 if name == "time" else value for name, value in zip(names, first)]
        np.savetxt(run_folder / "settled.txt", np.array([first, later]), header=" ".join(names), comments="", fmt="%.8e")


def test_settled_levels_are_read(tmp_path):
    # Held levels of -120, -40, 40 and 120 mV at the slicer, steps of 108 mV at the pads.
    print("the settled run's four levels give each pair's levels at the slicer and the pads")
    from hacklet import pulses as transistor
    settled_file(tmp_path, split=0.006)
    found = transistor.read_settled(tmp_path)
    for pair in "ab":
        assert found[pair]["slicer"] == pytest.approx([-0.12, -0.04, 0.04, 0.12])
        assert np.diff(found[pair]["pad"]) == pytest.approx([0.108] * 3)


@pytest.mark.parametrize("case", [
    {"slicer": (-0.12, 0.04, -0.04, 0.12)},
    {"sweep": (0, 1, 2, 2)},
    {"sweep": (0, 1, 3, 2)},
    {"drop": "v(b_padn)"},
])
def test_bad_settled_run_fails(tmp_path, case):
    print(f"a settled run with {case} fails")
    from hacklet import pulses as transistor
    settled_file(tmp_path, **case)
    with pytest.raises(measure.MeasurementError):
        transistor.read_settled(tmp_path)


def test_operating_point_is_the_first_row(tmp_path):
    print("a transient file gives its values at time 0, not those of a later point")
    from hacklet import pulses as transistor
    path = tmp_path / "settled.txt"
    path.write_text("time v(level) v(x)\n0 2 0.25\n1e-12 2 0.5\n")
    assert transistor.operating_point(path, ["v(level)", "v(x)"]) == {"v(level)": 2.0, "v(x)": 0.25}


@pytest.mark.parametrize("text", [
    "time v(level)\n1e-12 2\n",
    "v-sweep v(level) v(x)\n2 2 0.25\n",
    "time v(level) v(x)\n0 2 nan\n",
    "time v(level)\n0 2\n",
    "time v(level) v(x)\n",
])
def test_garbled_operating_point_fails(tmp_path, text):
    print(f"a transient file {text!r} gives no operating point")
    from hacklet import pulses as transistor
    path = tmp_path / "settled.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        transistor.operating_point(path, ["v(level)", "v(x)"])


def test_missing_settled_level_fails(tmp_path):
    print("a settled run that wrote nothing, or nothing at level 3, fails")
    from hacklet import pulses as transistor
    with pytest.raises(measure.MeasurementError):
        transistor.read_settled(tmp_path)
    settled_file(tmp_path)
    (transistor.settled_folder(tmp_path, 3) / "settled.txt").unlink()
    with pytest.raises(measure.MeasurementError):
        transistor.read_settled(tmp_path)


def test_settled_deck_holds_the_clocks_and_one_level():
    print("the settled deck holds ck4 high and ck4b low, the quadrature clocks high, "
          "feeds all 16 data inputs and holds its level")
    from hacklet import group
    from hacklet import pulses as transistor
    setup = {"header": "h.spice", "wire": 1.0, "netlist": "cells.spice", "levels": [], "delay_trim": None}
    deck = transistor.settled_deck(setup, 0.7, 2)
    assert "Vlevel level 0 2\n" in deck and ".tran 1p 1p\n" in deck and "noopiter" in deck
    assert "wrdata settled.txt v(level) " in deck and ".dc" not in deck
    for name in transistor.HELD_CLOCKS + ("ck4",):
        assert f"R{name} clocks_held {name} " in deck
    assert "Rck4b 0 ck4b " in deck and "Rck4b clocks_held" not in deck
    for pair in "ab":
        for slot in range(4):
            assert f"R{pair}_msb{slot} msb_held {pair}_msb{slot} " in deck
            assert f"R{pair}_lsb{slot} lsb_held {pair}_lsb{slot} " in deck

    # the phase code passes ck4's clock alone
    assert group.phase_lines(group.HELD_PHASE) in deck and group.HELD_PHASE == 32

    # evaluate the deck's own bit sources: Gray bits of levels 0 to 3 are 00, 01, 11, 10
    sources = {line.split()[0]: line.split("V=", 1)[1] for line in deck.splitlines() if line.startswith("B")}
    bits = lambda name, level: eval(sources[name].replace("{vdd}", "1").replace("v(level)", str(level)),
                                    {"u": lambda x: float(x > 0)})
    for level, expected in enumerate([(0, 0), (0, 1), (1, 1), (1, 0)]):
        assert (bits("Bmsb", level), bits("Blsb", level)) == expected


def windows(moves, closed=()):
    """An analysis whose slicers' windows are +/- 20 ps about the peak, each moved by its own amount."""
    slicers = [model.Slicer(pair, 0, 0, PEAK, 0.0, PEAK - 20 * PS + move, PEAK + 20 * PS + move)
               for pair, move in zip("ab", moves)]
    for index in closed:
        slicers[index].left, slicers[index].right = PEAK + model.UI, PEAK - model.UI
    return model.Analysis(slicers, 0.0, 1, 0.0, np.full(3, 0.1), 0.0)


@pytest.mark.parametrize("moves", [(1 * PS, -3 * PS), (-3 * PS, 1 * PS)])
def test_centre_shift_keeps_the_largest_move(moves):
    print(f"eye centres moved {moves[0] / PS:+.0f} and {moves[1] / PS:+.0f} ps: the shift is -3 ps")
    assert model.centre_shift(windows((0.0, 0.0)), windows(moves)) == pytest.approx(-3 * PS)


def test_centre_shift_leaves_closed_windows_out():
    print("a window closed at wire 2 has no centre, so the other slicer's 1 ps move is the shift")
    assert model.centre_shift(windows((0.0, 0.0)), windows((1 * PS, -3 * PS), closed=[1])) == pytest.approx(1 * PS)
    with pytest.raises(measure.MeasurementError, match="open window"):
        model.centre_shift(windows((0.0, 0.0)), windows((1 * PS, -3 * PS), closed=[0, 1]))


def test_wire_term_with_every_window_closed_keeps_the_margin_failing():
    # With no window open at either load the term is zero, and the margin stays that of a closed eye.
    print("every window closed at both loads: no centre moves, the term is 0 and the margin stays below -0.9 UI")
    closed = windows((0.0, 0.0), closed=[0, 1])
    assert model.wire_term(closed, windows((0.0, 0.0), closed=[0, 1])) == 0.0
    assert closed.open_margin < -0.9 * model.UI


@pytest.mark.parametrize("first, second", [((), [0, 1]), ([0], [1])])
def test_wire_term_takes_the_margin_lost_where_no_window_is_open_at_both(first, second):
    # Open at wire 1 and closed at wire 2 leaves no centre to compare, so the term is the margin that wire 2
    # takes off, and wire 1's margin less the term is wire 2's.
    print(f"windows closed at wire 1 {list(first)} and at wire 2 {list(second)}: the term is the margin lost")
    before, after = windows((0.0, 0.0), closed=first), windows((0.0, 0.0), closed=second)
    term = model.wire_term(before, after)
    assert term == pytest.approx(max(0.0, before.open_margin - after.open_margin))
    assert before.open_margin - term == pytest.approx(min(before.open_margin, after.open_margin))


@pytest.mark.parametrize("data, clock", [(3 * PS, 1 * PS), (1 * PS, 3 * PS)])
def test_wire_term_from_the_shift(tmp_path, data, clock):
    # Pulses 3 ps later sampled 1 ps later put every eye's centre 2 ps later against its instant, and
    # the other way round 2 ps earlier. The term is 2 ps either way and comes off the timing margin.
    print(f"pulses {data / PS:.0f} ps later and instants {clock / PS:.0f} ps later give a wire term of 2 ps")
    shift = wire.WireShift({p: np.full(3, data) for p in "ab"}, {p: np.ones(3) for p in "ab"}, clock, clock)
    analysis = model.run_model(fake_runs(triangle(), shift), tmp_path)[0]
    assert analysis.wire_term == pytest.approx(2 * PS, abs=0.05 * PS)
    assert analysis.timing_margin == pytest.approx(analysis.open_margin - analysis.wire_term)
    assert model.centre_shift(analysis, analysis.doubled) == pytest.approx(data - clock, abs=0.05 * PS)


def test_wire_gain_scales_the_eye(tmp_path):
    # At the peak each eye is one segment's main cursor, 100 mV, so pulses at 0.9 leave 90 mV.
    print("pulses scaled by 0.9 at wire 2 leave a worst eye of 90 mV against 100 mV")
    shift = wire.WireShift({p: np.zeros(3) for p in "ab"}, {"a": np.ones(3), "b": np.array([1.0, 0.9, 1.0])},
                           0.0, 0.0)
    analysis = model.run_model(fake_runs(triangle(), shift), tmp_path)[0]
    assert analysis.eye_min == pytest.approx(0.1, abs=1e-9)
    assert analysis.doubled.eye_min == pytest.approx(0.09, abs=1e-9)
    assert int(np.argmin(analysis.doubled.heights)) == 1


@pytest.mark.parametrize("part", ["wire", "drift", "phase"])
def test_run_model_without_a_part_of_the_runs_fails(tmp_path, part):
    print(f"runs without their {part} runs give no {part} term and fail")
    runs = fake_runs(triangle())
    setattr(runs, part, None)
    with pytest.raises(measure.MeasurementError, match=part):
        model.run_model(runs, tmp_path)


def test_wire_shift_for_a_missing_pair_fails():
    print("a wire shift without pair b fails")
    shift = wire.WireShift({"a": np.zeros(3)}, {"a": np.ones(3)}, 0.0, 0.0)
    with pytest.raises(measure.MeasurementError, match="pair b"):
        model.at_wire2({"a": triangle(), "b": triangle()}, model.Sampling(PEAK, PEAK), shift)


# Phase law. An even law steps 250 ps / 128 = 1.953 ps a code.
STEP = model.PERIOD / 128


def test_even_law_from_four_codes():
    print("an even law measured at four codes: every step 1.953 ps, 248.0 ps from code 0 to 127")
    law = model.PhaseLaw(np.array([0, 40, 64, 127]), np.array([0, 40, 64, 127]) * STEP + 100 * PS)
    assert law.steps == pytest.approx(np.full(128, STEP))
    assert law.span == pytest.approx(127 * STEP)
    assert law.shift(10) == pytest.approx(10 * STEP)
    assert law.shift(100) == pytest.approx(100 * STEP - model.PERIOD)


def test_law_unwraps_folded_delays():
    # The phase bench may give each delay within one period; the law must read them as rising.
    print("delays given modulo 250 ps read as the same rising law")
    codes = np.array([0, 32, 64, 96, 127])
    delays = (200 * PS + codes * STEP) % model.PERIOD
    law = model.PhaseLaw(codes, delays)
    assert law.every == pytest.approx(200 * PS + np.arange(128) * STEP)


def test_law_interpolates_between_codes_and_round_the_wrap():
    # Codes 0 to 16 rise 24 ps (1.5 ps a code), 16 to 32 rise 38.5 ps (2.406 ps a code), the rest evenly.
    # Measured at 16, 32 and 96 only, the wrap from 96 to 144 (code 16 again) spans the rest: 187.5 ps in 48 codes.
    print("the largest interpolated step is 2.406 ps, between codes 16 and 32")
    law = model.PhaseLaw(np.array([0, 16, 32, 96, 127]), np.array([0, 24, 62.5, 187.5, 248.046875]) * PS)
    assert law.steps.max() == pytest.approx(38.5 / 16 * PS)
    assert int(np.argmax(law.steps)) in range(17, 33)
    assert law.every[8] == pytest.approx(12 * PS)
    sparse = model.PhaseLaw(np.array([16, 32, 96]), np.array([24, 62.5, 187.5]) * PS)
    assert sparse.steps[-1] == pytest.approx((24 + 250 - 187.5) / 48 * PS)
    assert sparse.every[0] == pytest.approx(sparse.every[127] + sparse.steps[0] - model.PERIOD)


def test_law_that_folds_back_fails():
    print("a law that falls by 20 ps between two measured codes turns two periods and fails")
    codes = np.array([0, 32, 64, 96, 127])
    delays = codes * STEP
    delays[2] = delays[1] - 20 * PS
    with pytest.raises(measure.MeasurementError, match="turns"):
        model.PhaseLaw(codes, delays)


@pytest.mark.parametrize("codes, delays", [
    ([0, 64], [0.0, 125e-12]),
    ([0, 64, 64], [0.0, 1e-12, 2e-12]),
    ([0, 64, 128], [0.0, 125e-12, 250e-12]),
    ([0.0, 64.0, 127.0], [0.0, 125e-12, 248e-12]),
    ([0, 64, 127], [0.0, np.nan, 248e-12]),
    ([0, 64, 127], [0.0, 125e-12]),
])
def test_garbled_law_fails(codes, delays):
    print(f"codes {codes} with delays {delays} must fail")
    with pytest.raises(measure.MeasurementError):
        model.PhaseLaw(np.array(codes), np.array(delays))


def test_pair_models_without_a_phase_law_fail():
    print("runs without the phase run give the pair models no timing and fail")
    runs = fake_runs(triangle())
    runs.phase = None
    with pytest.raises(measure.MeasurementError, match="phase"):
        model.pair_models(runs)


# Phase window round the wrap

def open_runs(*runs):
    found = np.zeros(128, dtype=bool)
    for start, length in runs:
        found[(start + np.arange(length)) % 128] = True
    return found


def test_window_of_one_run():
    print("codes 40 to 69 open: a window of 30 codes centred on code 55")
    window = model.phase_window(open_runs((40, 30)))
    assert (window.start, window.length, window.second, window.centre) == (40, 30, 0, 55)


@pytest.mark.parametrize("runs", [((10, 20), (60, 35)), ((60, 35), (10, 20))])
def test_window_takes_the_longer_of_two_runs(runs):
    print("runs of 20 and 35 codes: the 35 from code 60 is the window in either order")
    window = model.phase_window(open_runs(*runs))
    assert (window.start, window.length, window.second, window.centre) == (60, 35, 20, 77)


def test_window_across_the_wrap():
    print("codes 110 to 127 and 0 to 11 open: one run of 30 codes from code 110, centred on code 125")
    window = model.phase_window(open_runs((110, 30)))
    assert (window.start, window.length, window.centre) == (110, 30, 125)
    across = model.phase_window(open_runs((120, 20)))
    assert (across.start, across.length, across.centre) == (120, 20, 2)


def test_window_without_a_run_fails():
    print("no open code, every code open, or two runs as long fail")
    with pytest.raises(measure.MeasurementError, match="no phase code"):
        model.phase_window(np.zeros(128, dtype=bool))
    with pytest.raises(measure.MeasurementError, match="no edge"):
        model.phase_window(np.ones(128, dtype=bool))
    with pytest.raises(measure.MeasurementError, match="two runs"):
        model.phase_window(open_runs((10, 20), (60, 20)))
    with pytest.raises(measure.MeasurementError, match="booleans"):
        model.phase_window(open_runs((10, 20)).astype(int))


def test_clearances_of_the_triangle_at_its_peak():
    # At the peak the samples are the held levels -150, -50, 50 and 150 mV. A threshold of 130 mV clears
    # level 3 by 20 mV, less 7.03 mV of noise at 1e-12, and 100 mV clears levels 2 and 3 by 50 mV.
    print("thresholds -100, 0 and 130 mV at the peak clear by 42.97, 42.97 and 12.97 mV")
    symbols = model.streams()["a"]
    found = model.clearances(triangle(), symbols, PEAK, np.array([-0.1, 0.0, 0.13]), (0, 1, 2))
    assert found / MV == pytest.approx([42.97, 42.97, 12.97], abs=0.01)
    assert model.clearances(triangle(), symbols, PEAK, np.array([-0.1, 0.0, 0.16]), (2,))[0] < 0


# Trained phase. The triangle's middle eye is open 26.85 ps either side of its peak at 1e-12 and the
# outer eyes 17.90 ps (see the windows test), so 27 or 28 codes for the middle slicers alone and 18 or 19
# for all twelve. The trained instant must land within a step of the peak.

@pytest.mark.parametrize("late", [20 * PS, -30 * PS])
def test_trained_phase_moves_the_instant_to_the_peak(tmp_path, late):
    print(f"a clock {late / PS:+.0f} ps off the peak trains to a code that moves it back within a step")
    found = model.run_model(fake_runs(triangle(), late=late), tmp_path)
    assert found.trained.first.length in (27, 28)
    assert found.trained.window.length in (18, 19)
    assert found.law.shift(found.phase) == pytest.approx(-late, abs=STEP)
    assert abs(found.analysis.centring_error) <= STEP / 2 + 0.05 * PS
    assert found.eye_centre == pytest.approx(-late, abs=0.05 * PS)
    assert found.analysis.worst.instant == pytest.approx(PEAK, abs=STEP + model.DUTY_LIMIT)


def test_given_phase_is_kept(tmp_path):
    # Code 5 moves the instants 9.77 ps late, so the eye centre sits 9.77 ps before them.
    print("a given phase code 5 is analysed as given, 9.77 ps late")
    found = model.run_model(fake_runs(triangle()), tmp_path, phase=5)
    assert found.phase == 5 and found.trained is None
    assert found.analysis.centring_error == pytest.approx(-5 * STEP, abs=0.05 * PS)
    with pytest.raises(measure.MeasurementError, match="phase code"):
        model.run_model(fake_runs(triangle()), tmp_path, phase=128)


@pytest.mark.parametrize("drift", [3 * PS, -3 * PS])
def test_drift_comes_off_the_margin(tmp_path, drift):
    # The runs' changes are the drift, -drift / 2 and drift / 2, so the term is 3 ps whatever the sign.
    print(f"drift runs of {drift / PS:+.0f}, {-drift / 2 / PS:+.1f} and {drift / 2 / PS:+.1f} ps take 3 ps off")
    found = model.run_model(fake_runs(triangle(), drift=drift), tmp_path)
    analysis = found.analysis
    assert analysis.drift == pytest.approx(3 * PS)
    assert analysis.timing_margin == pytest.approx(analysis.open_margin - analysis.wire_term - 3 * PS)


# Timing tables. At an offset x from the triangle's peak, u = |x| / 125 ps: the main tap holds 1 - u of
# the step, and the tap of the symbol after (index main - 1) holds u when late, the one before when early.

def test_timing_table_of_the_triangle():
    print("50 ps late the main tap is 0.6 and the next symbol's 0.4; 50 ps early the last symbol's is 0.4")
    models = model.pair_models(fake_runs(triangle()))
    timing, main = models["a"].timing, models["a"].main
    assert timing.offsets_ps[0] <= -125 and timing.offsets_ps[-1] >= 125
    late, early = timing.cursors_at(50.0), timing.cursors_at(-50.0)
    assert late[main] == pytest.approx(0.6, abs=1e-6) and late[main - 1] == pytest.approx(0.4, abs=1e-6)
    assert early[main] == pytest.approx(0.6, abs=1e-6) and early[main + 1] == pytest.approx(0.4, abs=1e-6)
    assert timing.cursors_at(0.0) == pytest.approx(models["a"].cursors, abs=1e-9)


def test_timing_table_follows_the_law_and_the_ckb_skew(monkeypatch):
    # An even law with the reference at code 32 puts code 0 62.5 ps early; ckb rises 4 ps after ck.
    print("reference code 32: code 0 sits 62.5 ps early and code 96 at +125 ps, ckb 4 ps after ck")
    monkeypatch.setattr(model, "PHASE_REFERENCE", 32)
    runs = fake_runs(triangle())
    runs.clock.falling = runs.clock.falling + 4 * PS
    timing = model.pair_models(runs)["b"].timing
    assert timing.clock_ps == pytest.approx(-62.5)
    assert timing.falling_ps == pytest.approx(4.0)
    assert timing.instant_ps(32) == pytest.approx(0.0)
    assert timing.instant_ps(48, "f") == pytest.approx(16 * STEP / PS + 4.0)
    assert timing.phase_ps == pytest.approx(np.arange(128) * STEP / PS)


def test_lane_span_moves_with_the_phase():
    # A phase 10 codes late moves the sampling instants 19.53 ps later, so the span of offsets moves 19.53 ps earlier.
    print("the lane's model span at phase code 10 sits 19.53 ps earlier than at the reference code")
    runs = fake_runs(triangle())
    models = model.pair_models(runs)
    codes = {p: [32, 32, 32] for p in "ab"}
    symbols, clocks = model.streams(), {p: "rf" * 63 + "r" for p in "ab"}
    at_reference = model.lane_spans(runs, models, codes, symbols, clocks)
    moved = model.lane_spans(runs, models, codes, symbols, clocks, phase=10)
    assert moved["a"].centre - at_reference["a"].centre == pytest.approx(-10 * STEP, abs=0.1 * PS)


def test_phase_run_takes_its_delays_in_ps(tmp_path):
    print("the phase run's delays in ps become a law in seconds at the sampled codes")
    from hacklet import pulses as transistor
    asked = []

    def delays(corner, folder, codes):
        asked.append((corner, list(codes)))
        return 100.0 + np.asarray(codes) * 250.0 / 128

    found = transistor.run_phase_law("ss_hot", tmp_path, delays)
    assert asked == [("ss_hot", list(transistor.PHASE_SAMPLES))]
    assert found.delays == pytest.approx((100.0 + found.codes * 250.0 / 128) * PS)
    assert model.PhaseLaw(found.codes, found.delays).steps == pytest.approx(np.full(128, STEP))


@pytest.mark.parametrize("result", [[1.0, 2.0], [np.nan] * 12, "garbled"])
def test_phase_run_with_a_bad_answer_fails(tmp_path, result):
    print(f"a phase run that answers {result!r} fails")
    from hacklet import pulses as transistor
    with pytest.raises((measure.MeasurementError, ValueError)):
        transistor.run_phase_law("tt", tmp_path, lambda corner, folder, codes: result)


def test_phase_run_without_the_phase_bench_fails(monkeypatch, tmp_path):
    print("without the phase bench there is no phase law, and the run fails")
    import sys
    from hacklet import pulses as transistor, spice
    monkeypatch.setitem(sys.modules, "hacklet.phase", None)
    with pytest.raises(spice.SimulationError, match="no phase bench"):
        transistor.phase_bench_delays("tt", tmp_path, [0, 64])


@pytest.mark.parametrize("rising, falling, centre", [(10.0, 139.0, 12.0), (249.0, 128.0, 251.0), (100.0, 217.0, 96.0)])
def test_clock_centre_of_both_edges(rising, falling, centre):
    # The falling edge sits half a period (125 ps) after the rising one at 50 % duty; 4 ps late moves the
    # centre 2 ps late, also when the falling edge comes out folded past the period, and 8 ps early 4 ps early.
    print(f"rising at {rising} ps and falling at {falling} ps: the clock is centred at {centre} ps")
    from hacklet import pulses as transistor
    assert float(transistor.clock_centre(rising, falling)) == pytest.approx(centre)


def test_phase_bench_answer_of_another_shape_fails(monkeypatch, tmp_path):
    print("a phase bench that gives one edge's delays only fails")
    import types
    import sys
    from hacklet import pulses as transistor
    bench = types.SimpleNamespace(delays=lambda corner, folder, codes, workers: np.zeros(len(codes)))
    monkeypatch.setitem(sys.modules, "hacklet.phase", bench)
    with pytest.raises(measure.MeasurementError, match="shape"):
        transistor.phase_bench_delays("tt", tmp_path, [0, 64])


def test_closed_eyes_are_measured_at_the_reference_code(tmp_path, capsys):
    print("steps of 2 mV open no code against 7 mV of noise: the eyes are analysed at code 0 and the window is 0")
    found = model.run_model(fake_runs(triangle((0.02, 0.02, 0.02))), tmp_path)
    assert found.window_closed and found.trained is None
    assert found.phase == model.PHASE_REFERENCE
    assert found.analysis.eye_min < model.Q * model.SLICER_NOISE
    model.report(found, fake_runs(triangle((0.02, 0.02, 0.02))))
    assert "phase_window_codes = 0" in capsys.readouterr().out
