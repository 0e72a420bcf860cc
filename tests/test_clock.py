"""Clock bench measurements"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import clock, measure, spice

CASES = Path(__file__).parent / "cases"


def square(duties, first=100e-12, period=250e-12, edge=10e-12):
    """A clock with one duty a cycle in percent, rising edges centred on first + n * period."""
    times, values = [0.0], [0.0]
    for index, duty in enumerate(duties):
        rise = first + index * period
        fall = rise + duty / 100 * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, 0.7, 0.7, 0.0]
    rise = first + len(duties) * period
    times += [rise - edge / 2, rise + edge / 2]
    values += [0.0, 0.7]
    return np.array(times), np.array(values)


# Duty over the settled cycles

def test_settled_duties_leave_out_the_settling_cycles():
    print("12 cycles at 40 % while the loop settles, then 51, 49, 52.5, 50 and 48 %")
    t, v = square([40.0] * 12 + [51.0, 49.0, 52.5, 50.0, 48.0])
    duties = clock.settled_duties(t, v, 0.35, 3e-9)
    print(f"  got {duties}")
    assert np.allclose(duties, [51.0, 49.0, 52.5, 50.0, 48.0], atol=1e-6)


def test_settled_duties_read_high_time_not_low_time():
    print("a 30 % clock after settling must read 30 %, not 70 % or 60 %")
    t, v = square([50.0] * 12 + [30.0] * 5)
    assert np.allclose(clock.settled_duties(t, v, 0.35, 3e-9), 30.0, atol=1e-6)
    assert np.allclose(clock.settled_duties(t, 0.7 - v, 0.35, 3e-9)[1:], 70.0, atol=1e-6)


def test_settled_duties_need_four_whole_cycles():
    print("three whole cycles after 3 ns are refused")
    t, v = square([50.0] * 16)
    assert clock.settled_duties(t, v, 0.35, 3e-9).size == 4
    t, v = square([50.0] * 15)
    with pytest.raises(measure.MeasurementError, match="at least 4"):
        clock.settled_duties(t, v, 0.35, 3e-9)


@pytest.mark.parametrize("settle", [5e-9, -1e-9, float("nan")])
def test_settled_duties_refuse_a_settle_time_outside_the_run(settle):
    print(f"settle time {settle} s")
    t, v = square([50.0] * 17)
    with pytest.raises(measure.MeasurementError):
        clock.settled_duties(t, v, 0.35, settle)


def test_settled_duties_refuse_a_clock_held_after_settling():
    print("a clock that stops before 3 ns is refused")
    t, v = square([50.0] * 10)
    t = np.append(t, 4.4e-9)
    v = np.append(v, 0.7)
    with pytest.raises(measure.MeasurementError):
        clock.settled_duties(t, v, 0.35, 3e-9)


# Waveform files

def test_read_duties_known_file():
    print("ck and ckb from a case file, settling cycles at 44 and 56 %")
    duties = clock.read_duties(CASES / "clock_good.txt", 0.7)
    print(f"  got {duties}")
    assert np.allclose(duties["ck"], [51.0, 50.5, 49.5, 52.0, 50.0], atol=1e-4)
    assert np.allclose(duties["ckb"], [48.5, 47.8, 49.0, 48.9], atol=1e-4)


@pytest.mark.parametrize("name", ["clock_no_ckb.txt", "clock_garbled.txt", "clock_stopped.txt", "clock_none.txt"])
def test_read_duties_refuses_a_bad_file(name):
    print(f"{name} must fail")
    with pytest.raises(measure.MeasurementError):
        clock.read_duties(CASES / name, 0.7)


# Worst over seeds and clocks

def test_extremes_name_seed_and_clock_in_either_order():
    print("lowest 47.5 % on ckb of seed 2, highest 52.2 % on ck of seed 1, seeds in both orders")
    first = {1: {"ck": [49.0, 52.2], "ckb": [48.0]}, 2: {"ck": [50.0], "ckb": [50.1, 47.5]}}
    second = dict(reversed(list(first.items())))
    for duties in (first, second):
        low, high = clock.extremes(duties)
        assert low == (pytest.approx(47.5), 2, "ckb")
        assert high == (pytest.approx(52.2), 1, "ck")


def test_extremes_swap_the_clocks():
    print("the same values on swapped clocks")
    low, high = clock.extremes({4: {"ck": [48.0, 50.0], "ckb": [51.0, 53.5]}})
    assert low == (pytest.approx(48.0), 4, "ck") and high == (pytest.approx(53.5), 4, "ckb")
    low, high = clock.extremes({4: {"ckb": [48.0, 50.0], "ck": [51.0, 53.5]}})
    assert low == (pytest.approx(48.0), 4, "ckb") and high == (pytest.approx(53.5), 4, "ck")


@pytest.mark.parametrize("duties", [{}, {3: {}}, {3: {"ck": []}}, {3: {"ck": [50.0, float("nan")]}},
                                    {3: {"ck": ["fifty"]}}])
def test_extremes_refuse_missing_or_garbled_duties(duties):
    print(f"{duties} must fail")
    with pytest.raises(measure.MeasurementError):
        clock.extremes(duties)


def test_worse_seed_is_further_from_half():
    print("a 52.5 % high against a 48 % low, then a 47.5 % low against a 52 % high")
    assert clock.worse_seed((48.0, 3, "ck"), (52.5, 7, "ckb")) == 7
    assert clock.worse_seed((47.5, 3, "ck"), (52.0, 7, "ckb")) == 3


def test_wire_shift_keeps_the_larger_move_and_its_sign():
    print("low moves -1.0, high +0.5, then low +0.2, high +1.0")
    assert clock.wire_shift((48.0, 52.0), (47.0, 52.5)) == pytest.approx(-1.0)
    assert clock.wire_shift((48.0, 52.0), (48.2, 53.0)) == pytest.approx(1.0)
    assert clock.wire_shift((48.0, 52.0), (48.0, 51.4)) == pytest.approx(-0.6)


def test_wire_shift_refuses_a_missing_figure():
    with pytest.raises(measure.MeasurementError):
        clock.wire_shift((48.0, 52.0), (None, 52.5))
    with pytest.raises(measure.MeasurementError):
        clock.wire_shift((48.0, float("nan")), (48.0, 52.5))


# Mismatch on nested devices

NESTED = """.subckt inner d g
Ndev d g 0 0 nmos_lvt nfin=4 l=20n $ a comment
.ends
.subckt outer d g
+ params: wire=1
Xin d g inner
Nside d g 0 0 nmos_lvt
+ nfin=2 l=20n
.ends
"""


def test_deck_devices_walk_the_hierarchy():
    print("devices two levels down, with continuation lines and parameters")
    bodies = clock.subcircuits([NESTED])
    devices = clock.deck_devices(["Xtop d g outer wire=2"], bodies)
    assert devices == [("n.xtop.xin.ndev", 4), ("n.xtop.nside", 2)]


def test_deck_devices_refuse_an_unknown_subcircuit_or_fin_count():
    bodies = clock.subcircuits([NESTED, ".subckt bare d g\nNbare d g 0 0 nmos_lvt l=20n\n.ends\n"])
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        clock.deck_devices(["Xtop d g missing"], bodies)
    with pytest.raises(spice.SimulationError, match="no fin count"):
        clock.deck_devices(["Xtop d g bare"], bodies)


def test_alter_moves_a_nested_device(tmp_path):
    print("a 50 mV offset on a device two levels down changes its drain current")
    bodies = clock.subcircuits([NESTED])
    devices = clock.deck_devices(["Xtop d g outer"], bodies)
    path = devices[0][0]
    spice.prepare(tmp_path, "tt")
    deck = tmp_path / "nested.sp"
    deck.write_text(f"""* nested alter
.include header.spice
{NESTED}
Vd d 0 0.7
Vg g 0 0.35
Xtop d g outer
.control
let before = 0
let after = 0
alter @n.xtop.nside[delvtrand] = 0
op
let const.before = -i(vd)
alter @{path}[delvtrand] = 0.05
op
let const.after = -i(vd)
echo "before = $&before"
echo "after = $&after"
.endc
.end
""")
    values = spice.measures(spice.run(deck, tmp_path, timeout=120))
    print(f"  drain current {values['before'] * 1e6:.2f} uA, then {values['after'] * 1e6:.2f} uA")
    assert abs(values["after"] / values["before"] - 1) > 0.2


def test_alter_lines_follow_the_seed():
    devices = [("n.xa.n1", 4), ("n.xa.xb.n2", 16)]
    first, again, other = (clock.alter_lines(devices, seed) for seed in (1, 1, 2))
    assert first == again and first != other
    assert first[1].startswith("alter @n.xa.xb.n2[delvtrand] = ")


def test_alter_lines_keep_a_block_offsets_without_its_neighbours():
    print("the receiver's offsets are the same with and without the muxes")
    whole = clock.alter_lines([("n.xmux.n1", 4), ("n.xrx.n2", 4), ("n.xrx.n3", 2)], 5)
    reduced = clock.alter_lines([("n.xrx.n2", 4), ("n.xrx.n3", 2)], 5)
    assert whole[1:] == reduced


def test_alter_lines_for_some_devices_keep_their_offsets():
    print("offsets on the loads alone are the loads' offsets of the whole draw")
    devices = [("n.xcmos.nsteer", 6), ("n.xcmos.nload_a", 11), ("n.xcmos.nload_b", 11)]
    whole = clock.alter_lines(devices, 7)
    assert clock.alter_lines(devices, 7, "n.xcmos.nload") == whole[1:]


# Settling of each clock

def write_clocks(path, ck, ckb):
    t = np.union1d(ck[0], ckb[0])
    v_ck, v_ckb = np.interp(t, *ck), np.interp(t, *ckb)
    lines = ["time v(ck) v(ckb)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, v_ck, v_ckb)]
    path.write_text("\n".join(lines) + "\n")


def test_run_reads_each_clock_from_its_own_settling(tmp_path):
    print("in frames of two cycles ck settles at cycle 13 (3.25 ns), ckb at cycle 3, whose frame with cycle 4 "
          "averages 49.8 %, and each is read from 3 ns or later")
    ck = [44.0] * 12 + [48.0] + [50.4] * 4
    ckb = [46.0, 48.0, 49.0, 49.5] + [50.1] * 13
    path = tmp_path / "clocks.txt"
    write_clocks(path, square(ck), square(ckb))
    settling = clock.read_settling(path, 0.7)
    print(f"  got {settling}")
    assert settling["ck"].seconds == pytest.approx(13 * 250e-12, abs=1e-13)
    assert settling["ckb"].seconds == pytest.approx(3 * 250e-12, abs=1e-13)

    # ck's cycles from its settling, ckb's from 3 ns
    duties = clock.read_duties(path, 0.7, clock.settled_starts(settling))
    assert np.allclose(duties["ck"], 50.4, atol=1e-4) and duties["ck"].size == 4
    assert np.allclose(duties["ckb"], 50.1, atol=1e-4) and duties["ckb"].size == 5


def test_run_gives_a_clock_still_moving_the_deck_length(tmp_path):
    print("a duty still ramping in the last four cycles has not settled: the deck's length from the first "
          "edge stands as its bound, and its duty is read from 3 ns")
    ramp = list(np.linspace(45, 50, 17))
    path = tmp_path / "clocks.txt"
    write_clocks(path, square(ramp), square([50.0] * 17))
    settling = clock.read_settling(path, 0.7)
    end = float(np.loadtxt(path, skiprows=1)[-1, 0])
    assert not settling["ck"].settled and settling["ckb"].settled
    assert settling["ck"].seconds == pytest.approx(end - clock.CLOCK_START)
    assert clock.settled_starts(settling)["ck"] == clock.SETTLE
    assert clock.slowest({1: settling})[2] == "ck"


def test_run_refuses_a_clock_with_no_edges(tmp_path):
    print("a clock held flat is refused, not taken as unsettled")
    path = tmp_path / "clocks.txt"
    t = np.linspace(0, 4.4e-9, 200)
    write_clocks(path, (t, np.full_like(t, 0.7)), square([50.0] * 17))
    with pytest.raises(measure.MeasurementError):
        clock.read_settling(path, 0.7)


def test_slowest_names_seed_and_clock_in_either_order():
    print("slowest 2.9 ns on ckb of seed 5 against 2.1 ns on ck of seed 8, seeds in both orders")
    first = {8: {"ck": measure.Settling(2.1e-9, 50.0), "ckb": measure.Settling(1.0e-9, 50.0)},
             5: {"ck": measure.Settling(0.5e-9, 50.0), "ckb": measure.Settling(2.9e-9, 50.0)}}
    second = dict(reversed(list(first.items())))
    for settling in (first, second):
        assert clock.slowest(settling) == (pytest.approx(2.9e-9), 5, "ckb")
    swapped = {5: {"ckb": measure.Settling(0.5e-9, 50.0), "ck": measure.Settling(2.9e-9, 50.0)}}
    assert clock.slowest(swapped) == (pytest.approx(2.9e-9), 5, "ck")


@pytest.mark.parametrize("settling", [{}, {3: {}}, {3: {"ck": measure.Settling(float("nan"), 50.0)}}])
def test_slowest_refuses_missing_or_garbled_settling(settling):
    print(f"{settling} must fail")
    with pytest.raises(measure.MeasurementError):
        clock.slowest(settling)


def test_largest_alternation_takes_the_size_in_either_order():
    print("-5.9 ps on ckb of seed 2 against +2.7 ps on ck of seed 1, seeds in both orders")
    found = {1: {"ck": 2.7e-12, "ckb": -0.4e-12}, 2: {"ck": 1.0e-12, "ckb": -5.9e-12}}
    for order in (found, dict(reversed(list(found.items())))):
        assert clock.largest_alternation(order) == (pytest.approx(-5.9e-12), 2, "ckb")
    assert clock.largest_alternation({1: {"ck": 2.7e-12}}) == (pytest.approx(2.7e-12), 1, "ck")


@pytest.mark.parametrize("alternations", [{}, {1: {"ck": float("nan")}}, {1: {"ck": "2 ps"}}])
def test_largest_alternation_refuses_missing_or_garbled_input(alternations):
    print(f"refusing {alternations}")
    with pytest.raises(measure.MeasurementError):
        clock.largest_alternation(alternations)


# tx_clock_phase's duty

def write_phase(path, plus, minus):
    t = np.union1d(plus[0], minus[0])
    lines = ["time v(xlane.xtx.d4p) v(xlane.xtx.d4n)"]
    lines += [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, np.interp(t, *plus), np.interp(t, *minus))]
    path.write_text("\n".join(lines) + "\n")


def test_phase_duty_reads_d4p_over_d4n(tmp_path):
    print("d4p high 54.6 % of each cycle after 3 ns over its complement: 54.6 %, and 45.4 % with the legs swapped")
    t, v = square([50.0] * 12 + [54.6] * 5)
    plus, minus = (t, 0.45 + 0.1 * v / 0.7), (t, 0.55 - 0.1 * v / 0.7)
    path = tmp_path / "phase.txt"
    write_phase(path, plus, minus)
    assert np.allclose(clock.read_phase_duty(path), 54.6, atol=1e-4)
    write_phase(path, minus, plus)
    assert np.allclose(clock.read_phase_duty(path)[1:], 45.4, atol=1e-4)


def test_phase_duty_refuses_a_missing_or_garbled_file(tmp_path):
    print("a file without d4n, a case file with only ck and ckb, and a garbled file must fail")
    path = tmp_path / "phase.txt"
    t, v = square([50.0] * 17)
    path.write_text("time v(xlane.xtx.d4p)\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n")
    for name in (path, CASES / "clock_good.txt", CASES / "clock_garbled.txt"):
        with pytest.raises(measure.MeasurementError):
            clock.read_phase_duty(name)


def test_furthest_from_half_in_either_order():
    print("55.2 % at seed 1 against 44.9 % at seed 2 (5.2 against 5.1 points), seeds in both orders")
    found = {1: [50.0, 55.2], 2: [44.9, 49.0]}
    for order in (found, dict(reversed(list(found.items())))):
        assert clock.furthest_from_half(order) == (pytest.approx(55.2), 1)
    found = {1: [50.0, 55.0], 2: [44.9, 49.0]}
    for order in (found, dict(reversed(list(found.items())))):
        assert clock.furthest_from_half(order) == (pytest.approx(44.9), 2)


@pytest.mark.parametrize("duties", [{}, {1: []}, {1: [float("nan")]}, {1: ["54 %"]}])
def test_furthest_from_half_refuses_missing_or_garbled_duties(duties):
    print(f"refusing {duties}")
    with pytest.raises(measure.MeasurementError):
        clock.furthest_from_half(duties)
