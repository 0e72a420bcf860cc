"""Logic bench"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hacklet import training
from hacklet.link import PERIOD_PS, PHASE_CODES, PairModel

FLAG = {name: 1 << bit for bit, name in enumerate(training.FLAG_NAMES)}
OUTPUT_BITS = 32 + 32 + 144 + 432 + 28 + 16 + 1 + 16
LATE_PS = 75.0
LATE_SHIFT_CODES = -LATE_PS / (PERIOD_PS / PHASE_CODES)
NARROW_EDGE_PS = 35.0


@dataclass
class Case:
    name: str
    ready: bool
    flag: int = 0
    scale: tuple | None = None
    options: dict = field(default_factory=dict)
    words_below: int | None = None
    late_ps: float = 0.0
    narrow_pair: int | None = None
    phase_shift: tuple | None = None

    def pairs(self):
        pairs = [PairModel.nominal(clock_late_ps=self.late_ps) for _ in range(training.PAIRS)]
        if self.narrow_pair is not None:
            pairs[self.narrow_pair] = PairModel.nominal(clock_late_ps=self.late_ps, edge_ps=NARROW_EDGE_PS)
        if self.scale is not None:
            pair, segment, factor = self.scale
            if segment is None:
                pairs[pair].steps_mv = pairs[pair].steps_mv * factor
            else:
                pairs[pair].steps_mv[segment] = pairs[pair].steps_mv[segment] * factor
        return pairs


# Segments beyond the trim range sit in group 0, so their flag ends the run early.
CASES = [
    Case("normal bring-up", ready=True),
    Case("clock path 0.6 UI late", ready=True, late_ps=LATE_PS, phase_shift=("normal bring-up", LATE_SHIFT_CODES)),
    Case("eye too narrow for the window limit", ready=False, flag=FLAG["phase"], narrow_pair=3),
    Case("top phase bit stuck at 0", ready=False, flag=FLAG["phase"], options={"stuck_phase": (2, 6, 0)}),
    Case("top phase bit stuck at 1", ready=False, flag=FLAG["phase"], options={"stuck_phase": (2, 6, 1)}),
    Case("segment at 0.87 of nominal", ready=True, scale=(5, 1, 0.87)),
    Case("segment at 1.18 of nominal", ready=True, scale=(2, 2, 1.18)),
    Case("segment at 0.86 of nominal", ready=False, flag=FLAG["pinned"], scale=(1, 0, 0.86)),
    Case("segment at 1.20 of nominal", ready=False, flag=FLAG["pinned"], scale=(0, 2, 1.20)),
    Case("frozen slicer, check limit set to 512 words", ready=False, flag=FLAG["slicer"],
         options={"frozen": (3, 4, 1), "registers": {0x10: 512}}, words_below=600),
    Case("late clock", ready=False, flag=FLAG["clock"], options={"late_words": 5000}),
    Case("clipped level", ready=False, flag=FLAG["search"], scale=(0, None, 2.5)),
]

RESET_BENCH = """\
`timescale 1ps/1ps

module reset_test;
    logic                 clk_word = 1'b0;
    logic                 clk_ser = 1'b0;
    logic                 rst_n = 1'b1;
    logic                 run = 1'b0;
    logic [7:0][15:0]     tx_word = '0;
    logic [7:0][23:0]     decision = '0;
    logic [7:0]           reg_addr = '0;
    logic [15:0]          reg_wdata = '0;
    logic                 reg_write = 1'b0;
    logic [7:0][3:0]      tx_msb;
    logic [7:0][3:0]      tx_lsb;
    logic [7:0][2:0][5:0] trim;
    logic [7:0][5:0][8:0] ref_code;
    logic [3:0][6:0]      phase;
    logic [15:0]          reg_rdata;
    logic                 ready;
    logic [15:0]          flags;
    integer               total = 0;

    hacklet_top dut (.*);

    always begin
        #250;
        if (run) begin
            clk_ser = ~clk_ser;
            if (clk_ser) clk_word = ~clk_word;
        end
    end

    task automatic count(input string label);
        logic [OUTPUT_BITS - 1:0] outputs;
        integer unknown;
        outputs = {tx_msb, tx_lsb, trim, ref_code, phase, reg_rdata, ready, flags};
        unknown = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        $display("check %s: %0d of %0d output bits unknown", label, unknown, OUTPUT_BITS);
        total += unknown;
    endtask

    initial begin
        #1000 rst_n = 1'b0;
        #1000 count("reset asserted, clocks stopped");
        run = 1'b1;
        #20000 count("reset held, clocks running");
        rst_n = 1'b1;
        #50000 count("reset released");
        $display("unknown_total = %0d", total);
        $finish;
    end
endmodule
""".replace("OUTPUT_BITS", str(OUTPUT_BITS))


class BenchError(Exception):
    """A case or test that could not run."""


def trimmed_spread_pct(pairs, trim):
    """Worst step of a group from the median of its untrimmed steps, in percent."""
    worst = 0.0
    for group in range(training.GROUPS):
        members = range(2 * group, 2 * group + 2)
        start = [pairs[p].steps_mv[k, 32] for p in members for k in range(3)]
        final = [pairs[p].steps_mv[k, trim[p][k]] for p in members for k in range(3)]
        target = float(np.median(start))
        worst = max(worst, max(abs(step / target - 1) for step in final))
    return 100 * worst


def model_windows(pairs, trim, ref_code, seed, offset_mv=3.0):
    """Each group's longest run of phase codes at which the model, without noise or jitter, makes no error."""
    receiver = training.Receiver(pairs, seed=seed, noise_mv=0.0, offset_mv=offset_mv, jitter_ps=0.0)
    return [training.longest_run(codes) for codes in receiver.open_codes(trim, ref_code)]


def inside(code, window):
    """Whether a phase code lies in a (start, length, centre) run, round the wrap."""
    if window is None:
        return False
    start, length, _ = window
    return (int(code) - start) % PHASE_CODES < length


def run_case(case, folder, seed, earlier=None):
    print(f"case '{case.name}': expecting {'ready' if case.ready else 'no ready'}, "
          f"flags {case.flag:#04x}", flush=True)
    try:
        result = training.train(case.pairs(), folder, seed=seed, **case.options)
    except Exception as error:
        raise BenchError(f"case '{case.name}' could not run: {error}") from error

    names = ", ".join(result.flag_names()) or "none"
    print(f"  ready {int(result.ready)}, flags {result.flags:#04x} ({names}), {result.words} words, "
          f"{len(result.trace)} trim passes, {result.cpu_seconds:.1f} s CPU", flush=True)
    if case.scale is not None and case.scale[1] is not None:
        pair, segment, _ = case.scale
        print(f"  scaled segment: pair {pair}, step {segment + 1}, final code {result.trim[pair][segment]}",
              flush=True)
    if result.ready:
        spread = trimmed_spread_pct(case.pairs(), result.trim)
        print(f"  model steps at the final codes: worst {spread:.2f} % from the group's median at code 32",
              flush=True)
    for index, errors in enumerate(result.phase_errors):
        runs = [training.longest_run(~group) for group in errors]
        print(f"  phase sweep {index + 1}, longest error-free runs (start, length, centre): {runs}", flush=True)
    print(f"  phase codes {result.phase.tolist()}", flush=True)
    if result.trace:
        training.plot_trace(result, folder / "trace.png")

    # check its own flag and no other
    problems = []
    if result.timed_out:
        problems.append("the bench's word limit ended the run")
    if not result.registers_agree:
        problems.append("the register port read back other values than the outputs")
    if case.words_below is not None and result.words >= case.words_below:
        problems.append(f"it took {result.words} words, not under {case.words_below}")
    if result.ready != case.ready:
        problems.append(f"ready is {int(result.ready)}")
    if result.flags != case.flag:
        problems.append(f"flags are {result.flags:#04x}, not {case.flag:#04x}")

    # check the trained phase against the model's own window at the final codes
    if result.ready:
        windows = model_windows(case.pairs(), result.trim, result.ref_code, seed,
                                case.options.get("offset_mv", 3.0))
        print(f"  model windows (start, length, centre): {windows}", flush=True)
        for group, (code, window) in enumerate(zip(result.phase, windows)):
            if not inside(code, window):
                problems.append(f"group {group}'s phase code {code} lies outside the model's window {window}")
    if case.phase_shift is not None:
        name, shift = case.phase_shift
        reference = (earlier or {}).get(name)
        if reference is None or not reference.ready:
            problems.append(f"case '{name}' gave no trained phase to compare with")
        else:
            moved = [training.code_distance(before, after) for before, after in zip(reference.phase, result.phase)]
            print(f"  phase moved by {moved} codes from '{name}', {shift:.1f} expected", flush=True)
            if any(abs(step - shift) > 1 for step in moved):
                problems.append(f"the phase moved by {moved} codes, not {shift:.1f} within 1")
    for problem in problems:
        print(f"  FAIL: {problem}", flush=True)
    if not problems:
        print("  pass", flush=True)
    return not problems, result


def reset_test(folder, sources=None):
    print("reset test: Icarus, every output bit after reset", flush=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "reset_test.sv"
    bench.write_text(RESET_BENCH)
    image = folder / "reset_test.vvp"
    sources = [str(path) for path in (sources or sorted(training.RTL.glob("*.sv")))]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources, str(bench)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'build.log'}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if line.startswith("check "):
            print(f"  {line}", flush=True)
    found = re.findall(r"^unknown_total = (\d+)$", run.stdout, flags=re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"the reset test did not finish, see {folder / 'run.log'}")
    return int(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--only", action="append", default=None, help="run only cases whose name holds this")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    cases = [case for case in CASES if args.only is None or any(text in case.name for text in args.only)]
    failures = 0
    cases_run = 0
    results = {}
    try:
        for index, case in enumerate(cases):
            passed, results[case.name] = run_case(case, folder / f"case{index}", args.seed, results)
            cases_run += 1
            failures += not passed
        unknown = reset_test(folder / "reset")
        cases_run += 1
        failures += unknown != 0
    except BenchError as error:
        print(f"error: {error}", flush=True)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"wall time {time.time() - started:.0f} s", flush=True)
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"failures = {failures}")
    print(f"cases_run = {cases_run}")
    print(f"reset_unknown_bits = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
