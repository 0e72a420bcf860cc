"""Phase sweep RTL tests"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hacklet import training

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path(__file__).parent / "cases" / "phase_train_bench.sv"


def open_runs(*runs):
    codes = np.zeros(128, dtype=bool)
    for start, length in runs:
        codes[(start + np.arange(length)) % 128] = True
    return codes


def sweep(folder, groups, all_slicers=False, outer=(0, 0, 0, 0), count_words=2, limit=24):
    """Run phase_train over fixed open codes; returns (done, flag, phase codes)."""
    rows = ", ".join(f"128'h{sum(1 << int(code) for code in np.flatnonzero(codes)):032x}" for codes in groups[::-1])
    (folder / "phase_train_case.svh").write_text(
        f"localparam logic [511:0] OPEN = {{{rows}}};\n"
        f"localparam logic [3:0] OUTER = 4'b{''.join(str(bit) for bit in outer[::-1])};\n"
        f"localparam logic ALL_SLICERS = 1'b{int(all_slicers)};\n"
        f"localparam logic [7:0] COUNT_WORDS = 8'd{count_words};\n"
        f"localparam logic [7:0] WINDOW_LIMIT = 8'd{limit};\n")
    image = folder / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                            str(ROOT / "rtl" / "phase_train.sv"), str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    ended = re.findall(r"^done (\d) flag (\d) busy (\d)$", run.stdout, flags=re.MULTILINE)
    codes = re.findall(r"^group (\d) phase (\d+)$", run.stdout, flags=re.MULTILINE)
    assert run.returncode == 0 and len(ended) == 1 and len(codes) == 4, run.stdout + run.stderr
    done, flag, busy = (int(value) for value in ended[0])
    assert busy == 0
    return done, flag, [int(code) for _, code in codes]


def expected_centres(groups):
    return [training.longest_run(codes)[2] for codes in groups]


def test_windows_in_the_middle_and_across_the_wrap(tmp_path):
    print("checking runs 116 to 13, 30 to 69, 0 to 23 and 104 to 127")
    groups = [open_runs((116, 26)), open_runs((30, 40)), open_runs((0, 24)), open_runs((104, 24))]
    done, flag, phase = sweep(tmp_path, groups)
    print(f"  done {done}, flag {flag}, phase {phase}, expected {expected_centres(groups)}")
    assert (done, flag) == (1, 0)
    assert phase == expected_centres(groups) == [0, 49, 11, 115]


@pytest.mark.parametrize("runs", [((10, 40), (70, 24)), ((10, 24), (70, 40))])
def test_second_long_run_flags_in_both_orders(tmp_path, runs):
    print(f"checking two runs {runs} in group 1")
    groups = [open_runs((30, 40)), open_runs(*runs), open_runs((30, 40)), open_runs((30, 40))]
    done, flag, phase = sweep(tmp_path, groups)
    print(f"  done {done}, flag {flag}, phase {phase}")
    assert (done, flag) == (0, 1)
    assert phase[1] == training.longest_run(groups[1])[2]


def test_short_window_flags(tmp_path):
    groups = [open_runs((30, 40)), open_runs((30, 40)), open_runs((50, 23), (90, 10)), open_runs((30, 40))]
    assert sweep(tmp_path, groups)[:2] == (0, 1)
    assert sweep(tmp_path, groups, limit=23)[:2] == (1, 0)


def test_no_error_at_any_code_flags(tmp_path):
    groups = [open_runs((30, 40))] * 3 + [np.ones(128, dtype=bool)]
    assert sweep(tmp_path, groups)[:2] == (0, 1)


def test_outer_slicers_count_only_in_the_second_sweep(tmp_path):
    print("checking an outer slicer that errs at every code")
    groups = [open_runs((30, 40))] * 4
    assert sweep(tmp_path, groups, outer=(0, 0, 1, 0))[:2] == (1, 0)
    assert sweep(tmp_path, groups, all_slicers=True, outer=(0, 0, 1, 0))[:2] == (0, 1)


def test_zero_count_words_leave_the_phase(tmp_path):
    done, flag, phase = sweep(tmp_path, [open_runs((30, 40))] * 4, count_words=0)
    assert (done, flag, phase) == (1, 0, [0, 0, 0, 0])
