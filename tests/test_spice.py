"""ngspice log checks and the corner table"""

import pytest

from hacklet import spice

CLEAN = """Circuit: * levels run
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 4982
errors = 3
Note: Simulation executed from .control section
"""


def test_clean_log_passes():
    print("a finished run, with a printed figure named errors, passes")
    spice.check_log(CLEAN)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node",
    "run simulation(s) aborted",
    "Error: no such vector a_slicep",
    "Error on line 12 :",
    "Transient solution failed -",
    "Warning: iteration limit reached",
    "Error: Could not find include file header.spice",
])
def test_abort_lines_fail(line):
    print(f"an aborted run must fail: {line}")
    with pytest.raises(spice.SimulationError):
        spice.check_log(CLEAN + line + "\n")


def test_corners_follow_the_limits():
    print("the four corners come from the limits file with their passive spread")
    table = spice.corners()
    assert set(table) == {"tt", "ss_hot", "ss_cold", "ff_cold"}
    assert table["ss_hot"]["params"]["rfactor"] == pytest.approx(0.85)
    assert table["ss_cold"]["temp"] == -40
    header = spice.header_text("ff_cold")
    assert "7nm_FF.pm" in header and ".param vdd=0.735" in header and ".param cfactor=0.85" in header


def test_unknown_corner_fails():
    print("a corner that the limits do not name must fail")
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit_slow")


def test_crossed_corner_header():
    print("a crossed corner gives its own process, supply, temperature and passives")
    entry = spice.setting("ss_hot_rc")
    assert entry["process"] == "ss" and entry["vdd"] == pytest.approx(0.665) and entry["temp"] == 105
    header = spice.header_text("ss_hot_rc")
    assert "7nm_SS.pm" in header and ".temp 105" in header and ".param vdd=0.665" in header
    assert ".param rfactor=1.15" in header and ".param cfactor=0.85" in header
    header = spice.header_text("ff_hot_lv")
    assert "7nm_FF.pm" in header and ".temp 105" in header and ".param vdd=0.665" in header
    assert ".param rfactor=0.85" in header


def test_crossed_corners_are_their_own():
    print("the seven crossings stay apart from the locked corners, which keep their values")
    crossed = spice.crossings()
    assert set(crossed) == {"ss_cold_hv", "ss_hot_hv", "ff_hot_lv", "ff_hot_lv_rc",
                            "ss_hot_rc", "ss_cold_rc", "ff_cold_rc"}
    assert not set(crossed) & set(spice.corners())
    assert spice.setting("ss_cold") == spice.corner("ss_cold")
    assert ".param vdd=0.665" in spice.header_text("ss_cold") and ".temp -40" in spice.header_text("ss_cold")
    with pytest.raises(spice.SimulationError):
        spice.corner("ss_cold_hv")


def test_unknown_crossing_fails():
    print("a name that neither table gives must fail in the lookup, the header and the block runner")
    from hacklet import block, crossed
    with pytest.raises(spice.SimulationError):
        spice.setting("nocorner")
    with pytest.raises(spice.SimulationError):
        spice.header_text("nocorner")
    with pytest.raises(spice.SimulationError):
        block.run_block("benches/blocks/rx_slicer_overdrive.sp", "nocorner")
    assert block.main(["benches/blocks/rx_slicer_overdrive.sp", "--corner", "nocorner"]) == 1
    with pytest.raises(spice.SimulationError):
        crossed.main(["benches/blocks/rx_slicer_overdrive.sp", "--corners", "ss_hot_rc", "nocorner"])
