"""Training on the pair model"""

import json
import os
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hacklet.link import PairModel

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
PAIRS = 8
SLICERS = 6
SYMBOLS = 8
GROUPS = 4
LATENCY_WORDS = 4
LATENCY_REGISTER = 0x17
MAX_WORDS = 600_000
FLAG_NAMES = ("clock", "slicer", "search", "pinned", "stall", "threshold", "prbs", "watchdog")
CONFIG_VARIABLE = "HACKLET_TRAINING"

# The bench top makes both clocks in one process so that their edges coincide without a race.
# It collects the serialiser's two halves into `sent`, which moves only on rising clk_word, and
# packs the few bits read every word into `status`, because each cocotb read costs time.
BENCH = """\
`timescale 1ps/1ps

module hacklet_bench (
    input  logic         rst_n,
    input  logic [127:0] tx_word,
    input  logic [191:0] decision,
    input  logic [7:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_write,
    output logic         clk_word,
    output logic         clk_ser,
    output logic [127:0] sent,
    output logic [143:0] trim,
    output logic [431:0] ref_code,
    output logic [15:0]  reg_rdata,
    output logic         ready,
    output logic [7:0]   flags,
    output logic [10:0]  status
);

    logic [7:0][3:0] tx_msb;
    logic [7:0][3:0] tx_lsb;
    logic [7:0][3:0] first_msb = '0;
    logic [7:0][3:0] first_lsb = '0;
    logic [7:0][3:0] second_msb = '0;
    logic [7:0][3:0] second_lsb = '0;
    logic [127:0]    collected;
    logic [575:0]    codes_seen = '0;

    initial begin
        clk_word = 1'b0;
        clk_ser  = 1'b0;
        sent     = '0;
        forever begin
            #250 clk_ser = 1'b1; clk_word = 1'b1;
            #250 clk_ser = 1'b0;
            #250 clk_ser = 1'b1; clk_word = 1'b0;
            #250 clk_ser = 1'b0;
        end
    end

    always @(posedge clk_ser) begin
        if (clk_word) begin
            first_msb <= tx_msb;
            first_lsb <= tx_lsb;
        end else begin
            second_msb <= tx_msb;
            second_lsb <= tx_lsb;
        end
    end

    for (genvar p = 0; p < 8; p++) begin : pair
        for (genvar j = 0; j < 4; j++) begin : symbol
            assign collected[16*p + 2*j + 1] = first_msb[p][j];
            assign collected[16*p + 2*j]     = first_lsb[p][j];
            assign collected[16*p + 2*j + 9] = second_msb[p][j];
            assign collected[16*p + 2*j + 8] = second_lsb[p][j];
        end
    end

    always @(posedge clk_word) begin
        sent       <= collected;
        codes_seen <= {trim, ref_code};
    end

    // one read a word tells the bench whether the codes moved and whether a trim pass ended
    assign status = {{trim, ref_code} != codes_seen, dut.u_level_trim.pass_done, ready, flags};

    hacklet_top dut (
        .clk_word  (clk_word),
        .clk_ser   (clk_ser),
        .rst_n     (rst_n),
        .tx_word   (tx_word),
        .tx_msb    (tx_msb),
        .tx_lsb    (tx_lsb),
        .trim      (trim),
        .ref_code  (ref_code),
        .decision  (decision),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .ready     (ready),
        .flags     (flags)
    );

endmodule
"""


@dataclass
class TrainingResult:
    ready: bool
    flags: int
    trim: np.ndarray
    ref_code: np.ndarray
    trace: list = field(default_factory=list)
    words: int = 0
    timed_out: bool = False
    registers_agree: bool = False
    cpu_seconds: float = 0.0
    folder: Path | None = None

    def flag_names(self):
        return [name for bit, name in enumerate(FLAG_NAMES) if self.flags >> bit & 1]


def bits_of(value, count):
    """Bits of a non-negative integer, least significant first."""
    raw = np.frombuffer(int(value).to_bytes((count + 7) // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")[:count].astype(np.int64)


def unpack_fields(value, shape, width, signed=False):
    """Fields of a packed vector, element 0 in the least significant bits."""
    count = int(np.prod(shape))
    fields = bits_of(value, count * width).reshape(count, width) @ (1 << np.arange(width))
    if signed:
        fields = np.where(fields >= 1 << (width - 1), fields - (1 << width), fields)
    return fields.reshape(shape)


def symbols_of(sent):
    """Levels of the 8 symbols of each pair, from a word of {msb, lsb} fields."""
    fields = unpack_fields(sent, (PAIRS, SYMBOLS), 2)
    msb = fields >> 1
    lsb = fields & 1
    return 2 * msb + (msb ^ lsb)


def pack_decisions(bits):
    """Pack (8 pairs, 8 symbols, 3 thresholds) decisions into the decision port."""
    bits = np.asarray(bits, dtype=bool)
    if bits.shape != (PAIRS, SYMBOLS, 3):
        raise ValueError(f"decisions must have shape (8, 8, 3), got {bits.shape}")
    return int.from_bytes(np.packbits(bits.ravel(), bitorder="little").tobytes(), "little")


class Receiver:
    """DRAM side of the bench: slicer decisions from each pair's model."""

    def __init__(self, pairs, seed=1, noise_mv=1.0, offset_mv=3.0, frozen=None, late_words=0):
        if len(pairs) != PAIRS:
            raise ValueError(f"need {PAIRS} pair models, got {len(pairs)}")
        self.pairs = list(pairs)
        self.rng = np.random.default_rng(seed)
        self.offset = self.rng.normal(0.0, offset_mv, (PAIRS, SLICERS))
        self.noise_mv = float(noise_mv)
        self.frozen = frozen
        self.late_words = int(late_words)
        self.words = 0

        # align every pair's cursors on a common main cursor
        self.pre = max(pair.main for pair in self.pairs)
        self.post = max(pair.cursors.size - 1 - pair.main for pair in self.pairs)
        self.lookahead = lookahead_words(self.pairs)
        self.cursors = np.zeros((PAIRS, self.pre + self.post + 1))
        for index, pair in enumerate(self.pairs):
            start = self.pre - pair.main
            self.cursors[index, start:start + pair.cursors.size] = pair.cursors

        self.reversed = self.cursors[:, ::-1].copy()
        self.window = np.arange(SYMBOLS)[:, None] + np.arange(self.cursors.shape[1])[None, :]
        self.stream = np.zeros((PAIRS, self.post + (self.lookahead + 1) * SYMBOLS), dtype=np.int64)
        self.rows = np.arange(PAIRS)[:, None]
        self.codes = None
        self.levels = None
        self.ref_code = None
        self.threshold = None

        # slicer of each symbol and threshold: thresholds 1 to 3 on ck, then on ckb
        symbol = np.arange(SYMBOLS)[:, None]
        threshold = np.arange(3)[None, :]
        self.slicer = threshold + 3 * (symbol % 2)

    def sampled(self, trim):
        """Slicer-input levels of the word `lookahead` words back, in mV, with ISI."""
        if trim is not self.codes:
            self.codes = trim
            trim = np.asarray(trim, dtype=np.int64)
            self.levels = np.array([pair.levels_mv(trim[index]) for index, pair in enumerate(self.pairs)])
        held = self.levels[self.rows, self.stream]
        return (held[:, self.window] @ self.reversed[:, :, None])[:, :, 0]

    def step(self, symbols, trim, ref_code):
        """Take one sent word and give the decisions of the word `lookahead` words back.

        Codes are cached by identity, so pass a new array when they change."""
        if np.shape(symbols) != (PAIRS, SYMBOLS):
            raise ValueError(f"symbols must have shape (8, 8), got {np.shape(symbols)}")
        self.stream[:, :-SYMBOLS] = self.stream[:, SYMBOLS:]
        self.stream[:, -SYMBOLS:] = symbols
        self.words += 1
        levels = self.sampled(trim)

        # compare with each slicer's threshold, offset and noise
        if ref_code is not self.ref_code:
            self.ref_code = ref_code
            self.threshold = np.asarray(ref_code, dtype=float)[:, self.slicer] + self.offset[:, self.slicer]
        noise = self.noise_mv * self.rng.standard_normal((PAIRS, SYMBOLS, 3))
        bits = levels[:, :, None] + noise > self.threshold

        # a stopped clock leaves every slicer where it was
        if self.words <= self.late_words:
            bits[:] = False
        if self.frozen is not None:
            pair, slicer, value = self.frozen
            bits[pair, slicer // 3::2, slicer % 3] = bool(value)
        return bits


def lookahead_words(pairs):
    """Words that the receiver waits for, so that every pre-cursor's symbol has been sent."""
    pre = max(pair.main for pair in pairs)
    words = max(1, -(-pre // SYMBOLS))
    if words + LATENCY_WORDS - 1 > 15:
        raise ValueError(f"{pre} pre-cursors need more latency than the LATENCY register holds")
    return words


def write_bench(folder):
    path = folder / "hacklet_bench.sv"
    path.write_text(BENCH)
    return path


def train(pairs, folder, seed=1, noise_mv=1.0, offset_mv=3.0, frozen=None, late_words=0,
          registers=None, max_words=MAX_WORDS):
    """Run the RTL's bring-up in Icarus around 8 pair models and return what it found."""
    from cocotb_tools.runner import get_runner

    if len(pairs) != PAIRS:
        raise ValueError(f"need {PAIRS} pair models, got {len(pairs)}")
    registers = dict(registers or {})

    # Each word of pre-cursors beyond the first delays the decisions by one more word.
    latency = LATENCY_WORDS - 1 + lookahead_words(pairs)
    if latency != LATENCY_WORDS:
        registers.setdefault(LATENCY_REGISTER, latency)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)

    # models and options for the cocotb test
    np.savez(folder / "pairs.npz",
             steps=np.array([pair.steps_mv for pair in pairs]),
             **{f"cursors{index}": pair.cursors for index, pair in enumerate(pairs)},
             main=np.array([pair.main for pair in pairs]))
    config = {
        "pairs": str(folder / "pairs.npz"),
        "result": str(result_path),
        "seed": int(seed),
        "noise_mv": float(noise_mv),
        "offset_mv": float(offset_mv),
        "frozen": list(frozen) if frozen is not None else None,
        "late_words": int(late_words),
        "registers": {str(address): int(value) for address, value in registers.items()},
        "max_words": int(max_words),
    }
    config_path = folder / "config.json"
    config_path.write_text(json.dumps(config, indent=1))

    # build and run in this folder only
    sources = sorted(RTL.glob("*.sv")) + [write_bench(folder)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="hacklet_bench", build_dir=folder / "sim_build",
                 always=True, timescale=("1ps", "1ps"), log_file=folder / "build.log")
    runner.test(test_module="hacklet.training", hdl_toplevel="hacklet_bench", build_dir=folder / "sim_build",
                test_dir=folder, extra_env={CONFIG_VARIABLE: str(config_path)},
                results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    if not result_path.exists():
        raise RuntimeError(f"the training simulation wrote no result, see {folder / 'sim.log'}")
    data = json.loads(result_path.read_text())
    if "error" in data:
        raise RuntimeError(f"the training simulation failed: {data['error']}")
    trace = [{key: np.array(value) if isinstance(value, list) else value for key, value in row.items()}
             for row in data["trace"]]
    return TrainingResult(
        ready=bool(data["ready"]),
        flags=int(data["flags"]),
        trim=np.array(data["trim"], dtype=int),
        ref_code=np.array(data["ref_code"], dtype=int),
        trace=trace,
        words=int(data["words"]),
        timed_out=bool(data["timed_out"]),
        registers_agree=bool(data["registers_agree"]),
        cpu_seconds=(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
        folder=folder,
    )


def load_pairs(path):
    data = np.load(path)
    return [PairModel(data["steps"][index], data[f"cursors{index}"], int(data["main"][index]))
            for index in range(PAIRS)]


def plot_trace(result, path):
    """Steps and trim codes of every segment against the trim pass."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not result.trace:
        raise ValueError("the result holds no trim pass")
    figure, (steps_axis, codes_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    passes = np.arange(1, len(result.trace) + 1, dtype=float)
    steps = np.array([row["steps_mv"] for row in result.trace], dtype=float)
    codes = np.array([row["codes"] for row in result.trace], dtype=float)

    # break the lines where the next group starts
    groups = np.array([row["group"] for row in result.trace])
    breaks = np.flatnonzero(np.diff(groups)) + 1
    passes = np.insert(passes, breaks, np.nan)
    steps = np.insert(steps, breaks, np.nan, axis=0)
    codes = np.insert(codes, breaks, np.nan, axis=0)
    for pair in range(2):
        for segment in range(3):
            label = f"{('first', 'second')[pair]} pair, step {segment + 1}"
            steps_axis.plot(passes, steps[:, pair, segment], marker=".", label=label)
            codes_axis.plot(passes, codes[:, pair, segment], marker=".")
    targets = np.insert(np.array([row["target_mv"] for row in result.trace], dtype=float), breaks, np.nan)
    steps_axis.plot(passes, targets, "k--", label="target")
    steps_axis.set_ylabel("step, mV (mean of 6 slicers)")
    steps_axis.legend(fontsize=7, ncol=2)
    codes_axis.set_ylabel("trim code")
    codes_axis.set_xlabel("trim pass (groups in turn)")
    for row_index in range(1, len(result.trace)):
        if result.trace[row_index]["group"] != result.trace[row_index - 1]["group"]:
            steps_axis.axvline(row_index + 0.5, color="0.8")
            codes_axis.axvline(row_index + 0.5, color="0.8")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


# cocotb test, run inside Icarus by train()

try:
    import cocotb
    from cocotb.triggers import FallingEdge
except ImportError:
    cocotb = None


async def write_register(dut, address, value):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_word)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk_word)
    dut.reg_addr.value = address
    await FallingEdge(dut.clk_word)
    await FallingEdge(dut.clk_word)
    return dut.reg_rdata.value.to_unsigned()


async def bring_up_body(dut, config):
    pairs = load_pairs(config["pairs"])
    frozen = tuple(config["frozen"]) if config["frozen"] is not None else None
    receiver = Receiver(pairs, seed=config["seed"], noise_mv=config["noise_mv"], offset_mv=config["offset_mv"],
                        frozen=frozen, late_words=config["late_words"])
    trim_unit = dut.dut.u_level_trim
    group_signal = dut.dut.u_sequencer.group

    # reset with every input known
    dut.rst_n.value = 0
    dut.tx_word.value = 0
    dut.decision.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk_word)
    dut.rst_n.value = 1

    # Optional limits, then a restart so that they apply. The port ignores writes until the
    # reset synchroniser has released the logic, two words after rst_n.
    if config["registers"]:
        for _ in range(3):
            await FallingEdge(dut.clk_word)
        for address, value in config["registers"].items():
            await write_register(dut, int(address), value)
        await write_register(dut, 0x00, 1)

    trace = []
    words = 0
    timed_out = True
    last_sent = last_decision = None
    trim = ref_code = symbols = None
    dut._log.info("bring-up started")
    while words < config["max_words"]:
        await FallingEdge(dut.clk_word)
        words += 1
        status = dut.status.value.to_unsigned()

        # read the codes only when they moved
        if status >> 10 & 1 or trim is None:
            trim = unpack_fields(dut.trim.value.to_unsigned(), (PAIRS, 3), 6)
            ref_code = unpack_fields(dut.ref_code.value.to_unsigned(), (PAIRS, SLICERS), 9, signed=True)
        sent = dut.sent.value.to_unsigned()
        if sent != last_sent:
            last_sent = sent
            symbols = symbols_of(sent)

        decision = pack_decisions(receiver.step(symbols, trim, ref_code))
        if decision != last_decision:
            dut.decision.value = decision
            last_decision = decision

        # record each trim pass
        if status >> 9 & 1:
            group = group_signal.value.to_unsigned()
            steps = unpack_fields(trim_unit.step_sum.value.to_unsigned(), (2, 3), 17, signed=True) / 96
            target = unpack_fields(trim_unit.target.value.to_unsigned(), (1,), 18, signed=True)[0] / 192
            trace.append({
                "group": int(group),
                "pairs": [2 * int(group), 2 * int(group) + 1],
                "pass": int(trim_unit.pass_count.value.to_unsigned()),
                "steps_mv": steps.tolist(),
                "target_mv": float(target),
                "codes": trim[2 * group:2 * group + 2].tolist(),
            })
            dut._log.info(f"group {group} pass {trace[-1]['pass']}: steps {np.round(steps, 2).tolist()} mV, "
                          f"target {target:.2f} mV, codes {trim[2 * group:2 * group + 2].tolist()}")

        if status & 0x1FF:
            timed_out = False
            break

    # read back a few registers through the port
    final_trim = unpack_fields(dut.trim.value.to_unsigned(), (PAIRS, 3), 6)
    final_ref = unpack_fields(dut.ref_code.value.to_unsigned(), (PAIRS, SLICERS), 9, signed=True)
    registers_agree = (await read_register(dut, 0x02) == dut.flags.value.to_unsigned()
                       and await read_register(dut, 0x20 + 4 * 5 + 1) == final_trim[5][1]
                       and await read_register(dut, 0x40 + 8 * 6 + 4) == final_ref[6][4] & 0xFFFF)

    return {
        "registers_agree": bool(registers_agree),
        "ready": int(dut.ready.value),
        "flags": dut.flags.value.to_unsigned(),
        "trim": unpack_fields(dut.trim.value.to_unsigned(), (PAIRS, 3), 6).tolist(),
        "ref_code": unpack_fields(dut.ref_code.value.to_unsigned(), (PAIRS, SLICERS), 9, signed=True).tolist(),
        "trace": trace,
        "words": words,
        "timed_out": timed_out,
    }


if cocotb is not None:
    @cocotb.test()
    async def bring_up(dut):
        config = json.loads(Path(os.environ[CONFIG_VARIABLE]).read_text())
        started = time.process_time()
        try:
            result = await bring_up_body(dut, config)
        except Exception as error:
            Path(config["result"]).write_text(json.dumps({"error": repr(error)}))
            raise
        dut._log.info(f"ended after {result['words']} words, ready {result['ready']}, flags {result['flags']:#04x}, "
                      f"{time.process_time() - started:.1f} s")
        Path(config["result"]).write_text(json.dumps(result))
