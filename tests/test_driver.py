"""Driver bench measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from hacklet import driver, group, spice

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
    with pytest.raises(ValueError):
        driver.segment_figures(bad, NOMINAL)


def test_segment_figures_of_an_ideal_array():
    print("ideal array on every segment: steps of 0.5 %, ends at -16 % and +15.5 %")
    figures = driver.segment_figures(linear_sweep(), NOMINAL)
    for segment in (1, 2, 3):
        assert figures[f"trim_step_pct_seg{segment}"] == pytest.approx(0.5, rel=1e-6)
        assert figures[f"trim_low_pct_seg{segment}"] == pytest.approx(-16.0, rel=1e-6)
        assert figures[f"trim_high_pct_seg{segment}"] == pytest.approx(15.5, rel=1e-6)
        assert figures[f"trim_range_pct_seg{segment}"] == pytest.approx(15.5, rel=1e-6)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_segment_figures_keep_each_segment_apart(order):
    sweep = linear_sweep()
    sweep[1, 0, 16:] += 0.005 * NOMINAL
    sweep[0, 2, 0] = sweep[0, 2, driver.MIDSCALE] - 0.07 * NOMINAL
    sweep[1, 2, driver.CODES - 1] = sweep[1, 2, driver.MIDSCALE] + 0.12 * NOMINAL
    print("a double carry on segment 1 of seed 1; segment 3 reaches -7 % on seed 0 and +12 % on seed 1")
    figures = driver.segment_figures(sweep[order], NOMINAL)
    assert figures["trim_step_pct_seg1"] == pytest.approx(1.0, rel=1e-3)
    assert figures["trim_step_pct_seg2"] == pytest.approx(0.5, rel=1e-6)
    assert figures["trim_low_pct_seg3"] == pytest.approx(-7.0, rel=1e-6)
    assert figures["trim_high_pct_seg3"] == pytest.approx(12.0, rel=1e-6)
    assert figures["trim_range_pct_seg3"] == pytest.approx(7.0, rel=1e-6)
    assert figures["trim_range_pct_seg1"] == pytest.approx(15.5, rel=1e-3)

    # the group figures are the worst of the segments'
    assert driver.trim_step_pct(sweep, NOMINAL) == pytest.approx(figures["trim_step_pct_seg1"], rel=1e-9)
    assert driver.trim_range_pct(sweep, NOMINAL) == pytest.approx(figures["trim_range_pct_seg3"], rel=1e-9)


def test_segment_figures_scale_with_the_nominal_spacing():
    print("nominal spacing doubled halves every figure")
    figures = driver.segment_figures(linear_sweep(), 2 * NOMINAL)
    assert figures["trim_step_pct_seg2"] == pytest.approx(0.25, rel=1e-6)
    assert figures["trim_low_pct_seg2"] == pytest.approx(-8.0, rel=1e-6)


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


def path_points(ramp, codes=1.0, extra=0.0):
    """Level and index along the sweep path, from the deck's own B-source expressions."""
    sources = {line.split()[0]: line.split("V = ", 1)[1] for line in driver.path_sources(ramp) if "V = " in line}
    level_steps = ramp[0]
    count = round(driver.path_end(ramp) * level_steps) + 1
    points = []
    for number in range(count):
        names = {"P": number / level_steps, "codes": codes, "extra": extra, "floor": math.floor}
        level = eval(sources["Blevel"].replace("v(path)", "P").replace("v(level_extra)", "extra"), names)
        index = eval(sources["Bindex"].replace("v(path)", "P").replace("v(codes)", "codes"), names)
        points.append((level, index))
    return np.array(points)


@pytest.mark.parametrize("ramp", driver.RAMPS)
def test_path_holds_every_level_at_every_code_once(ramp):
    points = path_points(ramp)
    whole = np.all(np.abs(points - np.round(points)) < 1e-6, axis=1)
    pairs = {(round(level), round(index)) for level, index in points[whole]}
    print(f"{ramp}: {len(points)} points, {whole.sum()} whole")
    assert whole.sum() == 4 * driver.CODES
    assert pairs == {(level, code) for level in range(4) for code in range(driver.CODES)}


@pytest.mark.parametrize("ramp", driver.RAMPS)
def test_path_moves_one_input_a_step(ramp):
    moves = np.abs(np.diff(path_points(ramp), axis=0))
    level_steps, code_steps = ramp
    print(f"{ramp}: largest level move {moves[:, 0].max()}, largest code move {moves[:, 1].max()}")
    assert np.all((moves[:, 0] < 1e-9) | (moves[:, 1] < 1e-9))
    assert moves[:, 0].max() == pytest.approx(1 / level_steps)
    assert moves[:, 1].max() == pytest.approx(1 / code_steps)


def test_held_codes_leave_the_index_at_zero():
    points = path_points(driver.RAMPS[0], codes=0.0, extra=2.0)
    print("fixed codes, vlevel = 2: first point", points[0])
    assert tuple(points[0]) == (2.0, 0.0)
    assert np.all(points[:, 1] == 0.0)


def test_sweep_lines_use_the_ramp():
    lines = driver.sweep_lines("seed1", ramp=(4, 8))
    assert "dc vpath 0 318 0.25" in lines
    held = driver.sweep_lines("trained1", [30, 31, 32], ramp=(8, 16))
    assert "dc vlevel 0 3 0.125" in held
    assert "alter vshift2 dc = 31" in held


def fake_setup(tmp_path):
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "devices": {},
            "nodesets": [".nodeset v(nbias)=0.513338"]}


def fake_runs(monkeypatch, tmp_path, logs):
    """spice.run that fails with each given log in turn, then passes."""
    decks = []

    def run(path, folder, timeout=3600, echo=False):
        decks.append(Path(path).read_text())
        if len(decks) <= len(logs):
            (Path(folder) / (Path(path).stem + ".log")).write_text(logs[len(decks) - 1])
            raise spice.SimulationError(f"{path}: failed")
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    return decks


LOST = "doAnalyses: DC:  Timestep too small;  vpath = 202.25: trouble with node \"iref\"\ndc simulation(s) aborted\n"


def test_a_lost_sweep_runs_again_with_finer_ramps(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, [LOST])
    driver.run_sweep("sweep_5", fake_setup(tmp_path), 0.7, lambda ramp: driver.sweep_lines("seed5", ramp=ramp),
                     tmp_path)
    print("decks run:", len(decks))
    assert len(decks) == 2
    assert "dc vpath 0 318 0.25" in decks[0] and ".nodeset" not in decks[0]
    assert "dc vpath 0 318 0.125" in decks[1] and ".nodeset v(nbias)=0.513338" in decks[1]
    assert (tmp_path / "sweep_5_ramp1.log").read_text() == LOST


def test_a_sweep_run_again_is_counted(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, [LOST])
    setup = fake_setup(tmp_path)
    driver.run_sweep("nominal", setup, 0.7, lambda ramp: driver.sweep_lines("nominal", ramp=ramp), tmp_path)
    driver.run_sweep("sweep_5", setup, 0.7, lambda ramp: driver.sweep_lines("seed5", ramp=ramp), tmp_path)
    driver.print_fallbacks(setup)
    printed = capsys.readouterr().out
    assert "decks run again: nominal\n" in printed
    assert "deck_fallbacks = 1\n" in printed


def test_sweeps_on_their_first_try_count_none(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, [])
    setup = fake_setup(tmp_path)
    driver.run_sweep("sweep_5", setup, 0.7, lambda ramp: driver.sweep_lines("seed5", ramp=ramp), tmp_path)
    driver.print_fallbacks(setup)
    assert capsys.readouterr().out.endswith("deck_fallbacks = 0\n")


def test_a_sweep_lost_at_every_ramp_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, [LOST] * len(driver.RAMPS))
    with pytest.raises(spice.SimulationError):
        driver.run_sweep("sweep_5", fake_setup(tmp_path), 0.7, lambda ramp: driver.sweep_lines("seed5", ramp=ramp),
                         tmp_path)


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt: tx_driver\n"])
    with pytest.raises(spice.SimulationError):
        driver.run_sweep("sweep_5", fake_setup(tmp_path), 0.7, lambda ramp: driver.sweep_lines("seed5", ramp=ramp),
                         tmp_path)
    assert len(decks) == 1


def bias_from(monkeypatch, tmp_path, case):
    """bias_nodesets with spice.run replaced by a copy of a hand-written table."""
    def run(path, folder, timeout=3600, echo=False):
        (Path(folder) / "bias.txt").write_text((CASES / case).read_text())
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    return group.bias_nodesets(fake_setup(tmp_path), tmp_path, transmitter="", receiver=None, places=6)


def test_bias_nodesets_take_the_bias_nodes_only(monkeypatch, tmp_path):
    lines = bias_from(monkeypatch, tmp_path, "driver_bias_good.txt")
    print("\n".join(lines))
    assert lines == [".nodeset v(iref)=0.482400", ".nodeset v(nbias)=0.513338",
                     ".nodeset v(xbias.amp_out)=0.491460", ".nodeset v(xbias.rep_drain)=0.614087"]


@pytest.mark.parametrize("case", ["driver_bias_no_nbias.txt", "driver_bias_nan.txt", "driver_points_garbled.txt"])
def test_bias_nodesets_refuse_a_bad_table(monkeypatch, tmp_path, case):
    with pytest.raises(spice.SimulationError):
        bias_from(monkeypatch, tmp_path, case)


def test_nodesets_go_into_the_deck(tmp_path):
    text = driver.deck_text(fake_setup(tmp_path), 0.7, driver.sweep_lines("seed1"), nodesets=[".nodeset v(nbias)=0.5"])
    assert ".nodeset v(nbias)=0.5\n" in text
    assert text.index(".nodeset") < text.index(".control")
    assert ".nodeset" not in driver.deck_text(fake_setup(tmp_path), 0.7, driver.sweep_lines("seed1"))
