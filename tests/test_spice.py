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
