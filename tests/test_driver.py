"""Driver bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import driver, spice

CASES = Path(__file__).parent / "cases"
NOMINAL = 0.115


def linear_sweep(lsb=0.005, seeds=2):
    """Steps of an ideal array, 0.84 + lsb * code of nominal, for every seed and segment."""
    code = np.arange(driver.CODES)
    steps = NOMINAL * (0.84 + lsb * code) / (0.84 + lsb * driver.MIDSCALE)
    return np.tile(steps, (seeds, driver.SEGMENTS, 1))


def test_trim_step_of_an_ideal_array_is_one_lsb():
    print("ideal array, LSB 0.5 % of the step at code 32")
    value = driver.trim_step_pct(linear_sweep(), NOMINAL)
    assert value == pytest.approx(0.5, rel=1e-6)


def test_trim_step_sees_a_double_carry_in_either_seed():
    sweep = linear_sweep()
    sweep[1, 2, 16:] += 0.005 * NOMINAL
    print("carry of two LSB at code 16 on seed 1, segment 3")
    assert driver.trim_step_pct(sweep, NOMINAL) == pytest.approx(1.0, rel=1e-3)
    assert driver.trim_step_pct(sweep[::-1], NOMINAL) == pytest.approx(1.0, rel=1e-3)


def test_trim_step_of_a_falling_array_is_negative():
    print("codes in reverse order")
    assert driver.trim_step_pct(linear_sweep()[..., ::-1], NOMINAL) < 0


def test_trim_range_of_an_ideal_array():
    print("ideal array: 16 % down and 15.5 % up")
    assert driver.trim_range_pct(linear_sweep(), NOMINAL) == pytest.approx(15.5, rel=1e-6)


def test_trim_range_takes_the_worse_seed_and_side():
    short = linear_sweep(seeds=1)
    short[0, 1, 0] = short[0, 1, driver.MIDSCALE] - 0.07 * NOMINAL
    sweep = np.concatenate((linear_sweep(seeds=1), short))
    print("seed 1 reaches 7 % down on segment 2")
    assert driver.trim_range_pct(sweep, NOMINAL) == pytest.approx(7.0, rel=1e-6)
    assert driver.trim_range_pct(sweep[::-1], NOMINAL) == pytest.approx(7.0, rel=1e-6)


def test_trim_range_scales_with_the_nominal_spacing():
    print("nominal spacing doubled halves the range")
    assert driver.trim_range_pct(linear_sweep(), 2 * NOMINAL) == pytest.approx(7.75, rel=1e-6)


@pytest.mark.parametrize("bad", [np.zeros((2, 3, 63)), np.zeros((3, 64)), np.full((1, 3, 64), np.nan)])
def test_trim_figures_refuse_a_wrong_sweep(bad):
    with pytest.raises(ValueError):
        driver.trim_step_pct(bad, NOMINAL)
    with pytest.raises(ValueError):
        driver.trim_range_pct(bad, NOMINAL)


def test_level_ratio_known_answers():
    print("equal steps, then steps of 1, 1 and 2")
    assert driver.level_ratio([[-3.0, -1.0, 1.0, 3.0]]) == pytest.approx(1.0)
    assert driver.level_ratio([[0.0, 1.0, 2.0, 4.0]]) == pytest.approx(0.5)


def test_level_ratio_takes_the_worse_seed_in_either_order():
    levels = [[0.0, 1.0, 2.0, 3.0], [0.0, 0.9, 2.0, 3.0]]
    print("seed 2 has steps 0.9, 1.1 and 1.0")
    assert driver.level_ratio(levels) == pytest.approx(0.9 / 1.1)
    assert driver.level_ratio(levels[::-1]) == pytest.approx(0.9 / 1.1)


@pytest.mark.parametrize("bad", [[[3.0, 1.0, -1.0, -3.0]], [[0.0, 1.0, np.nan, 3.0]], [[0.0, 1.0, 2.0]], []])
def test_level_ratio_refuses_bad_levels(bad):
    with pytest.raises(ValueError):
        driver.level_ratio(bad)


def test_points_are_read_in_sweep_order():
    levels = driver.parse_points(CASES / "driver_points_good.txt", 1)
    print("levels", levels)
    assert levels.shape == (1, 4)
    assert np.allclose(driver.steps_of(levels[0]), 0.115)


def test_ramped_points_keep_the_whole_levels():
    levels = driver.parse_points(CASES / "driver_points_ramped.txt", 1)
    print("levels from a quarter-step sweep", levels)
    assert np.allclose(levels, [[-0.1725, -0.0575, 0.0575, 0.1725]])


@pytest.mark.parametrize("name", ["driver_points_garbled.txt", "driver_points_short.txt",
                                  "driver_points_duplicate.txt", "driver_points_missing.txt"])
def test_bad_point_files_fail(name):
    with pytest.raises(spice.SimulationError):
        driver.parse_points(CASES / name, 1)


def test_points_must_match_the_code_count():
    with pytest.raises(spice.SimulationError):
        driver.parse_points(CASES / "driver_points_good.txt", 2)


def test_gray_order_is_put_back_in_code_order():
    rows = np.array([[driver.gray(index)] * 4 for index in range(driver.CODES)])
    print("first Gray codes", [driver.gray(index) for index in range(6)])
    assert [driver.gray(index) for index in range(6)] == [0, 1, 3, 2, 6, 7]
    assert np.array_equal(driver.by_code(rows)[:, 0], np.arange(driver.CODES))


def test_devices_are_read_with_their_fins():
    text = (CASES / "driver_cells.sp").read_text()
    assert driver.subcircuit_devices(text, "tx_bias") == [("nref_top", 8), ("nref_bot", 2)]
    assert driver.subcircuit_devices(text, "tx_driver") == [("nsw", 448)]
    with pytest.raises(spice.SimulationError):
        driver.subcircuit_devices(text, "tx_broken")
    with pytest.raises(spice.SimulationError):
        driver.subcircuit_devices(text, "tx_missing")


def test_mismatch_sigma_follows_the_fin_count():
    devices = [(f"n{index}", 4) for index in range(20000)] + [(f"m{index}", 1) for index in range(20000)]
    offsets = driver.mismatch(devices, seed=3)
    print(f"sigma at 4 fins {offsets[:20000].std() * 1e3:.2f} mV, at 1 fin {offsets[20000:].std() * 1e3:.2f} mV")
    assert offsets[:20000].std() == pytest.approx(0.015, rel=0.03)
    assert offsets[20000:].std() == pytest.approx(0.030, rel=0.03)
    assert abs(offsets.mean()) < 0.001


def test_mismatch_is_fixed_by_the_seed():
    devices = [("na", 4), ("nb", 16)]
    assert np.array_equal(driver.mismatch(devices, 5), driver.mismatch(devices, 5))
    assert not np.array_equal(driver.mismatch(devices, 5), driver.mismatch(devices, 6))


def test_mismatch_lines_name_each_device():
    lines = driver.mismatch_lines({"xdriver": [("nsw1_n", 448)], "xbias": [("nref_top", 8)]}, seed=1)
    assert lines[0].startswith("alter @n.xdriver.nsw1_n[delvtrand] = ")
    assert lines[1].startswith("alter @n.xbias.nref_top[delvtrand] = ")
    cleared = driver.mismatch_lines({"xdriver": [("nsw1_n", 448)]}, seed=None)
    assert float(cleared[0].split("=")[1]) == 0.0
