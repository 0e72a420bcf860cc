"""Step ratio measurements on synthetic levels and pad waveforms"""

import numpy as np
import pytest

from hacklet import measure, prbs, steps

UI = 125e-12
ORIGIN = 100e-12
PREAMBLE = 8
START = 3e-9
COUNT = prbs.PERIOD
SENT = prbs.pattern()
# Steps of 100, 90 and 110 mV: the ratio is 90 / 110.
LEVELS = np.array([-0.15, -0.05, 0.04, 0.15])
RATIO = 0.09 / 0.11


def pad_wave(levels=LEVELS, delay=3.4 * UI, rise=40e-12, sent=SENT):
    """Preamble of level 3, then sent repeated, each symbol launched at ORIGIN + m UI and delayed."""
    stop = START + (COUNT + 3) * UI
    stream = np.concatenate([np.full(PREAMBLE, 3), np.resize(sent, int(stop / UI) + 8)])
    time = np.arange(0.0, stop, 1e-12)
    edges = ORIGIN + np.arange(stream.size) * UI + delay
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, None)
    previous = np.clip(index - 1, 0, None)

    # ramp linearly from the last symbol's level through rise
    fraction = np.clip((time - edges[index]) / rise, 0.0, 1.0)
    fraction[time < edges[0]] = 1.0
    values = levels[stream[previous]] + (levels[stream[index]] - levels[stream[previous]]) * fraction
    return time, values


def test_known_ratio_from_levels():
    print("samples at -150, -50, 40 and 150 mV give a step ratio of 90 / 110")
    symbols = np.tile(np.arange(4), 10)
    assert steps.step_ratio(LEVELS[symbols], symbols) == pytest.approx(RATIO, abs=1e-9)
    assert steps.level_means(LEVELS[symbols], symbols) == pytest.approx(LEVELS)


def test_means_take_every_sample():
    print("noise of +-10 mV that averages out leaves the ratio at 90 / 110")
    symbols = np.tile(np.arange(4), 10)
    noise = np.where(np.arange(symbols.size) % 8 < 4, 0.01, -0.01)
    assert steps.step_ratio(LEVELS[symbols] + noise, symbols) == pytest.approx(RATIO, abs=1e-9)


def test_doubled_step_is_caught():
    print("the top step doubled to 220 mV gives a ratio of 90 / 220")
    symbols = np.tile(np.arange(4), 10)
    doubled = LEVELS + np.array([0, 0, 0, 0.11])
    assert steps.step_ratio(doubled[symbols], symbols) == pytest.approx(0.09 / 0.22, abs=1e-9)


def test_levels_falling_with_the_symbol_fail():
    print("levels in reverse order fail, they do not give a ratio of 90 / 110")
    symbols = np.tile(np.arange(4), 10)
    with pytest.raises(measure.MeasurementError, match="fall"):
        steps.step_ratio(-LEVELS[symbols], symbols)


def test_missing_symbol_fails():
    print("samples with no symbol 2 fail")
    symbols = np.tile([0, 1, 3], 10)
    with pytest.raises(measure.MeasurementError, match="no sample of symbol"):
        steps.step_ratio(LEVELS[symbols], symbols)


@pytest.mark.parametrize("samples, symbols", [
    (np.array([0.1, np.nan, 0.2, 0.3]), np.arange(4)),
    (np.array([0.1, 0.2, 0.3]), np.arange(4)),
    (np.array([0.1, 0.2, 0.3, 0.4]), np.array([0, 1, 2, 4])),
    (np.array(["a", "b", "c", "d"]), np.arange(4)),
    (np.array([]), np.array([], dtype=int)),
])
def test_garbled_samples_fail(samples, symbols):
    print(f"garbled samples {samples!r} against {symbols!r} must fail")
    with pytest.raises(measure.MeasurementError):
        steps.step_ratio(samples, symbols)


@pytest.mark.parametrize("ratios, expected", [
    ({"a": 0.91, "b": 0.97}, ("a", 0.91)),
    ({"a": 0.97, "b": 0.91}, ("b", 0.91)),
])
def test_worst_pair_in_either_order(ratios, expected):
    print(f"the worse of {ratios} is {expected}")
    assert steps.worst(ratios) == (expected[0], pytest.approx(expected[1]))


def test_worst_of_nothing_fails():
    print("picking the worst of no ratios fails")
    with pytest.raises(measure.MeasurementError):
        steps.worst({})


@pytest.mark.parametrize("delay", [3.4 * UI, 2.95 * UI, 5.05 * UI])
def test_pad_middles_carry_the_sent_symbols(delay):
    print(f"a pad {delay / UI:.2f} UI late: its middles give the levels, the latency and a ratio of 90 / 110")
    time, pad = pad_wave(delay=delay)
    samples, symbols, latency, phase = steps.symbol_middles(time, pad, SENT, ORIGIN, UI, START, COUNT, PREAMBLE)
    assert latency == int((delay + 20e-12) // UI)
    assert phase == pytest.approx((delay + 20e-12) % UI, abs=2e-12)
    assert samples == pytest.approx(LEVELS[symbols], abs=1e-6)
    assert steps.step_ratio(samples, symbols) == pytest.approx(RATIO, abs=1e-6)
    assert samples.size == COUNT


def test_pad_doubled_step_is_caught():
    print("a pad whose top step is doubled gives a ratio of 90 / 220")
    doubled = LEVELS + np.array([0, 0, 0, 0.11])
    time, pad = pad_wave(levels=doubled)
    samples, symbols, _, _ = steps.symbol_middles(time, pad, SENT, ORIGIN, UI, START, COUNT, PREAMBLE)
    assert steps.step_ratio(samples, symbols) == pytest.approx(0.09 / 0.22, abs=1e-6)


def test_inverted_pad_fails():
    print("a pad with its legs swapped follows the sent symbols at no lag")
    time, pad = pad_wave()
    with pytest.raises(measure.MeasurementError, match="no lag"):
        steps.symbol_middles(time, -pad, SENT, ORIGIN, UI, START, COUNT, PREAMBLE)


def test_other_pattern_fails():
    print("a pad carrying another pair's symbols is not taken for this one")
    time, pad = pad_wave(sent=np.roll(SENT[::-1], 5))
    with pytest.raises(measure.MeasurementError, match="no lag"):
        steps.symbol_middles(time, pad, SENT, ORIGIN, UI, START, COUNT, PREAMBLE)


def test_preamble_in_the_window_fails():
    # The preamble's last symbol leaves the pad at 1.55 ns, two UIs into a window from 1.3 ns.
    print("a window that starts while the preamble is still at the pad fails")
    time, pad = pad_wave()
    with pytest.raises(measure.MeasurementError, match="preamble"):
        steps.symbol_middles(time, pad, SENT, ORIGIN, UI, 1.3e-9, COUNT, PREAMBLE)


def test_short_pad_fails():
    print("a pad waveform that ends before 127 symbols fails")
    time, pad = pad_wave()
    keep = time < START + 100 * UI
    with pytest.raises(measure.MeasurementError, match="past the end"):
        steps.symbol_middles(time[keep], pad[keep], SENT, ORIGIN, UI, START, COUNT, PREAMBLE)


def test_flat_pad_fails():
    print("a pad that never moves fails")
    time, pad = pad_wave()
    with pytest.raises(measure.MeasurementError, match="transitions"):
        steps.symbol_middles(time, np.full(time.size, 0.1), SENT, ORIGIN, UI, START, COUNT, PREAMBLE)


def test_garbled_pad_fails():
    print("a pad holding NaN fails")
    time, pad = pad_wave()
    pad[time.size // 2] = np.nan
    with pytest.raises(measure.MeasurementError):
        steps.symbol_middles(time, pad, SENT, ORIGIN, UI, START, COUNT, PREAMBLE)
