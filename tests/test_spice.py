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



RC_DECK = """* rc progress
V1 a 0 PULSE(0 1 0 10p 10p 0.5n 1n)
R1 a b 1k
C1 b 0 1p
.save v(b)
.tran {step} {stop} 0 {step}
.control
run
wrdata rc.txt v(b)
.endc
.end
"""


@pytest.mark.parametrize("line, stop", [(".tran 1p 1.93e-08 0 3p", 1.93e-8), (".TRAN 1p 19n", 19e-9),
                                        (".tran 0.1p 4.4ns 0 2p", 4.4e-9), (".dc vlevel 0 3 1", None),
                                        (".tran 1p {stop}", None)])
def test_transient_stop_is_read_from_the_deck(line, stop):
    print(f"{line!r}: stop {stop}")
    found = spice.transient_stop(f"* deck\nR1 a 0 1k\n{line}\n.end\n")
    assert found == (None if stop is None else pytest.approx(stop))


def test_progress_is_printed_once_a_nanosecond(capsys):
    print("reference values of 0.4 to 3.1 ns, one out of order, give three lines, at 1.2, 2.05 and 3.1 ns")
    progress = spice.Progress("prbs.sp", 19.3e-9)
    for line in [" Reference value :  4.00000e-10", " Reference value :  1.20000e-09",
                 " Reference value :  1.90000e-09 Reference value :  2.05000e-09", "Initial Transient Solution",
                 " Reference value :  1.99000e-09", " Reference value :  3.10000e-09"]:
        progress.read(line)
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("prbs.sp")]
    assert printed == ["prbs.sp: 1.20 of 19.30 ns", "prbs.sp: 2.05 of 19.30 ns", "prbs.sp: 3.10 of 19.30 ns"]


def test_a_sweep_prints_no_progress(capsys):
    progress = spice.Progress("trim.sp", None)
    progress.read(" Reference value :  3.20000e+01")
    assert capsys.readouterr().out == ""


def test_a_run_prints_its_progress_while_it_runs(tmp_path, capsys):
    print("a 5 ns RC run with a 0.02 ps step prints its time as it passes whole nanoseconds and ends at 5 ns")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(step="0.02p", stop="5n"))
    log = spice.run(deck, tmp_path, timeout=120)
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("rc.sp: ")]
    print("\n".join(printed))
    reached = [float(line.split()[1]) for line in printed]
    assert len(reached) >= 2 and all(later > earlier for earlier, later in zip(reached, reached[1:]))
    assert reached[-1] < 5
    assert (tmp_path / "rc.log").read_text() == log
    assert float(spice.read_table(tmp_path / "rc.txt")["time"][-1]) == pytest.approx(5e-9)


def test_a_run_past_its_time_limit_fails(tmp_path):
    print("a run that needs far more than 1 CPU s is stopped and fails")
    deck = tmp_path / "slow.sp"
    deck.write_text(RC_DECK.replace("rc.txt", "slow.txt").format(step="0.001p", stop="1000n"))
    with pytest.raises(spice.SimulationError, match="no result after 1 CPU s"):
        spice.run(deck, tmp_path, timeout=1)


def test_a_missing_deck_fails(tmp_path):
    print("a deck that is not there fails as a simulation error")
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.run(tmp_path / "missing.sp", tmp_path)
