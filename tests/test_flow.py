"""Flow bench's report reading"""

import shutil
from pathlib import Path

import pytest

from hacklet import flow
from hacklet.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_slow_corner_in_ps():
    setup, hold = flow.read_corner_report(text("flow_timing_slow.txt"), "slow")
    assert setup == pytest.approx(0.01234)
    assert hold == pytest.approx(0.0456)


def test_fast_corner_keeps_setup_and_hold_apart():
    setup, hold = flow.read_corner_report(text("flow_timing_fast.txt"), "fast")
    assert setup == pytest.approx(0.2345)
    assert hold == pytest.approx(0.0067)


def test_report_in_ns_keeps_its_sign():
    setup, hold = flow.read_corner_report(text("flow_timing_ns.txt"), "slow")
    assert setup == pytest.approx(-0.0123)
    assert hold == pytest.approx(0.0080)


@pytest.mark.parametrize("name, corner", [("flow_timing_slow.txt", "fast"), ("flow_timing_fast.txt", "slow")])
def test_other_corner_fails(name, corner):
    with pytest.raises(FlowError, match="not of corner"):
        flow.read_corner_report(text(name), corner)


def test_both_corners_in_one_report_fail():
    with pytest.raises(FlowError, match="not of corner"):
        flow.read_corner_report(text("flow_timing_slow.txt") + text("flow_timing_fast.txt"), "slow")


@pytest.mark.parametrize("name, message", [
    ("flow_timing_garbled.txt", "unreadable setup"),
    ("flow_timing_no_hold.txt", "0 lines of hold"),
    ("flow_timing_unannotated.txt", "1 unannotated drivers at corner slow, u_prbs"),
])
def test_bad_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        flow.read_corner_report(text(name), "slow")


def test_unconstrained_slack_fails():
    report = text("flow_timing_slow.txt").replace("max 12.3400", "max INF")
    with pytest.raises(FlowError, match="no constrained setup"):
        flow.read_corner_report(report, "slow")


def test_route_violations():
    assert flow.read_route_violations(CASES / "flow_route.json") == 3


def test_garbled_route_metric_fails():
    with pytest.raises(FlowError, match="no number"):
        flow.read_route_violations(CASES / "flow_route_garbled.json")


def test_missing_metrics_fail(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow.read_route_violations(tmp_path / "5_2_route.json")


def test_cell_usage_leaves_out_fill_and_taps():
    cells, area = flow.read_cell_usage(text("flow_cell_usage.txt"))
    assert cells == 4062 + 33277
    assert area == pytest.approx(177.67 + 4463.84)


def test_cell_usage_without_total_fails():
    report = text("flow_cell_usage.txt").split("  Total")[0]
    with pytest.raises(FlowError, match="no total"):
        flow.read_cell_usage(report)


def test_cell_usage_misread_row_fails():
    report = text("flow_cell_usage.txt").replace("33277", "3327")
    with pytest.raises(FlowError, match="add up"):
        flow.read_cell_usage(report)


def test_garbled_cell_usage_line_fails():
    report = text("flow_cell_usage.txt").replace("4062     177.67", "4062     n/a")
    with pytest.raises(FlowError, match="unreadable cell usage line"):
        flow.read_cell_usage(report)


def test_core_area():
    assert flow.read_metric(CASES / "flow_final.json", flow.CORE_METRIC) == pytest.approx(10362.48)


def test_floorplan_utilisation():
    assert flow.floorplan_utilisation((CASES / "flow_floorplan.log").read_text()) == 52
    assert flow.floorplan_utilisation((CASES / "flow_floorplan_overfull.log").read_text()) == 522


def test_floorplan_utilisation_is_the_last_report():
    print("each step of the floorplan reports its area, and the last one is the floorplan's")
    low, high = "Design area 4949 um^2 52% utilization.", "Design area 4957 um^2 522% utilization."
    assert flow.floorplan_utilisation(f"{low}\n{high}\n") == 522
    assert flow.floorplan_utilisation(f"{high}\n{low}\n") == 52


@pytest.mark.parametrize("text, message", [
    ((CASES / "flow_floorplan_garbled.log").read_text(), "unreadable utilisation"),
    ("[INFO IFP-0107] Defining die area using utilization: 50.00% and aspect ratio: 1.\n", "no design area"),
    ("Design area 4949 um^2 0% utilization.\n", "a utilisation of 0"),
])
def test_bad_floorplan_report_fails(text, message):
    with pytest.raises(FlowError, match=message):
        flow.floorplan_utilisation(text)


# a stand-in for ORFS whose floorplan stops, once with an error and once with exit 0 and no result
FAKE_MAKEFILE = """\
RESULTS = $(WORK_HOME)/results/asap7/hacklet/base
synth:
\tmkdir -p $(RESULTS) && touch $(RESULTS)/1_synth.odb
floorplan:
\t{floorplan}
place:
\ttouch $(WORK_HOME)/placed
"""


@pytest.mark.parametrize("floorplan", [
    '@echo "[ERROR IFP-0000] utilisation over 100"; exit 2',
    "@echo done",
    '@echo "Design area 4957 um^2 522% utilization." && touch $(RESULTS)/2_floorplan.odb',
])
def test_first_failing_stage_stops_the_flow(tmp_path, monkeypatch, capsys, floorplan):
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        pytest.fail("openroad and yosys must be on PATH")
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_MAKEFILE.format(floorplan=floorplan))
    monkeypatch.setenv("FLOW_HOME", str(home))

    run = tmp_path / "run"
    assert flow.main(["--folder", str(run), "--threads", "1"]) == 1
    output = capsys.readouterr().out
    assert "error: stage floorplan failed" in output
    assert " = " not in output
    assert not (run / "placed").exists()



def test_until_stops_after_its_stage(tmp_path, monkeypatch, capsys):
    ran = []
    monkeypatch.setattr(shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(flow, "run_stage", lambda stage, result, folder, threads: ran.append(stage))
    monkeypatch.setattr(flow, "figures", lambda folder, threads: pytest.fail("--until must not read figures"))
    assert flow.main(["--folder", str(tmp_path), "--until", "place"]) == 0
    assert ran == ["synth", "floorplan", "place"]
    assert "stages up to place passed" in capsys.readouterr().out


def test_until_reports_a_failing_stage(tmp_path, monkeypatch, capsys):
    def run_stage(stage, result, folder, threads):
        if stage == "floorplan":
            raise FlowError("stage floorplan failed (exit 2): [ERROR] utilisation")
    monkeypatch.setattr(shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.setattr(flow, "run_stage", run_stage)
    assert flow.main(["--folder", str(tmp_path), "--until", "place"]) == 1
    assert "stage floorplan failed" in capsys.readouterr().out


def test_floorplan_within_its_core_goes_on(tmp_path, monkeypatch, capsys):
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        pytest.fail("openroad and yosys must be on PATH")
    home = tmp_path / "orfs"
    home.mkdir()
    floorplan = '@echo "Design area 4949 um^2 52% utilization." && touch $(RESULTS)/2_floorplan.odb'
    (home / "Makefile").write_text(FAKE_MAKEFILE.format(floorplan=floorplan))
    monkeypatch.setenv("FLOW_HOME", str(home))

    run = tmp_path / "run"
    assert flow.main(["--folder", str(run), "--threads", "1", "--until", "floorplan"]) == 0
    assert "stages up to floorplan passed" in capsys.readouterr().out
