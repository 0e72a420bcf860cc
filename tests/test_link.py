"""Pair model tests"""

import numpy as np
import pytest

from hacklet import link
from hacklet.link import PairModel, PairTiming


def flat(steps, cursors=(1.0,), main=0):
    return PairModel(np.tile(np.array(steps, dtype=float)[:, None], (1, 64)), np.array(cursors), main)


def test_levels_centred_on_zero():
    print("checking held levels of steps 10, 20, 40 mV")
    pair = flat([10.0, 20.0, 40.0])
    levels = pair.levels_mv([0, 0, 0])
    print(f"  got {levels}")
    assert levels == pytest.approx([-35.0, -25.0, -5.0, 35.0])


def test_levels_follow_each_segment_code():
    print("checking that each segment reads its own code")
    steps = np.zeros((3, 64))
    steps[0, 5], steps[1, 7], steps[2, 9] = 30.0, 10.0, 20.0
    pair = PairModel(steps, np.array([1.0]), 0)
    levels = pair.levels_mv(np.array([5, 7, 9]))
    print(f"  got {levels}")
    assert levels == pytest.approx([-30.0, 0.0, 10.0, 30.0])


def test_single_cursor_gives_held_levels():
    print("checking cursors [1] against the held levels")
    pair = flat([10.0, 20.0, 40.0])
    symbols = np.array([0, 3, 1, 2, 2, 0])
    sampled = pair.sampled_mv(symbols, [0, 0, 0])
    assert sampled == pytest.approx(pair.levels_mv([0, 0, 0])[symbols])


def test_two_tap_isi_by_hand():
    print("checking one pre-cursor and one post-cursor by hand")
    pair = flat([20.0, 20.0, 20.0], cursors=(0.1, 0.7, 0.2), main=1)

    # levels -30, -10, 10, 30, and the ends are padded with the end symbols
    sampled = pair.sampled_mv(np.array([0, 3, 1]), [0, 0, 0])
    expected = [
        0.1 * 30 + 0.7 * -30 + 0.2 * -30,
        0.1 * -10 + 0.7 * 30 + 0.2 * -30,
        0.1 * -10 + 0.7 * -10 + 0.2 * 30,
    ]
    print(f"  got {sampled}, expected {expected}")
    assert sampled == pytest.approx(expected)


def test_nominal_pair():
    print("checking the nominal pair's step at codes 0, 32 and 63")
    pair = PairModel.nominal()
    assert pair.steps_mv[:, 32] == pytest.approx([75.0] * 3)
    assert pair.steps_mv[0, 0] == pytest.approx(75.0 * 0.84)
    assert pair.steps_mv[0, 63] == pytest.approx(75.0 * 1.155)
    assert pair.cursors.sum() == pytest.approx(1.0)
    assert pair.cursors[pair.main] == pair.cursors.max()


@pytest.mark.parametrize("codes", [[0, 0], [0, 0, 64], [0, -1, 0], [0.5, 0, 0]])
def test_bad_codes_fail(codes):
    with pytest.raises(ValueError):
        PairModel.nominal().levels_mv(np.array(codes))


@pytest.mark.parametrize("symbols", [[], [0, 4], [-1], [[0, 1]]])
def test_bad_symbols_fail(symbols):
    with pytest.raises(ValueError):
        PairModel.nominal().sampled_mv(np.array(symbols, dtype=int), [32, 32, 32])


def test_bad_model_fails():
    with pytest.raises(ValueError):
        PairModel(np.zeros((3, 63)), np.array([1.0]), 0)
    with pytest.raises(ValueError):
        PairModel(np.zeros((3, 64)), np.array([0.5, 0.4]), 0)
    with pytest.raises(ValueError):
        PairModel(np.zeros((3, 64)), np.array([1.0]), 1)
    steps = np.zeros((3, 64))
    steps[1, 3] = np.nan
    with pytest.raises(ValueError):
        PairModel(steps, np.array([1.0]), 0)


def timing(clock_ps=0.0, falling_ps=0.0, taps=2):
    offsets = np.arange(-125.0, 126.0, 1.0)
    late = np.clip(offsets / 125.0, 0.0, 1.0)
    cursors = np.zeros((offsets.size, taps))
    cursors[:, 0] = 1 - late
    cursors[:, 1] = late
    phase = np.arange(128) * 250.0 / 128
    return PairTiming(offsets, cursors, phase, clock_ps, falling_ps)


def test_instant_follows_the_phase_code_and_wraps():
    table = timing(clock_ps=-100.0)
    assert table.instant_ps(0) == pytest.approx(-100.0)
    assert table.instant_ps(64) == pytest.approx(25.0)
    assert table.instant_ps(127) == pytest.approx(-100.0 + 248.046875 - 250.0)


def test_falling_edge_takes_its_own_shift():
    table = timing(clock_ps=10.0, falling_ps=7.5)
    assert table.instant_ps(0, "f") - table.instant_ps(0, "r") == pytest.approx(7.5)
    with pytest.raises(ValueError):
        table.instant_ps(0, "x")


def test_cursors_interpolate_between_rows():
    table = timing()
    assert table.cursors_at(62.5) == pytest.approx([0.5, 0.5])
    assert table.cursors_at(-30.0) == pytest.approx([1.0, 0.0])
    assert table.cursors_at(np.array([0.0, 125.0])) == pytest.approx(np.array([[1.0, 0.0], [0.0, 1.0]]))


@pytest.mark.parametrize("code", [-1, 128, 1.5])
def test_bad_phase_codes_fail(code):
    with pytest.raises(ValueError):
        timing().instant_ps(np.array(code))


def test_bad_tables_fail():
    good = timing()
    with pytest.raises(ValueError):
        PairTiming(np.arange(-100.0, 101.0), good.cursors[:201], good.phase_ps)
    with pytest.raises(ValueError):
        PairTiming(good.offsets_ps, good.cursors[:-1], good.phase_ps)
    with pytest.raises(ValueError):
        PairTiming(good.offsets_ps, good.cursors, good.phase_ps[:64])
    bad = good.cursors.copy()
    bad[3, 0] = np.nan
    with pytest.raises(ValueError):
        PairTiming(good.offsets_ps, bad, good.phase_ps)
    with pytest.raises(ValueError):
        good.cursors_at(200.0)
    with pytest.raises(ValueError):
        PairModel(np.zeros((3, 64)), np.array([1.0]), 0, timing=good)


def test_edge_pulse_holds_each_cursor_for_a_ui():
    print("checking a pulse with 1 ps edges at the cursor instants and half-way between them")
    cursors = (-0.04, 0.86, 0.16, 0.02)
    times = np.array([-125.0, 0.0, 125.0, 250.0, 62.5, 312.5])
    pulse = link.edge_pulse(times, cursors, 1, 1.0)
    print(f"  got {pulse}")
    assert pulse == pytest.approx([-0.04, 0.86, 0.16, 0.02, 0.51, 0.01], abs=1e-9)


def test_nominal_timing():
    print("checking the nominal pair's cursors at offset 0, its rows and its clock offset")
    pair = PairModel.nominal()
    assert pair.main == 2
    assert pair.cursors == pytest.approx([0.0, -0.04, 0.86, 0.16, 0.02, 0.0], abs=1e-4)
    assert pair.timing.cursors.sum(axis=1) == pytest.approx(np.ones(251))
    assert pair.timing.clock_ps == pytest.approx(80.0)
    assert PairModel.nominal(clock_late_ps=75.0).timing.clock_ps == pytest.approx(155.0)

    # the main cursor falls away from offset 0 on both sides, and a late sample takes the next symbol
    main = pair.timing.cursors_at(np.array([-60.0, 0.0, 60.0]))[:, 2]
    assert main[1] > main[0] and main[1] > main[2]
    assert pair.timing.cursors_at(100.0)[1] > pair.timing.cursors_at(0.0)[1]


def test_slower_edges_narrow_the_pulse():
    wide = PairModel.nominal().timing.cursors_at(50.0)[2]
    narrow = PairModel.nominal(edge_ps=35.0).timing.cursors_at(50.0)[2]
    print(f"  main cursor 50 ps late: {wide:.3f} with 15 ps edges, {narrow:.3f} with 35 ps")
    assert narrow < wide - 0.05


@pytest.mark.parametrize("edge", [0.0, -1.0, np.nan])
def test_bad_edges_fail(edge):
    with pytest.raises(ValueError):
        PairModel.nominal(edge_ps=edge)
