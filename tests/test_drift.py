"""Path-delay drift between trainings"""

from pathlib import Path

import numpy as np
import pytest

from hacklet import drift, group, measure

CASES = Path(__file__).parent / "cases"
PS = 1e-12
LAUNCH = 2.1e-9
VDD = 0.7


def header(name):
    return (CASES / name).read_text()


def test_header_gives_its_corner():
    print("the ss_hot header sets 105 C and 0.665 V")
    assert drift.conditions_of(header("header_ss_hot.spice")) == (105.0, 0.665)


def test_header_at_another_corner_keeps_models_and_passives():
    print("the ss_hot header moved to -40 C and 0.735 V keeps its models, seed and passives")
    moved = drift.header_at(header("header_ss_hot.spice"), -40, 0.735)
    assert drift.conditions_of(moved) == (-40.0, 0.735)
    assert moved.splitlines()[:3] == header("header_ss_hot.spice").splitlines()[:3]
    assert ".param rfactor=0.85" in moved and ".param cfactor=1.15" in moved
    assert ".temp 105" not in moved and "0.665" not in moved


@pytest.mark.parametrize("name", ["header_two_temperatures.spice", "header_no_supply.spice",
                                  "header_garbled_temperature.spice"])
def test_garbled_header_fails(name):
    print(f"{name} must fail")
    with pytest.raises(measure.MeasurementError):
        drift.conditions_of(header(name))
    with pytest.raises(measure.MeasurementError):
        drift.header_at(header(name), 25, 0.7)


@pytest.mark.parametrize("value, ends, other", [
    (105, (-40, 105), -40), (-40, (-40, 105), 105), (25, (-40, 105), 105),
    (0.665, (0.665, 0.735), 0.735), (0.735, (0.735, 0.665), 0.665), (0.70, (0.665, 0.735), 0.665),
])
def test_other_end(value, ends, other):
    print(f"{value} in {ends}: the other end is {other}")
    assert drift.other_end(value, ends) == other


def test_runs_at_the_other_ends():
    print("from ss_hot the runs go to -40 C, to 0.735 V and to both; the ranges come from the locked corners")
    assert drift.ranges() == ((-40.0, 105.0), (0.665, 0.735))
    assert drift.conditions(header("header_ss_hot.spice")) == {
        "temperature": (-40.0, 0.665), "supply": (105.0, 0.735), "both": (-40.0, 0.735)}


def staircase_columns(clock=70 * PS, fall=3.02e-9, level=0.15, stop=3.6e-9, vdd=VDD):
    """ck rising at clock after the launch plus whole periods, ckb half a period later, and the slicer input
    falling from level through two thirds of it at fall."""
    time = np.arange(0.0, stop, 0.5 * PS)
    columns = {"time": time}
    for probe, start in (("v(ck)", LAUNCH + clock), ("v(ckb)", LAUNCH + clock + group.UI)):
        phase = (time - start + group.UI / 2) % (2 * group.UI) - group.UI / 2
        columns[probe] = vdd * np.clip(np.minimum(phase + 10 * PS, group.UI + 10 * PS - phase) / (20 * PS), 0, 1)
    ramp = np.clip((time - fall + 5 * PS) / (30 * PS), 0, 1)
    diff = level - 2 * level * ramp
    for pair in group.PAIRS:
        columns[f"v({pair}_slicep)"] = 0.5 + diff / 2
        columns[f"v({pair}_slicen)"] = 0.5 - diff / 2
    return columns


def test_path_timing_of_a_known_staircase():
    # ck crosses mid-supply 70 ps + n 250 ps after the launch at 2.1 ns, so 70 ps into the UI; the data
    # reaches two thirds of level 3 at 3.02 ns, a latency of 920 ps, so the instant is (70 - 920) mod 125 = 25 ps.
    print("clock 70 ps into the UI and a latency of 920 ps put the instant 25 ps into the symbol")
    found = drift.path_timing(staircase_columns(), VDD, LAUNCH)
    assert found.clock == pytest.approx(70 * PS, abs=0.05 * PS)
    assert found.latencies["a"] == pytest.approx(920 * PS, abs=0.05 * PS)
    assert found.instants["b"] == pytest.approx(25 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("runs", [("clock", "data"), ("data", "clock")])
def test_drift_from_known_delays_in_both_orders(runs):
    # A clock 3 ps later moves the instant +3 ps in the symbol; data 4 ps later moves it -4 ps.
    print("a clock 3 ps late and data 4 ps late: changes +3 and -4 ps, drift 4 ps, in either order")
    moved = {"clock": staircase_columns(clock=73 * PS), "data": staircase_columns(fall=3.024e-9)}
    corner = drift.path_timing(staircase_columns(), VDD, LAUNCH)
    others = {name: drift.path_timing(moved[name], VDD, LAUNCH) for name in runs}
    changes = drift.changes(corner, others)
    assert changes["clock"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert changes["data"] == pytest.approx(-4 * PS, abs=0.05 * PS)
    assert drift.worst(changes) == pytest.approx(4 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("runs", [("clock", "data"), ("data", "clock")])
def test_split_of_known_moves_in_both_orders(runs):
    # A clock 3 ps later and no data move; pair b's data 4 ps later and pair a's 2 ps earlier, clock held.
    print("the clock 3 ps late in one run and the data of pairs a and b -2 and +4 ps in the other, in either order")
    data = staircase_columns()
    for pair, fall in (("a", 3.018e-9), ("b", 3.024e-9)):
        moved = staircase_columns(fall=fall)
        data[f"v({pair}_slicep)"], data[f"v({pair}_slicen)"] = moved[f"v({pair}_slicep)"], moved[f"v({pair}_slicen)"]
    moved = {"clock": staircase_columns(clock=73 * PS), "data": data}
    corner = drift.path_timing(staircase_columns(), VDD, LAUNCH)
    others = {name: drift.path_timing(moved[name], VDD, LAUNCH) for name in runs}
    found = drift.split(corner, others)
    assert found["clock"]["clock"] == pytest.approx(3 * PS, abs=0.05 * PS)
    assert found["clock"]["a"] == pytest.approx(0, abs=0.05 * PS)
    assert found["clock"]["b"] == pytest.approx(0, abs=0.05 * PS)
    assert found["data"]["clock"] == pytest.approx(0, abs=0.05 * PS)
    assert found["data"]["a"] == pytest.approx(-2 * PS, abs=0.05 * PS)
    assert found["data"]["b"] == pytest.approx(4 * PS, abs=0.05 * PS)
    # the instant's change is the clock's move less the larger data move
    assert drift.changes(corner, others)["data"] == pytest.approx(-4 * PS, abs=0.05 * PS)


def test_split_clock_across_the_symbol_edge_and_missing_pair():
    print("a clock at 124 ps moving to 1 ps moves +2 ps; a run without pair b's latency fails")
    corner = drift.PathTiming({"a": 0.0, "b": 0.0}, {"a": 900 * PS, "b": 905 * PS}, 124 * PS)
    moved = drift.PathTiming({"a": 0.0, "b": 0.0}, {"a": 901 * PS, "b": 905 * PS}, 1 * PS)
    found = drift.split(corner, {"both": moved})["both"]
    assert found["clock"] == pytest.approx(2 * PS)
    assert found["a"] == pytest.approx(1 * PS)
    assert found["b"] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(measure.MeasurementError, match="pair b"):
        drift.split(corner, {"both": drift.PathTiming({"a": 0.0}, {"a": 901 * PS}, 1 * PS)})


def test_drift_across_the_symbol_edge():
    # An instant 1 ps before the end of the symbol that moves 2 ps later sits 1 ps into the next: a change of +2 ps.
    print("an instant at 124 ps moving to 1 ps is a change of +2 ps, not -123 ps")
    corner = drift.PathTiming({"a": 124 * PS, "b": 124 * PS}, {}, 0.0)
    moved = drift.PathTiming({"a": 1 * PS, "b": 124 * PS}, {}, 0.0)
    assert drift.changes(corner, {"both": moved})["both"] == pytest.approx(2 * PS)


def test_bad_runs_fail():
    print("a run that ends before ck rises, data that never steps, level 3 below zero or no runs fail")
    with pytest.raises(measure.MeasurementError, match="rising edges"):
        drift.path_timing(staircase_columns(stop=3.1e-9), VDD, LAUNCH)
    with pytest.raises(measure.MeasurementError, match="no step"):
        drift.path_timing(staircase_columns(fall=4e-9), VDD, LAUNCH)
    with pytest.raises(measure.MeasurementError, match="level 3"):
        drift.path_timing(staircase_columns(level=-0.15), VDD, LAUNCH)
    columns = staircase_columns()
    del columns["v(ckb)"]
    with pytest.raises(measure.MeasurementError, match="no column"):
        drift.path_timing(columns, VDD, LAUNCH)
    with pytest.raises(measure.MeasurementError, match="no drift runs"):
        drift.worst({})


def test_drift_run_takes_the_corner_header_moved(monkeypatch, tmp_path):
    print("a drift run writes the ss_hot header at -40 C and 0.735 V and drives the data at 0.735 V")
    from hacklet import pulses
    source = tmp_path / "header.spice"
    source.write_text(header("header_ss_hot.spice"))
    folder = tmp_path / "run"
    folder.mkdir()
    seen = {}

    def run_deck(path, run_folder, timeout=3600):
        seen["deck"], seen["timeout"] = Path(path).read_text(), timeout
        columns = staircase_columns(stop=drift.STOP + 1 * PS, vdd=0.735)
        names = ["time", *group.SLICE_PROBES, *group.CLOCK_PROBES]
        np.savetxt(Path(run_folder) / "drift.txt", np.column_stack([columns[n] for n in names]),
                   header=" ".join(names), comments="", fmt="%.9e")

    monkeypatch.setattr(group, "bias_nodesets", lambda setup, run_folder: [".nodeset v(iref)=0.5"])
    monkeypatch.setattr(group, "run_deck", run_deck)
    setup = {"header": source, "netlist": tmp_path / "cells.spice", "levels": [], "wire": 1.0, "delay_trim": None}
    found = pulses.run_drift(setup, "both", -40.0, 0.735, folder)
    assert drift.conditions_of((folder / "header.spice").read_text()) == (-40.0, 0.735)
    assert f".include {folder / 'header.spice'}" in seen["deck"]
    assert ".nodeset v(iref)=0.5" in seen["deck"] and f".tran 1p {drift.STOP:.4g} " in seen["deck"]
    assert " 0.735" in seen["deck"] and " 0.665" not in seen["deck"]
    assert seen["timeout"] == drift.DRIFT_TIMEOUT
    assert found.instants["a"] == pytest.approx(25 * PS, abs=0.05 * PS)
