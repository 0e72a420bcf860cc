"""Lane measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import measure, prbs, spice

CASES = Path(__file__).parent / "cases"


def clock(duties, period=250e-12, edge=10e-12, low=0.0, high=0.7):
    """Clock with linear edges, one cycle per duty, high time measured at mid-swing."""
    times, values = [0.0], [low]
    for index, duty in enumerate(duties):
        start = index * period
        rise = start + 5e-12
        fall = rise + duty / 100 * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [low, high, high, low]
    times += [len(duties) * period + 5e-12 - edge / 2, len(duties) * period + 5e-12 + edge / 2]
    values += [low, high]
    return np.array(times), np.array(values)


# Alignment

def test_align_known_lag_and_planted_errors():
    print("checking lag 37 with four planted bit errors in three symbols")
    sent = prbs.pattern()
    received = prbs.pattern(140, offset=37)

    # plant 0->2 (two bits), 1->2 (one bit), 3->0 (one bit)
    for old, new in ((0, 2), (1, 2), (3, 0)):
        where = int(np.flatnonzero(received[:127] == old)[0])
        received[where] = new

    result = measure.align(sent, received)
    print(f"  got {result}")
    assert result == (37, 4, 254)


def test_align_clean():
    print("checking that a clean copy aligns at lag 0 with no errors")
    assert measure.align(prbs.pattern(), prbs.pattern()) == (0, 0, 254)


def test_align_garbage_reports_errors():
    print("checking that unrelated data is reported as many errors, never hidden")
    generator = np.random.default_rng(7)
    result = measure.align(prbs.pattern(), generator.integers(0, 4, 127))
    print(f"  random data: {result}")
    assert result.bit_errors > 254 // 4

    stuck = measure.align(prbs.pattern(), np.zeros(127, dtype=int))
    print(f"  stuck at level 0: {stuck}")
    assert stuck.bit_errors == int(sum(b.sum() for b in prbs.bits_from_levels(prbs.pattern())))


@pytest.mark.parametrize("sent, received, message", [
    ([], [0, 1], "sent"),
    ([0, 1, 2, 3], [], "received"),
    ([0, 1, 2, 3], [0, 1, 2], "at least 4"),
    ([0, 1, 2, 3], [0, 1, 4, 3], "levels 0 to 3"),
    ([0, 1, 2, 3], [0, 1, np.nan, 3], "NaN"),
    ([0, 1, 2, 3], [0, 1, 2.5, 3], "levels 0 to 3"),
    ([[0, 1], [2, 3]], [0, 1, 2, 3], "one-dimensional"),
])
def test_align_bad_input(sent, received, message):
    print(f"checking that align refuses bad input with '{message}'")
    with pytest.raises(ValueError, match=message):
        measure.align(sent, received)


# Crossings, duty and sampling

def test_crossings_edges():
    print("checking rise and fall times on a triangle")
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(measure.crossings(t, -v, -0.25, "rise"), [1.75, 3.75])


def test_crossings_uneven_step():
    print("checking interpolation across an uneven time step")
    t = np.array([0.0, 1e-12, 4e-12])
    v = np.array([0.0, 0.1, 0.7])
    assert np.allclose(measure.crossings(t, v, 0.35, "rise"), [2.25e-12], rtol=1e-9)
    assert measure.crossings(t, v, 0.35, "fall").size == 0


@pytest.mark.parametrize("duty", [30.0, 70.0, 50.0])
def test_duty_known(duty):
    print(f"checking that a {duty:.0f} % clock reads {duty:.0f} %")
    t, v = clock([duty] * 4)
    duties = measure.duty_cycles(t, v, 0.35)
    print(f"  got {duties}")
    assert duties.size == 4
    assert np.allclose(duties, duty, atol=1e-9)


def test_duty_per_cycle_order():
    print("checking per-cycle duty in order, 47 then 53 and 53 then 47")
    t, v = clock([47.0, 53.0, 50.0])
    assert np.allclose(measure.duty_cycles(t, v, 0.35), [47.0, 53.0, 50.0])
    t, v = clock([53.0, 47.0, 50.0])
    assert np.allclose(measure.duty_cycles(t, v, 0.35), [53.0, 47.0, 50.0])


def test_duty_starts_high():
    print("checking that a clock starting high counts only whole cycles")
    t, v = clock([30.0] * 3)
    keep = t >= 50e-12
    duties = measure.duty_cycles(t[keep], v[keep], 0.35)
    assert v[keep][0] > 0.35
    assert np.allclose(duties, 30.0) and duties.size == 2


def test_duty_too_short():
    print("checking that fewer than two whole cycles is refused")
    t, v = clock([50.0])
    with pytest.raises(ValueError, match="two whole cycles"):
        measure.duty_cycles(t, v, 0.35)
    with pytest.raises(ValueError, match="two whole cycles"):
        measure.duty_cycles(t, np.full_like(t, 0.7), 0.35)


def test_sample():
    print("checking interpolation on a ramp, sampled on an uneven grid")
    t = np.array([0.0, 1e-12, 5e-12, 6e-12])
    v = 2.0 * t / 1e-12 + 1.0
    assert np.allclose(measure.sample(t, v, [0.0, 2.5e-12, 6e-12]), [1.0, 6.0, 13.0])
    with pytest.raises(ValueError, match="outside"):
        measure.sample(t, v, [3e-12, 7e-12])
    with pytest.raises(ValueError, match="outside"):
        measure.sample(t, v, [-1e-12])


@pytest.mark.parametrize("call, message", [
    (lambda: measure.crossings([], [], 0.3, "rise"), "at least 2"),
    (lambda: measure.crossings([0, 1, 2], [0, 1], 0.3, "rise"), "3 points"),
    (lambda: measure.crossings([0, 1], [0, np.nan], 0.3, "rise"), "NaN"),
    (lambda: measure.crossings([0, 2, 1], [0, 1, 0], 0.3, "rise"), "decrease"),
    (lambda: measure.crossings([0, 1], [0, 1], 0.3, "up"), "edge"),
    (lambda: measure.crossings([0, 1], [0, 1], np.nan, "rise"), "threshold"),
    (lambda: measure.duty_cycles([[0, 1]], [[0, 1]], 0.3), "one-dimensional"),
    (lambda: measure.sample([0, 1], [0, 1], [np.nan]), "NaN"),
    (lambda: measure.sample([0, 1], [0, 1], []), "instants"),
])
def test_waveform_bad_input(call, message):
    print(f"checking that a bad waveform is refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        call()


# Eyes

SAMPLES = np.array([-0.30, -0.26, -0.12, -0.09, 0.08, 0.11, 0.27, 0.31])
LEVELS = np.array([0, 0, 1, 1, 2, 2, 3, 3])


def test_eye_heights_known():
    print("checking three known eye heights 0.14, 0.17, 0.16")
    assert np.allclose(measure.eye_heights(SAMPLES, LEVELS), [0.14, 0.17, 0.16])

    # shuffle the pairs together
    order = np.random.default_rng(3).permutation(SAMPLES.size)
    assert np.allclose(measure.eye_heights(SAMPLES[order], LEVELS[order]), [0.14, 0.17, 0.16])


def test_eye_inverted_is_closed():
    print("checking that inverted data gives negative heights")
    assert np.all(measure.eye_heights(-SAMPLES, LEVELS) < 0)


def test_worst_eye_both_orders():
    print("checking the worst eye at the bottom, then at the top")
    assert measure.worst_eye(SAMPLES, LEVELS) == pytest.approx((0.14, 0))

    # mirror the levels so the small eye moves to the top
    mirrored = measure.worst_eye(-SAMPLES, 3 - LEVELS)
    print(f"  mirrored: {mirrored}")
    assert mirrored.index == 2 and mirrored.height == pytest.approx(0.14)


@pytest.mark.parametrize("samples, levels, message", [
    (SAMPLES[:6], LEVELS[:6], r"no sample at level \[3\]"),
    (SAMPLES, LEVELS[:7], "8 samples but 7"),
    (np.where(LEVELS == 2, np.nan, SAMPLES), LEVELS, "NaN"),
    (SAMPLES, np.where(LEVELS == 3, 4, LEVELS), "levels 0 to 3"),
    ([], [], "samples"),
])
def test_eye_bad_input(samples, levels, message):
    print(f"checking that bad eye input is refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        measure.eye_heights(samples, levels)


# Mean and energy

def test_mean_over_time_weighted():
    print("checking that a 2 s pulse in 10 s averages 0.2, not a sample mean")
    t = np.array([0.0, 1.0, 1.001, 3.0, 3.001, 10.0])
    x = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.mean_over(t, x, 0.0, 10.0) == pytest.approx(0.2)


def test_mean_over_window_cut():
    print("checking a window cut between samples on a ramp")
    t = np.array([0.0, 3.0, 10.0])
    assert measure.mean_over(t, t, 2.0, 6.0) == pytest.approx(4.0)
    assert measure.mean_over(t, t, 0.0, 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("start, stop, message", [
    (-1.0, 5.0, "outside"),
    (2.0, 11.0, "outside"),
    (5.0, 5.0, "empty"),
    (6.0, 2.0, "empty"),
    (np.nan, 5.0, "start"),
])
def test_mean_over_bad_window(start, stop, message):
    print(f"checking that window {start} to {stop} is refused")
    with pytest.raises(ValueError, match=message):
        measure.mean_over([0.0, 10.0], [1.0, 1.0], start, stop)


def test_energy_known():
    print("checking 32 mA at 0.7 V and 32 Gb/s reads 0.7 pJ/bit")
    t = np.linspace(0.0, 10e-9, 11)
    current = np.full_like(t, 32e-3)
    assert measure.energy_pj_per_bit(t, current, 0.7, 32e9, 2e-9, 8e-9) == pytest.approx(0.7)
    assert measure.energy_pj_per_bit(t, 2 * current, 0.7, 32e9, 2e-9, 8e-9) == pytest.approx(1.4)


def test_energy_refuses_source_sign():
    print("checking that ngspice's negative i(vdd) and zero current are refused")
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError, match="negative|-i\\(vdd\\)"):
        measure.energy_pj_per_bit(t, np.full_like(t, -32e-3), 0.7, 32e9, 2e-9, 8e-9)
    with pytest.raises(ValueError, match="mean supply current"):
        measure.energy_pj_per_bit(t, np.zeros_like(t), 0.7, 32e9, 2e-9, 8e-9)
    with pytest.raises(ValueError, match="bit_rate"):
        measure.energy_pj_per_bit(t, np.full_like(t, 32e-3), 0.7, 0.0, 2e-9, 8e-9)


# Waveform files

def test_load_columns_good():
    print("checking a wrdata file with a header")
    time, clk, supply = measure.load_columns(CASES / "wrdata_good.txt", ["v(clk)", "i(vdd)"])
    assert np.allclose(time, [0.0, 1e-11, 2e-11])
    assert np.allclose(clk, [0.0, 0.35, 0.7])
    assert np.allclose(supply, [-1e-3, -2e-3, -3e-3])


def test_read_table_missing_file():
    print("checking that a missing wrdata file fails")
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        spice.read_table(CASES / "absent.txt")
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        measure.load_columns(CASES / "absent.txt", ["v(clk)"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_headerless.txt", "header missing"),
    ("wrdata_garbled.txt", "unreadable"),
    ("wrdata_nan.txt", "NaN"),
])
def test_load_columns_bad_file(name, message):
    print(f"checking that {name} fails with '{message}'")
    with pytest.raises(ValueError, match=message):
        measure.load_columns(CASES / name, ["v(clk)"])


def test_load_columns_missing_column():
    print("checking that a missing column is named in the error")
    with pytest.raises(ValueError, match=r"v\(data\)"):
        measure.load_columns(CASES / "wrdata_good.txt", ["v(data)"])
