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


def test_tie_cells_and_flops_of_the_routed_block():
    print("814 tie cells and 4060 flip-flops in the finish stage's metrics")
    assert flow.read_count(CASES / "flow_finish.json", flow.TIE_METRIC) == 814
    assert flow.read_count(CASES / "flow_finish.json", flow.FLOP_METRIC) == 4060


@pytest.mark.parametrize("name, key, message", [
    ("flow_finish_garbled.json", "TIE_METRIC", "cannot read"),
    ("flow_final.json", "TIE_METRIC", "no number under finish__design__instance__count__class:tie_cell"),
    ("flow_final.json", "FLOP_METRIC", "no number under finish__design__instance__count__class:sequential_cell"),
    ("flow_missing.json", "FLOP_METRIC", "cannot read"),
])
def test_bad_finish_metrics_fail(name, key, message):
    with pytest.raises(FlowError, match=message):
        flow.read_count(CASES / name, getattr(flow, key))


def test_fractional_count_fails(tmp_path):
    text = (CASES / "flow_finish.json").read_text().replace("tie_cell\": 814", "tie_cell\": 814.5")
    (tmp_path / "6_report.json").write_text(text)
    with pytest.raises(FlowError, match="gives 814.5"):
        flow.read_count(tmp_path / "6_report.json", flow.TIE_METRIC)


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


def fake_flow(tmp_path, monkeypatch, floorplan):
    """Run folder of a stand-in ORFS whose floorplan runs the given recipe."""
    if shutil.which("openroad") is None or shutil.which("yosys") is None:
        pytest.fail("openroad and yosys must be on PATH")
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(FAKE_MAKEFILE.format(floorplan=floorplan))
    monkeypatch.setenv("FLOW_HOME", str(home))
    return tmp_path / "run"


@pytest.mark.parametrize("floorplan", [
    '@echo "[ERROR IFP-0000] utilisation over 100"; exit 2',
    "@echo done",
    '@echo "Design area 4957 um^2 522% utilization." && touch $(RESULTS)/2_floorplan.odb',
])
def test_first_failing_stage_stops_the_flow(tmp_path, monkeypatch, capsys, floorplan):
    run = fake_flow(tmp_path, monkeypatch, floorplan)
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
    floorplan = '@echo "Design area 4949 um^2 52% utilization." && touch $(RESULTS)/2_floorplan.odb'
    run = fake_flow(tmp_path, monkeypatch, floorplan)
    assert flow.main(["--folder", str(run), "--threads", "1", "--until", "floorplan"]) == 0
    assert "stages up to floorplan passed" in capsys.readouterr().out


def hold_metrics(folder, cts="flow_cts.json", grt="flow_grt.json"):
    """A logs folder holding the given cases as the clock-tree and global-route metrics."""
    for name, case in zip(flow.HOLD_METRICS, (cts, grt)):
        if case is not None:
            shutil.copy(CASES / case, folder / name)
    return folder


def test_hold_buffers_add_up_over_both_stages(tmp_path):
    print("2063 hold buffers in clock-tree synthesis and 8 after global routing")
    assert flow.read_hold_buffers(hold_metrics(tmp_path)) == 2071


def test_hold_buffers_leave_out_setup_buffers(tmp_path):
    logs = hold_metrics(tmp_path)
    text = (logs / "4_1_cts.json").read_text()
    assert 'setup_buffer": 4,' in text
    (logs / "4_1_cts.json").write_text(text.replace('setup_buffer": 4,', 'setup_buffer": 400,'))
    assert flow.read_hold_buffers(logs) == 2071


@pytest.mark.parametrize("cts, grt, message", [
    ("flow_cts_garbled.json", "flow_grt.json", "cannot read"),
    ("flow_cts.json", None, "cannot read"),
    ("flow_route.json", "flow_grt.json", "no number under cts__design__instance__count__hold_buffer"),
])
def test_bad_hold_metrics_fail(tmp_path, cts, grt, message):
    with pytest.raises(FlowError, match=message):
        flow.read_hold_buffers(hold_metrics(tmp_path, cts, grt))


def test_hold_metric_written_twice_fails(tmp_path):
    logs = hold_metrics(tmp_path)
    text = (logs / "5_1_grt.json").read_text()
    (logs / "5_1_grt.json").write_text(text.replace('"globalroute__route__net"',
                                                    '"globalroute__design__instance__count__hold_buffer": 3,\n\t"globalroute__route__net"'))
    with pytest.raises(FlowError, match="2 values under"):
        flow.read_hold_buffers(logs)
