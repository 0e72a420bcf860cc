"""Logic through the OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from hacklet.group import cpu_children

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "hacklet.sdc"
REPORT_SCRIPT = ROOT / "flow" / "report_corner.tcl"
RESULTS = Path("results/asap7/hacklet/base")
LOGS = Path("logs/asap7/hacklet/base")

# each stage with the file that shows it finished
STAGES = [
    ("synth", "1_synth.odb"),
    ("floorplan", "2_floorplan.odb"),
    ("place", "3_place.odb"),
    ("cts", "4_cts.odb"),
    ("route", "5_route.odb"),
    ("finish", "6_final.odb"),
]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}

CORE_METRIC = "finish__design__core__area"
# report_design_area's line, which each step of the floorplan stage prints as it ends
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", flags=re.MULTILINE)
# Global placement refuses a core that its cells overfill (GPL-0301), so the floorplan stage stops there.
MAX_UTILISATION_PCT = 100
PHYSICAL_ONLY = ("Fill", "Tap", "Endcap")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# report_cell_usage's counts of the routed block's tie cells and flip-flops, as the finish stage's metrics
TIE_METRIC = "finish__design__instance__count__class:tie_cell"
FLOP_METRIC = "finish__design__instance__count__class:sequential_cell"

# repair_timing's count of the hold buffers it inserted, in clock-tree synthesis and after global routing
HOLD_METRICS = {
    "4_1_cts.json": "cts__design__instance__count__hold_buffer",
    "5_1_grt.json": "globalroute__design__instance__count__hold_buffer",
}


class FlowError(Exception):
    """A stage that failed, or a report that could not be read."""


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def make_command(targets, folder, threads):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            "FLOW_VARIANT=base", f"NUM_CORES={threads}", *targets]


def first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("[ERROR") or line.startswith("Error") or "ERROR:" in line:
            return line.strip()
    return None


def run_stage(stage, result, folder, threads):
    log = folder / f"make_{stage}.log"
    started = time.time()
    with open(log, "w") as output:
        done = subprocess.run(make_command([stage], folder, threads), stdout=output, stderr=subprocess.STDOUT)
    print(f"stage {stage}: exit {done.returncode} after {time.time() - started:.0f} s", flush=True)

    # ORFS can stop with exit 0, so ask for the stage's own result and a clean log too
    error = first_error(log)
    if done.returncode != 0 or not (folder / RESULTS / result).is_file() or error:
        detail = f": {error}" if error else ""
        raise FlowError(f"stage {stage} failed (exit {done.returncode}){detail}, see {log}")
    if stage == "floorplan":
        used = floorplan_utilisation(log.read_text(errors="replace"))
        if used > MAX_UTILISATION_PCT:
            raise FlowError(f"stage floorplan failed: the cells take {used:g} % of the core, and the placer "
                            f"takes at most {MAX_UTILISATION_PCT} %, see {log}")


def floorplan_utilisation(text):
    """Percentage of the core that the cells take, from the floorplan stage's last report of its area."""
    found = DESIGN_AREA.findall(text)
    if not found:
        raise FlowError("the floorplan stage reported no design area")
    try:
        value = float(found[-1][1])
    except ValueError:
        raise FlowError(f"unreadable utilisation in the floorplan's report: '{found[-1][1]}'") from None
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"a utilisation of {value} in the floorplan's report")
    return value


def library_files(folder):
    """The flow's own Liberty lists of both corners."""
    targets = ["-s"] + [f"print-{name}" for name in CORNERS.values()]
    done = subprocess.run(make_command(targets, folder, 1), capture_output=True, text=True)
    files = {}
    for corner, name in CORNERS.items():
        found = re.findall(rf"^{name}: (.+)$", done.stdout, flags=re.MULTILINE)
        if done.returncode != 0 or len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow gave no {name}")
        files[corner] = found[0].split()
    return files


def read_corner_report(text, corner):
    """Setup and hold slack in ns from report_corner.tcl's output at one corner."""
    named = re.findall(r"^corner (\S+)$", text, flags=re.MULTILINE)
    if named != [corner]:
        raise FlowError(f"the report is not of corner {corner} alone: {named}")

    units = re.findall(r"^\s*time (\S+)$", text, flags=re.MULTILINE)
    if len(units) != 1 or units[0] not in TIME_UNITS_NS:
        raise FlowError(f"no time unit in the report of corner {corner}")
    scale = TIME_UNITS_NS[units[0]]

    # Every driver must carry extracted parasitics. The clock tree's dummy loads (clkload*)
    # drive no net, so nothing is extracted for them and they are left out.
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.\n((?: \S+\n)*)", text + "\n", flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"no count of {kind} drivers at corner {corner}")
        pins = found[0][1].split()
        if len(pins) != int(found[0][0]):
            raise FlowError(f"the list of {kind} drivers at corner {corner} is not of its count")
        missing = [pin for pin in pins if not re.fullmatch(r"clkload\d+/Y", pin)]
        if missing:
            raise FlowError(f"{len(missing)} {kind} drivers at corner {corner}, {missing[0]} the first")

    slack = {}
    for check, key in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"^worst slack {key}(.*)$", text, flags=re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines of {check} slack at corner {corner}")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"unreadable {check} slack at corner {corner}: '{lines[0].strip()}'") from None
        if not math.isfinite(value):
            raise FlowError(f"no constrained {check} path at corner {corner}")
        slack[check] = value * scale
    return slack["setup"], slack["hold"]


def read_metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        pairs = json.loads(Path(path).read_text(), object_pairs_hook=lambda pairs: pairs)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from None

    # The flow writes a key again each time a step reports it, so a key must be there once.
    values = [value for name, value in pairs if name == key]
    if len(values) > 1:
        raise FlowError(f"{path} has {len(values)} values under {key}")
    value = values[0] if values else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number under {key}")
    return value


def read_count(path, key):
    """A count from a metrics file of the flow."""
    value = read_metric(path, key)
    if value != int(value) or value < 0:
        raise FlowError(f"{path} gives {value} under {key}")
    return int(value)


def read_route_violations(path):
    return read_count(path, ROUTE_METRIC)


def read_cell_usage(text):
    """Count and area of the routed block's cells, from report_cell_usage, without fill, tap and endcap cells."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(heads) != 1:
        raise FlowError(f"{len(heads)} cell usage tables in the report")

    # read rows up to the total
    rows = {}
    for line in lines[heads[0] + 1:]:
        found = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\d+\.?\d*)\s*", line)
        if not found:
            raise FlowError(f"unreadable cell usage line: '{line.strip()}'")
        name, count, area = found[1], int(found[2]), float(found[3])
        if name in rows:
            raise FlowError(f"two rows of {name} in the cell usage table")
        rows[name] = (count, area)
        if name == "Total":
            break
    if "Total" not in rows:
        raise FlowError("no total in the cell usage table")

    # the rows must add up to the total, or a row was misread
    total_count, total_area = rows.pop("Total")
    if sum(count for count, _ in rows.values()) != total_count or \
            abs(sum(area for _, area in rows.values()) - total_area) > 0.01 * len(rows):
        raise FlowError("the cell usage rows do not add up to their total")

    physical = [name for name in rows if name.split()[0] in PHYSICAL_ONLY]
    cells = total_count - sum(rows[name][0] for name in physical)
    area = total_area - sum(rows[name][1] for name in physical)
    if cells <= 0:
        raise FlowError(f"{cells} logic cells in the cell usage table")
    return cells, area


def read_hold_buffers(logs):
    """Buffers that repair_timing inserted for hold, summed over the stages that repair it."""
    return sum(read_count(Path(logs) / name, key) for name, key in HOLD_METRICS.items())


def time_corner(folder, corner, libraries, threads):
    results = folder / RESULTS
    environment = dict(os.environ, CORNER_NAME=corner, LIB_FILES=" ".join(libraries),
                       ODB_FILE=str(results / "6_final.odb"), SPEF_FILE=str(results / "6_final.spef"),
                       SDC_FILE=str(SDC))
    report = folder / f"timing_{corner}.txt"
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(threads), str(REPORT_SCRIPT)]
    done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=1800)
    report.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at corner {corner} stopped with exit {done.returncode}, see {report}")
    return read_corner_report(done.stdout, corner)


def figures(folder, threads):
    """Every figure of a finished run, in the order the bench prints them."""
    libraries = library_files(folder)
    values = {}
    for corner in CORNERS:
        print(f"timing at the {corner} corner, 5 % derate, extracted parasitics", flush=True)
        setup, hold = time_corner(folder, corner, libraries[corner], threads)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    values["route_violations"] = read_route_violations(folder / LOGS / "5_2_route.json")
    values["cells"], values["stdcell_area_um2"] = read_cell_usage((folder / LOGS / "6_report.log").read_text())
    values["tie_cells"] = read_count(folder / LOGS / "6_report.json", TIE_METRIC)
    values["hold_buffers"] = read_hold_buffers(folder / LOGS)
    values["flops"] = read_count(folder / LOGS / "6_report.json", FLOP_METRIC)
    values["core_area_um2"] = read_metric(folder / LOGS / "6_report.json", CORE_METRIC)
    return values


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if name.endswith("_ns"):
        return f"{name} = {value:.4f}"
    return f"{name} = {value:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--threads", type=int, default=int(os.environ.get("NUM_CORES", "4")))
    parser.add_argument("--report-only", action="store_true", help="read a finished run again")
    parser.add_argument("--until", choices=[stage for stage, _ in STAGES],
                        help="run the stages up to this one and stop, without timing or figures")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "build/flow"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")

        # clear an earlier run, since make would take its results as up to date
        if not args.report_only:
            for part in ("results", "logs", "reports", "objects"):
                shutil.rmtree(folder / part, ignore_errors=True)
            for stage, result in STAGES:
                print(f"stage {stage}: started, {args.threads} threads", flush=True)
                run_stage(stage, result, folder, args.threads)
                if stage == args.until:
                    print(f"stages up to {stage} passed in {time.time() - started:.0f} s", flush=True)
                    return 0
        values = figures(folder, args.threads)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", flush=True)
        return 1

    print(f"wall time {time.time() - started:.0f} s", flush=True)
    for name, value in values.items():
        print(format_figure(name, value))
    if not args.report_only:
        print(f"cpu_seconds = {cpu_children():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
