"""Feedthrough bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import driver, feedthrough, measure, spice

CASES = Path(__file__).parent / "cases"
PERIOD = feedthrough.PERIOD

# timing of the case files: level 0 to 1 ns, then one level a nanosecond
CASE_TIMING = {"hold": 1e-9, "offset": 0.5e-9, "launch": 0.0}

# ripple written into the case files, peak-to-peak at each level
RIPPLE = {"a": [0.002, 0.001, 0.001, 0.006], "b": [0.005, 0.001, 0.001, 0.002]}


def ripple(amplitude=0.001, step=1e-12, stop=2e-9, offset=0.0):
    time = np.arange(0, stop + step / 2, step)
    return time, offset + amplitude * np.sin(2 * np.pi * time / PERIOD)


def case(name):
    columns = measure.load_columns(CASES / name, feedthrough.PROBES)
    return columns[0], dict(zip(feedthrough.PROBES, columns[1:]))


def test_whole_periods_of_a_sine_is_twice_its_amplitude():
    print("1 mV sine at 4 GHz over two periods")
    time, values = ripple(0.001)
    assert feedthrough.whole_periods(time, values, 0.5e-9, 2) == pytest.approx(0.002, rel=1e-3)


def test_whole_periods_ignores_a_step_outside_its_window():
    time, values = ripple(0.001)
    values = values + np.where(time < 0.4e-9, 0.1, 0.0)
    print("100 mV step before the window, none inside")
    assert feedthrough.whole_periods(time, values, 0.5e-9, 2) == pytest.approx(0.002, rel=1e-3)
    print("the same step inside the window")
    assert feedthrough.whole_periods(time, values, 0.25e-9, 2) > 0.1


def test_whole_periods_sees_a_spike_between_the_sine_peaks():
    time, values = ripple(0.001)
    values[np.argmin(np.abs(time - 0.8e-9))] += 0.004
    print("4 mV spike in the second period")
    assert feedthrough.whole_periods(time, values, 0.5e-9, 2) > 0.004


@pytest.mark.parametrize("periods", [0, 1.5, -2, True])
def test_whole_periods_needs_a_whole_number_of_periods(periods):
    time, values = ripple()
    with pytest.raises(measure.MeasurementError):
        feedthrough.whole_periods(time, values, 0.5e-9, periods)


def test_whole_periods_fails_outside_the_run():
    time, values = ripple(stop=1e-9)
    print("window from 0.6 ns to 1.1 ns, run to 1 ns")
    with pytest.raises(measure.MeasurementError, match="outside"):
        feedthrough.whole_periods(time, values, 0.6e-9, 2)


def test_whole_periods_fails_on_too_few_points():
    time, values = ripple(step=50e-12)
    print("a point every 50 ps, five a period")
    with pytest.raises(measure.MeasurementError, match="points"):
        feedthrough.whole_periods(time, values, 0.5e-9, 2)


def test_whole_periods_fails_on_nan():
    time, values = ripple()
    values[700] = np.nan
    with pytest.raises(measure.MeasurementError):
        feedthrough.whole_periods(time, values, 0.5e-9, 2)


def test_level_feedthrough_of_the_good_case():
    time, columns = case("feedthrough_good.txt")
    print("ripple of each pair at each level, glitches early in each hold")
    figures = feedthrough.level_feedthrough(time, columns, **CASE_TIMING)
    for pair in feedthrough.PAIRS:
        for level in range(4):
            assert figures[(level, pair)] == pytest.approx(RIPPLE[pair][level], rel=1e-3), (level, pair)


def test_worst_of_the_good_case_is_pair_a_at_level_3():
    time, columns = case("feedthrough_good.txt")
    figures = feedthrough.level_feedthrough(time, columns, **CASE_TIMING)
    print("6 mVpp on pair a at level 3, 5 mVpp on pair b at level 0")
    assert feedthrough.worst(figures) == ((3, "a"), pytest.approx(0.006, rel=1e-3))


def test_worst_follows_the_pairs_when_they_are_swapped():
    time, columns = case("feedthrough_good.txt")
    swapped = {name.replace("a_", "x_").replace("b_", "a_").replace("x_", "b_"): values
               for name, values in columns.items()}
    figures = feedthrough.level_feedthrough(time, swapped, **CASE_TIMING)
    print("pairs swapped, the worst moves to pair b")
    assert feedthrough.worst(figures) == ((3, "b"), pytest.approx(0.006, rel=1e-3))


def test_worst_takes_the_largest_in_either_order():
    figures = {(1, 0, "a"): 0.003, (2, 3, "b"): 0.007, (3, 1, "a"): 0.005}
    print("7 mVpp at seed 2 among 3 and 5")
    assert feedthrough.worst(figures) == ((2, 3, "b"), 0.007)
    assert feedthrough.worst(dict(reversed(list(figures.items())))) == ((2, 3, "b"), 0.007)


@pytest.mark.parametrize("figures", [{}, {(1, 0, "a"): np.nan}, {(1, 0, "a"): "garbled"}])
def test_worst_fails_on_nothing_or_garbage(figures):
    with pytest.raises(measure.MeasurementError):
        feedthrough.worst(figures)


def test_levels_of_the_good_case_are_in_order():
    time, columns = case("feedthrough_good.txt")
    means = feedthrough.level_means(time, columns, **CASE_TIMING)
    print("means at level 0 and 3 of pair a")
    assert means[(0, "a")] == pytest.approx(-0.171, abs=1e-4)
    assert means[(3, "a")] == pytest.approx(0.171, abs=1e-4)
    feedthrough.check_levels(means)


@pytest.mark.parametrize("bad", [
    {0: -0.17, 1: 0.057, 2: -0.057, 3: 0.17},
    {0: 0.01, 1: 0.05, 2: 0.1, 3: 0.17},
    {0: -0.17, 1: -0.06, 2: 0.057},
])
def test_levels_out_of_order_or_missing_fail(bad):
    means = {(level, pair): value for level, value in bad.items() for pair in feedthrough.PAIRS}
    with pytest.raises(measure.MeasurementError):
        feedthrough.check_levels(means)


@pytest.mark.parametrize("name", ["feedthrough_garbled.txt", "feedthrough_headerless.txt", "no_such_file.txt"])
def test_garbled_or_missing_files_fail(name):
    with pytest.raises((measure.MeasurementError, spice.SimulationError)):
        time, columns = case(name)
        feedthrough.level_feedthrough(time, columns, **CASE_TIMING)


def test_a_run_that_stops_early_fails():
    time, columns = case("feedthrough_short.txt")
    print("the run stops at 3.6 ns, inside the last window")
    with pytest.raises(measure.MeasurementError, match="outside"):
        feedthrough.level_feedthrough(time, columns, **CASE_TIMING)


def test_a_missing_pad_column_fails():
    time, columns = case("feedthrough_good.txt")
    del columns["v(b_padn)"]
    with pytest.raises(measure.MeasurementError, match="no column"):
        feedthrough.level_feedthrough(time, columns, **CASE_TIMING)


def test_windows_follow_each_launch():
    changes, measured, stop = feedthrough.windows((0, 1, 2, 3), hold=1e-9, offset=0.75e-9, launch=0.15e-9)
    print("launches at 1.15, 2.15 and 3.15 ns, measured from 0.75 ns after each")
    assert changes == pytest.approx([0, 1.15e-9, 2.15e-9, 3.15e-9])
    assert measured == pytest.approx([0.9e-9, 1.9e-9, 2.9e-9, 3.9e-9])
    assert stop == pytest.approx(4.4e-9)


def test_windows_that_do_not_fit_fail():
    print("a hold of 0.4 ns cannot take two periods")
    with pytest.raises(ValueError):
        feedthrough.windows((0, 1), hold=0.4e-9)
    with pytest.raises(ValueError):
        feedthrough.windows((0, 1), offset=-1e-12)


def test_every_leaf_of_the_group_gets_a_path():
    text = "\n".join((spice.ROOT / "circuits" / f"{name}.sp").read_text() for name in feedthrough.LEVELS)
    paths = feedthrough.instance_paths(text, "tx_group", "xgroup")
    print(sorted(paths.items()))
    assert paths["xgroup.xa.xdriver"] == "tx_driver"
    assert paths["xgroup.xb.xmux"] == "tx_mux4"
    assert paths["xgroup.xcmb"] == "tx_cm_switch"
    assert sorted(paths.values()).count("tx_driver") == 2
    assert set(paths.values()) == set(feedthrough.CELLS)


def test_offsets_reach_devices_through_the_hierarchy():
    devices = {"xgroup.xa.xdriver": [("nsw1_n", 640), ("nsw1_p", 640)]}
    lines = driver.mismatch_lines(devices, 3)
    print(lines)
    assert lines[0].startswith("alter @n.xgroup.xa.xdriver.nsw1_n[delvtrand] = ")
    assert float(lines[0].split("=")[1]) != float(lines[1].split("=")[1])
