"""Settled run on its own"""

import numpy as np
import pytest

from hacklet import measure, settled
from hacklet import pulses as transistor


def test_fresh_points_are_counted():
    print("three gmin-stepping starts in a log count three, a log with none counts none")
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3
    assert transistor.fresh_points(log) == 3
    assert transistor.fresh_points("No. of Data Rows : 1\n") == 0


def test_each_level_is_found_from_its_own_folders(tmp_path):
    print("level 0 and level 2 wrote a point, level 1 nothing, level 3 a garbled file")
    rows = {0: "0 0 0.4", 2: "0 2 0.42", 3: "0 3 nan-ish"}
    for level, row in rows.items():
        folder = transistor.settled_folder(tmp_path, level)
        folder.mkdir()
        (folder / "settled.txt").write_text(f"time v(level) v(a_slicep)\n{row}\n")
    assert settled.found_levels(tmp_path) == [True, False, True, False]


def test_no_run_finds_no_level(tmp_path):
    print("an empty folder holds no level")
    assert settled.found_levels(tmp_path) == [False] * 4


SETUP = {"header": "h.spice", "wire": 1.0, "netlist": "cells.spice", "levels": [], "delay_trim": None,
         "nodesets": ".nodeset v(xlane.xtx.nbias)=0.5\n"}


def staircase_points(deck):
    """The (time, level) points of a deck's PWL level source."""
    line = next(line for line in deck.splitlines() if line.startswith("Vlevel "))
    fields = line.split("PWL(", 1)[1].rstrip(")").split()
    return [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(fields[::2], fields[1::2])]


def test_level_zero_deck_steps_through_the_levels():
    print("level 0's deck holds 0 at its operating point and reaches 1, 2 and 3 by 400, 800 and 1200 ps")
    deck = transistor.settled_deck(SETUP, 0.7, 0)
    times, levels = zip(*staircase_points(deck))
    assert np.interp(np.arange(4) * 400e-12, times, levels) == pytest.approx([0, 1, 2, 3])
    assert np.interp([10e-12, 30e-12, 410e-12], times, levels) == pytest.approx([0, 1, 1])
    assert ".tran 400p 1200p 0 3p\n" in deck and "noopiter" in deck
    assert "linearize\nwrdata seeds.txt all\n" in deck and deck.index("wrdata settled.txt") < deck.index("linearize")
    assert ".nodeset v(xlane.xtx.nbias)=0.5\n" in deck


def test_seeded_deck_starts_from_its_seeds_alone():
    print("a seeded level's deck carries its node sets, not the bias loops', and tries Newton's method first")
    deck = transistor.settled_deck(SETUP, 0.7, 2, ".nodeset v(a_padp)=0.61\n")
    assert "Vlevel level 0 2\n" in deck and ".tran 1p 1p\n" in deck
    assert ".nodeset v(a_padp)=0.61\n" in deck and "nbias" not in deck
    assert "noopiter" not in deck and ".option rshunt=1e10\n" in deck
    assert "linearize" not in deck


def test_driven_nodes_are_the_sources_nodes():
    print("V and B sources' nodes are driven, a resistor's and a current source's are not")
    deck = "Vtx vdd_tx 0 {vdd}\nBmsb msb_held 0 V=1\nRa msb_held a_msb0 100\nIref vdd_tx iref 1e-4\n"
    assert transistor.driven_nodes(deck) == {"vdd_tx", "msb_held"}


SEED_NAMES = ["time", "level", "a_padp", "xlane.xrx.xa_slicer1r.xn", "a_q1r", "vtx#branch",
              "n.xlane.xrx.xa_slicer1r.ntail#di", "vdd_tx", "xlane.xtx.xa.xmux.t1_0"]


def seeds_file(path, rows=None):
    if rows is None:
        rows = [[k * 400e-12, k, 0.5 + 0.01 * k, 0.36 + 0.1 * k, 0.7 * (k > 0), 1e-3, 0.1, 0.7, 0.2 * k]
                for k in range(4)]
    text = " ".join(SEED_NAMES) + "\n" + "".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows)
    path.write_text(text)
    return rows


@pytest.mark.parametrize("level", [1, 3])
def test_seeds_take_the_hold_and_the_slicers_start(tmp_path, level):
    print(f"level {level}: the pad and the mux from the end of its hold, the receiver's nodes from t = 0, "
          "sources and inner nodes left out")
    path = tmp_path / "seeds.txt"
    seeds_file(path)
    lines = transistor.seed_nodesets(path, level, {"vdd_tx", "level"}).splitlines()
    assert lines == [f".nodeset v(a_padp)={0.5 + 0.01 * level:.6g}", ".nodeset v(xlane.xrx.xa_slicer1r.xn)=0.36",
                     ".nodeset v(a_q1r)=0", f".nodeset v(xlane.xtx.xa.xmux.t1_0)={0.2 * level:.6g}"]


@pytest.mark.parametrize("case", ["missing", "three rows", "every 100 ps", "level not reached", "nan", "no receiver"])
def test_garbled_seeds_fail(tmp_path, case):
    print(f"seeds with {case} start no level")
    path = tmp_path / "seeds.txt"
    rows = [[k * 400e-12, k, 0.5, 0.36, 0.0, 1e-3, 0.1, 0.7, 0.0] for k in range(4)]
    if case == "three rows":
        rows = rows[:3]
    elif case == "every 100 ps":
        rows = [[k * 100e-12] + row[1:] for k, row in enumerate(rows)]
    elif case == "level not reached":
        rows[2][1] = 1.5
    elif case == "nan":
        rows[2][2] = float("nan")
    if case != "missing":
        seeds_file(path, rows)
    if case == "no receiver":
        path.write_text(path.read_text().replace("xlane.xrx.xa_slicer1r.xn", "xlane.xtx.xa.xn")
                        .replace(" a_q1r ", " a_out "))
    with pytest.raises(measure.MeasurementError):
        transistor.seed_nodesets(path, 2, {"vdd_tx", "level"})
