"""Phase bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import measure, phase

CASES = Path(__file__).parent / "cases"
PERIOD_PS = round(phase.PERIOD * 1e12, 6)
EVEN_PS = PERIOD_PS / phase.CODES


def law(steps_ps, first=40.0):
    """Delays of a law that starts at first and takes the given 127 steps, each delay within one period."""
    return (first + np.concatenate([[0.0], np.cumsum(steps_ps)])) % PERIOD_PS


def even_law(first=40.0):
    return law(np.full(phase.CODES - 1, EVEN_PS), first)


def clock_crossings(rises, falls, stop, slope=0.01e12):
    """A d4 waveform of straight ramps through zero at the given rising and falling crossing times."""
    times = np.sort(np.concatenate([rises, falls]))
    kinds = np.array([1 if time in set(rises) else -1 for time in times])
    t = np.arange(0.0, stop, 0.5e-12)
    v = np.empty_like(t)
    for index, now in enumerate(t):
        nearest = np.argmin(np.abs(times - now))
        v[index] = np.clip(kinds[nearest] * slope * (now - times[nearest]), -0.3, 0.3)
    return t, v


# Steps and reversals on known laws

def test_even_law_has_no_reversal_and_steps_of_a_128th_period():
    print(f"128 steps of {EVEN_PS} ps: largest step {EVEN_PS / 125} UI, no reversal, range 2 UI")
    figures = phase.law_figures(even_law(), even_law(165.0))
    print(f"  got {figures['phase_step_ui']:.6f} UI, {figures['phase_reversals']} reversals, "
          f"{figures['phase_range_ui']:.4f} UI")
    assert figures["phase_step_ui"] == pytest.approx(EVEN_PS / 125)
    assert figures["phase_reversals"] == 0
    assert figures["phase_range_ui"] == pytest.approx(2.0)
    assert np.allclose(phase.law_steps(even_law(200.0)), EVEN_PS)


def test_step_is_in_ui_of_125_ps_not_of_a_clock_period():
    print("a 3 ps step among even ones reads 0.024 UI, neither 0.012 nor 0.048")
    steps = np.full(phase.CODES - 1, (PERIOD_PS - 3.0 - EVEN_PS) / (phase.CODES - 2))
    steps[60] = 3.0
    figures = phase.law_figures(law(steps), even_law())
    print(f"  got {figures['phase_step_ui']:.5f} UI")
    assert figures["phase_step_ui"] == pytest.approx(3.0 / 125)
    assert figures["phase_step_rise_ui"] == pytest.approx(3.0 / 125)
    assert figures["phase_reversals"] == 0


def test_one_reversal_inside_the_law_is_counted_once():
    print("code 40 half a picosecond before code 39: one reversal")
    delays = even_law()
    delays[40] = delays[39] - 0.5
    steps = phase.law_steps(delays)
    assert steps[39] == pytest.approx(-0.5)
    figures = phase.law_figures(delays, even_law())
    assert figures["phase_reversals"] == 1
    assert figures["phase_reversals_rise"] == 1 and figures["phase_reversals_fall"] == 0


def test_a_step_of_zero_counts_as_a_reversal():
    print("code 10 equal to code 9: not later, so a reversal")
    delays = even_law()
    delays[10] = delays[9]
    assert phase.law_figures(delays, even_law())["phase_reversals"] == 1


def test_reversal_at_the_wrap_is_counted():
    print("code 127 later than code 0 by 0.3 ps less than a period: the wrap from 127 to 0 reverses")
    delays = even_law()
    delays[127] = (delays[0] + 0.3) % PERIOD_PS
    steps = phase.law_steps(delays)
    print(f"  step 127 to 0 is {steps[127]:.3f} ps")
    assert steps[127] == pytest.approx(-0.3)
    assert phase.law_figures(delays, even_law())["phase_reversals"] == 1


def test_wrap_step_is_one_step_not_a_fall_of_a_period():
    print("an even law that crosses the period's end mid-way still has 128 equal steps, the wrap included")
    delays = even_law(first=180.0)
    assert np.any(np.diff(delays) < 0)
    assert np.allclose(phase.law_steps(delays), EVEN_PS)


def test_worse_edge_is_taken_in_both_orders():
    print("a 3 ps step and a reversal on one edge, the other even: the worse figures whichever edge has them")
    steps = np.full(phase.CODES - 1, (PERIOD_PS - 3.0 - EVEN_PS) / (phase.CODES - 2))
    steps[20] = 3.0
    bad = law(steps)
    bad[90] = bad[89] - 0.2
    for rise, fall in ((bad, even_law()), (even_law(), bad)):
        figures = phase.law_figures(rise, fall)
        assert figures["phase_step_ui"] == pytest.approx(max(phase.law_steps(bad)) / 125)
        assert figures["phase_reversals"] == 1


def test_range_of_a_law_that_winds_twice_is_reported():
    print("steps of two 128ths of a period wind twice round it: range 4 UI, and the worse edge's range is kept")
    double = law(np.full(phase.CODES - 1, 2 * EVEN_PS))
    for rise, fall in ((double, even_law()), (even_law(), double)):
        assert phase.law_figures(rise, fall)["phase_range_ui"] == pytest.approx(4.0)


@pytest.mark.parametrize("delays", [
    np.full(127, 10.0),
    np.full(129, 10.0),
    np.concatenate([np.full(127, 10.0), [np.nan]]),
    np.concatenate([np.full(127, 10.0), [250.0]]),
    np.concatenate([np.full(127, 10.0), [-1.0]]),
])
def test_garbled_law_fails(delays):
    print(f"a law of {delays.size} delays, last {delays[-1]}, must fail")
    with pytest.raises(phase.PhaseError):
        phase.law_steps(delays)
    with pytest.raises(phase.PhaseError):
        phase.law_figures(delays, even_law())


# Crossings on a synthetic waveform

def test_rising_and_falling_delays_are_not_swapped():
    print("d4 rises 40 ps and falls 165 ps after each ck4 rise: the rising delay reads 40 and the falling 165")
    codes = [0, 1, 2]
    _, windows = phase.code_sequence(codes)
    stop = windows[-1, 1] + 50e-12
    rises = phase.CK4_RISE + 40e-12 + phase.PERIOD * np.arange(int(stop / phase.PERIOD))
    falls = rises + 125e-12
    t, v = clock_crossings(rises, falls, stop)
    rise = phase.edge_delays(t, v, windows, "rise")
    fall = phase.edge_delays(t, v, windows, "fall")
    print(f"  rise {rise}, fall {fall}")
    assert np.allclose(rise, 40.0, atol=1e-3)
    assert np.allclose(fall, 165.0, atol=1e-3)


def test_delay_is_the_mean_of_both_half_cycles_across_the_period_end():
    print("rises alternate 249.5 and 0.5 ps after ck4: the mean is 0 ps, not 125 ps")
    codes = [5]
    _, windows = phase.code_sequence(codes)
    stop = windows[-1, 1] + 50e-12
    count = int(stop / phase.PERIOD) + 1
    offsets = np.where(np.arange(count) % 2 == 0, -0.5e-12, 0.5e-12)
    rises = phase.CK4_RISE + phase.PERIOD * np.arange(count) + offsets
    falls = rises + 125e-12
    t, v = clock_crossings(rises, falls, stop)
    rise = phase.edge_delays(t, v, windows, "rise")
    print(f"  rise {rise} ps")
    assert min(rise[0], PERIOD_PS - rise[0]) == pytest.approx(0.0, abs=1e-3)


def test_window_with_a_missing_crossing_fails():
    print("d4 stops crossing in the last code's window: the read must fail")
    codes = [0, 1]
    _, windows = phase.code_sequence(codes)
    stop = windows[-1, 1] + 50e-12
    rises = phase.CK4_RISE + 40e-12 + phase.PERIOD * np.arange(int(stop / phase.PERIOD))
    rises = rises[rises < windows[-1, 0]]
    t, v = clock_crossings(rises, rises + 125e-12, stop)
    with pytest.raises(phase.PhaseError, match="crossings"):
        phase.edge_delays(t, v, windows, "rise")


def test_crossings_closer_than_a_period_fail():
    print("a glitch adds a rising crossing 60 ps after another: the read must fail")
    codes = [3]
    _, windows = phase.code_sequence(codes)
    stop = windows[-1, 1] + 50e-12
    rises = phase.CK4_RISE + 40e-12 + phase.PERIOD * np.arange(int(stop / phase.PERIOD))
    falls = rises + 125e-12
    glitch = rises[-2]
    t, v = clock_crossings(np.append(rises, glitch + 60e-12), np.append(falls, glitch + 30e-12), stop)
    with pytest.raises(phase.PhaseError):
        phase.edge_delays(t, v, windows, "rise")


# Code schedule

def test_code_windows_read_settled_whole_periods():
    print("each window is two periods, ends as the next code starts to move, and starts 240 ps after its own")
    codes = list(range(32, 40))
    applied, windows = phase.code_sequence(codes)
    assert np.allclose(windows[:, 1] - windows[:, 0], 2 * phase.PERIOD)
    assert np.allclose(windows[:-1, 1], applied[1:] - phase.CODE_EDGE / 2)
    assert np.all(windows[1:, 0] - applied[1:] >= 239e-12)
    assert windows[0, 0] >= phase.START


def test_code_sources_carry_each_bit():
    print("codes 5 then 96: phase0 and phase2 start high, phase5 and phase6 end high, phase1 stays low")
    text = phase.code_sources([5, 96], 0.7)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vphase")}
    assert lines["Vphase0"].split("PWL(")[1].startswith("0 0.7")
    assert lines["Vphase2"].split("PWL(")[1].startswith("0 0.7")
    assert lines["Vphase1"].split("PWL(")[1].startswith("0 0)")
    assert lines["Vphase5"].rstrip(")").endswith("0.7") and lines["Vphase6"].rstrip(")").endswith("0.7")
    assert lines["Vphase0"].rstrip(")").endswith(" 0")


@pytest.mark.parametrize("codes", [[], [128], [-1], [2.5], [True], ["3"]])
def test_codes_outside_the_range_fail(codes):
    print(f"codes {codes} must fail")
    with pytest.raises(phase.PhaseError):
        phase.code_sequence(codes)


def test_delays_refuses_bad_codes_before_running(tmp_path):
    print("the model's call with code 200 fails before any deck is written")
    with pytest.raises(phase.PhaseError):
        phase.delays({"header": "h", "netlist": "n", "corner": "tt"}, tmp_path / "run", [0, 200])
    assert not (tmp_path / "run").exists()


# Supply

def test_energy_of_two_milliamps_at_32_gbps():
    print("2 mA at 0.7 V over 32 Gb/s is 0.04375 pJ/bit")
    assert phase.energy_pj_per_bit(2e-3, 0.7) == pytest.approx(0.04375)


@pytest.mark.parametrize("current", [0.0, -2e-3, float("nan")])
def test_energy_without_a_drawn_current_fails(current):
    print(f"a supply current of {current} A must fail")
    with pytest.raises(phase.PhaseError):
        phase.energy_pj_per_bit(current, 0.7)


def test_run_output_without_its_supply_column_fails():
    print("a run's waveform file that lacks the supply column must fail")
    with pytest.raises(measure.MeasurementError, match="supply"):
        measure.load_columns(CASES / "phase_no_supply.txt", phase.OUTPUTS)
