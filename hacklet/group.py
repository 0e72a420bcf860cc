"""Group decks"""

import os
import resource
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from hacklet import prbs, spice

CELLS = [
    "tx_clock_buffer", "tx_clock_phase", "tx_mux4", "tx_driver", "tx_odt", "tx_cm_switch", "tx_bias",
    "rx_termination", "rx_bias", "rx_data_buffer", "rx_delay_match", "rx_clock_buffer", "rx_cml_to_cmos", "rx_slicer",
]
LEVELS = ["tx_pair", "tx_group", "rx_group", "lane"]
PAIRS = ("a", "b")

UI = 125e-12
FRAME = 4 * UI
EDGE = 20e-12
SOURCE_OHMS = 100
FIRST_EDGE = 100e-12
DATA_LAUNCH = 50e-12
REFERENCE_CURRENT = 100e-6
MIDSCALE = 32

# tx_clock_phase: 128 codes through one clock period, and the code of every group deck
PHASE_CODES = 128
PHASE_REFERENCE = 0

# code of the settled run, which holds the clocks: code 32 passes the quadrature clock alone, so the
# current switches follow the held ck4, while the in-phase clock, the xor of q0 and q1, stays out
HELD_PHASE = 32

# PRBS run
SETTLE = 3e-9
SECOND_PAIR_OFFSET = 64
REF_RAMP = (0.5e-9, 1.5e-9)

# slicers on ck and on ckb
EDGES = "rf"

# CI starts all 30 jobs of the spec group at once on the 8 cores and 24 GiB, and a deck takes about 40 MB,
# so a bench keeps 3 decks running and the benches that end last still fill the cores.
WORKERS = 3


def cpu_children():
    """CPU seconds of this process, of every simulator it has waited for and of the shared runs it took."""
    total = spice.taken_cpu()
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def pulse(name, node, rising, period):
    """A 50 % CMOS clock with rising edges centred at rising + n * period, in its steady phase from t = 0."""
    width = period / 2 - EDGE
    high_at_start = (0 - rising) % period < period / 2
    first = (rising + period / 2) % period if high_at_start else rising % period
    low, high = ("{vdd}", "0") if high_at_start else ("0", "{vdd}")
    start = first - EDGE / 2
    return (f"V{name} {name}_source 0 PULSE({low} {high} {start:.4g} {EDGE:.3g} {EDGE:.3g} {width:.4g} {period:.4g})\n"
            f"R{name} {name}_source {node} {SOURCE_OHMS}\n")


def pwl(name, node, times, values, vdd):
    """A CMOS bit stream whose edges are centred on the given times."""
    points = [(0.0, values[0])]
    for time, old, new in zip(times, values[:-1], values[1:]):
        if new != old:
            points += [(time - EDGE / 2, old), (time + EDGE / 2, new)]
    text = " ".join(f"{t:.5g} {v * vdd:.4g}" for t, v in points)
    return f"V{name} {name}_source 0 PWL({text})\nR{name} {name}_source {node} {SOURCE_OHMS}\n"


def data_sources(levels_by_pair, vdd):
    """Bench sources for the mux inputs, each word launched DATA_LAUNCH after its ck0 edge."""
    text = ""
    for pair, levels in levels_by_pair.items():
        words = len(levels) // 4
        msb, lsb = prbs.bits_from_levels(np.asarray(levels[: 4 * words]))
        times = [FIRST_EDGE + n * FRAME + DATA_LAUNCH for n in range(1, words)]
        for slot in range(4):
            for kind, bits in (("msb", msb), ("lsb", lsb)):
                name = f"{pair}_{kind}{slot}"
                text += pwl(name, name, times, [int(b) for b in bits[slot::4]], vdd)
    return text


def trim_lines(codes):
    text = ""
    for pair in PAIRS:
        for segment in (1, 2, 3):
            code = codes[pair][segment - 1]
            for bit in range(6):
                level = "vdd_tx" if (code >> bit) & 1 else "vss_tx"
                text += f"Rtrim_{pair}{segment}_{bit} {pair}_trim{segment}_{bit} {level} {SOURCE_OHMS}\n"
    return text


def phase_lines(code):
    """Static pins of the group's tx_clock_phase code, driven as the logic's outputs are."""
    if int(code) != code or not 0 <= code < PHASE_CODES:
        raise ValueError(f"phase code must be 0 to {PHASE_CODES - 1}, got {code!r}")
    text = ""
    for bit in range(7):
        level = "vdd_tx" if (int(code) >> bit) & 1 else "vss_tx"
        text += f"Rphase_{bit} phase{bit} {level} {SOURCE_OHMS}\n"
    return text


def reference_lines(thresholds, common_mode, vdd, ramp=False):
    """Reference thresholds of the six slicers of each pair, DC at the slicers' common mode.

    thresholds[pair] holds six values in volts: thresholds 1 to 3 of the ck slicers, then of the ckb ones.
    With ramp, each starts at vdd / 2, as in the levels run, and moves to its threshold over REF_RAMP,
    so the PRBS run solves the same operating point as the levels run.
    """
    text = ""
    for pair in PAIRS:
        values = np.asarray(thresholds[pair], dtype=float)
        if values.shape != (6,) or not np.all(np.isfinite(values)):
            raise ValueError(f"pair {pair}: six finite thresholds needed, got {values}")
        for index, threshold in enumerate(values):
            name = f"{pair}_ref{index % 3 + 1}{EDGES[index // 3]}"
            for side, sign in (("p", 1), ("n", -1)):
                value = common_mode[pair] + sign * threshold / 2
                source = f"{value:.5f}"
                if ramp:
                    source = f"PWL(0 {vdd / 2:.5f} {REF_RAMP[0]:.4g} {vdd / 2:.5f} {REF_RAMP[1]:.4g} {value:.5f})"
                text += f"V{name}{side} {name}{side} 0 {source}\n"
    return text


def lane_instance(delay_trim, wire_tx=1.0):
    bits = lambda p: " ".join(f"{p}_msb{i}" for i in range(4)) + " " + " ".join(f"{p}_lsb{i}" for i in range(4))
    trims = lambda p: " ".join(f"{p}_trim{k}_{b}" for k in (1, 2, 3) for b in range(6))
    refs = lambda p: " ".join(f"{p}_ref{k}{e}{s}" for e in "rf" for k in (1, 2, 3) for s in "pn")
    qs = lambda p: " ".join(f"{p}_q{k}{e}" for e in "rf" for k in (1, 2, 3))
    return (f"Xlane vdd_tx vss_tx vdd_rx 0 ck0 ck90 ck180 ck270 ck4 ck4b iref\n"
            f"+ {bits('a')} {bits('b')}\n+ {trims('a')}\n+ {trims('b')}\n"
            f"+ {' '.join(f'phase{bit}' for bit in range(7))}\n"
            f"+ iref_rx\n"
            f"+ {refs('a')}\n+ {refs('b')}\n+ {qs('a')} {qs('b')}\n"
            f"+ a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2\n"
            f"+ a_padp a_padn b_padp b_padn a_rxp a_rxn b_rxp b_rxn lane"
            + ("" if delay_trim is None else f" delay_trim={delay_trim}")
            + ("\n" if wire_tx == 1 else f" wire_tx={wire_tx:g}\n"))


# Ways to find the group's operating point, in the order they are tried. At ff_cold the group solves by
# only some of them, and which one depends on the deck, so a run whose operating point fails is made again
# with the next. The last lowers the shunt on every node to 1 Gohm, 0.7 nA at most.
OP_START = (
    ".option noopiter rshunt=1e10",
    ".option rshunt=1e10 itl1=1000",
    ".option noopiter rshunt=1e9",
)
# largest transient time step, and the finer one a run falls back to
# A 3 ps step cut the tt lane's CPU time by about a quarter against 2 ps and moved its worst eye by 1.6 mV.
MAX_STEP = 3e-12
FINE_STEP = 2e-12

# The step collapse at ff_cold is numerical and took 19 of the 26 feedthrough and clock decks in CI, so
# every group transient there starts at the fine step rather than losing its 3 ps run first.
FINE_START = ("ff_cold",)

OP_FAILED = ("operating point could not be simulated", "Transient op failed", "source stepping failed")

# linear solver of the lane's and the model's transient decks and of the wire runs
# KLU runs these decks in about two thirds of Sparse's CPU time, on the same time points, with waveforms
# within 2 mV of Sparse's and the same lane figures. Its default pivot threshold of 1e-3 lost the PRBS
# deck's time step at ff_cold; a threshold of 1e-2 keeps it. The settled runs stay on Sparse, whose gmin stepping there takes a seventh of KLU's time.
SOLVER = ".option klu pivrel=1e-2"

# decks of this process's run that needed a later operating-point way or the finer step, by name
FALLBACKS = {}
FALLBACK_LOCK = threading.Lock()


def note_fallback(path, what):
    with FALLBACK_LOCK:
        FALLBACKS.setdefault(Path(path).name, []).append(what)


def print_fallbacks():
    """Print the count of decks that fell back, and each deck with what it needed."""
    with FALLBACK_LOCK:
        for name, needed in FALLBACKS.items():
            print(f"fell back: {name} ({', '.join(needed)})")
        print(f"deck_fallbacks = {len(FALLBACKS)}")


def largest_step(corner):
    return FINE_STEP if corner in FINE_START else MAX_STEP


def step_of(setup):
    """Largest transient step of a setup's decks, as written on the .tran line."""
    return f"{setup.get('step', MAX_STEP) * 1e12:g}p"


def run_deck(path, folder, timeout=3600):
    """Run a group deck, trying each way of finding its operating point in turn."""
    path = Path(path)
    text = path.read_text()
    if OP_START[0] not in text:
        raise spice.SimulationError(f"{path}: no operating-point option line to vary")
    for attempt, start in enumerate(OP_START):
        variant = text.replace(OP_START[0], start)
        if attempt > 0:
            # node sets from the bias loops steer plain Newton wrong at ff_cold, so later tries go without
            variant = "\n".join(line for line in variant.splitlines() if not line.startswith(".nodeset")) + "\n"
        path.write_text(variant)
        try:
            text = run_transient(path, folder, timeout)
            if attempt > 0:
                note_fallback(path, f"operating-point way {attempt + 1} of {len(OP_START)}")
            return text
        except spice.SimulationError:
            log = Path(folder) / (path.stem + ".log")
            failed_op = log.is_file() and any(marker in log.read_text() for marker in OP_FAILED)
            if not failed_op or attempt == len(OP_START) - 1:
                raise
            print(f"{path.name}: no operating point with '{start}', trying '{OP_START[attempt + 1]}'", flush=True)


def run_transient(path, folder, timeout):
    """Run a deck at its largest time step, and again at the finer one if a 3 ps step collapses."""
    try:
        return spice.run(path, folder, timeout=timeout)
    except spice.SimulationError:
        log = Path(folder) / (path.stem + ".log")
        text = path.read_text()
        coarse = f" 0 {MAX_STEP * 1e12:g}p\n"
        if not (log.is_file() and transient_collapsed(log.read_text()) and coarse in text):
            raise
        print(f"{path.name}: time step collapsed at {MAX_STEP * 1e12:g} ps, running again at "
              f"{FINE_STEP * 1e12:g} ps", flush=True)
        path.write_text(text.replace(coarse, f" 0 {FINE_STEP * 1e12:g}p\n"))
        note_fallback(path, f"{FINE_STEP * 1e12:g} ps step")
        return spice.run(path, folder, timeout=timeout)


def transient_collapsed(log):
    """Whether a run found its operating point and then lost its time step.

    A failed operating point can end in the same message from ngspice's transient start-up, and that
    one is for the next way of finding the operating point, not for a finer step.
    """
    solved = "Initial Transient Solution" in log and not any(marker in log for marker in OP_FAILED)
    return solved and "Timestep too small" in log


BIAS_DECK = """* bias operating point
.include {header}
.param wire={wire}
.include {netlist}
Vdd vdd 0 {{vdd}}
Iref vdd iref {current:g}
Xtxbias vdd 0 iref nbias tx_bias
{receiver}.control
op
wrdata bias.txt all
.endc
.end
"""
RECEIVER_BIAS = """Iref_rx vdd iref_rx {current:g}
Xrxbias vdd 0 iref_rx nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock rx_bias
"""
RECEIVER_LINES = ("buffer_a", "buffer_b", "delay_a", "delay_b", "clock")


def bias_nodesets(setup, folder, transmitter="xlane.xtx.", receiver="xlane.xrx.", places=5):
    """Node sets for the bias loops, from their own operating point at the corner.

    The group's operating point failed at ff_cold from a guess with the tx_bias amplifier off, while the
    bias blocks alone solve at once. Their loads on the bias lines are gates, so the same voltages hold in
    the bench. transmitter and receiver are the paths of the blocks that hold tx_bias and rx_bias in the
    bench's deck, and receiver None leaves rx_bias out.
    """
    folder = Path(folder)
    path = folder / "bias.sp"
    extra = "" if receiver is None else RECEIVER_BIAS.format(current=REFERENCE_CURRENT)
    path.write_text(BIAS_DECK.format(header=setup["header"], wire=setup.get("wire", 1), netlist=setup["netlist"],
                                     current=REFERENCE_CURRENT, receiver=extra))
    spice.run(path, folder, timeout=600)
    try:
        table = spice.read_table(folder / "bias.txt")
    except ValueError as error:
        raise spice.SimulationError(f"{folder / 'bias.txt'}: unreadable ({error})") from error

    # map each node of the bias deck to its path in the bench
    names = {"iref": "iref", "nbias": f"{transmitter}nbias"}
    prefixes = {"xtxbias.": f"{transmitter}xbias."}
    if receiver is not None:
        names["iref_rx"] = "iref_rx"
        names.update({f"nbias_{line}": f"{receiver}nbias_{line}" for line in RECEIVER_LINES})
        prefixes["xrxbias."] = f"{receiver}xbias."
    sets = []
    for name, values in table.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if "#" in node:
            continue
        prefix = next((key for key in prefixes if node.startswith(key)), None)
        if prefix is not None:
            target = prefixes[prefix] + node[len(prefix):]
        elif node in names:
            target = names[node]
        else:
            continue
        if values.size != 1 or not np.isfinite(values[0]):
            raise spice.SimulationError(f"bias operating point: {node} is not one finite value")
        sets.append(f".nodeset v({target})={values[0]:.{places}f}")
    if not any(line.startswith(f".nodeset v({transmitter}nbias)=") for line in sets):
        raise spice.SimulationError(f"bias operating point: no nbias in {folder / 'bias.txt'}")
    needed = 3 + len(RECEIVER_LINES) if receiver is not None else 2
    if len(sets) < needed:
        raise spice.SimulationError(f"bias operating point gave only {len(sets)} nodes")
    return sets


def group_netlist(title, setup, stimulus):
    """A group deck up to its analysis: the lane, its supplies, the stimulus and the operating-point options."""
    return f"""* {title}
.include {setup['header']}
.param wire={setup['wire']}
.include {setup['netlist']}
{''.join(f'.include {path}' + chr(10) for path in setup['levels'])}
* supplies; the transmitter's ground return carries every current it draws
Vtx vdd_tx 0 {{vdd}}
Vtxgnd vss_tx 0 0
Vrx vdd_rx 0 {{vdd}}

* bias references
Iref vdd_tx iref {REFERENCE_CURRENT}
Iref_rx vdd_rx iref_rx {REFERENCE_CURRENT}

{lane_instance(setup['delay_trim'], setup.get('wire_tx', 1.0))}
{phase_lines(setup.get('phase', PHASE_REFERENCE))}
{stimulus}
* operating point: gmin stepping from the bias loops' node sets, then source stepping
* The inner nodes of a trim stack whose enable is off float, which made the operating point hang at ff_cold,
* so every node gets 10 Gohm to ground, 70 pA at most, far below any current the blocks carry.
{OP_START[0]}
{setup.get('nodesets', '')}"""


def deck(title, setup, stimulus, stop, outputs):
    probes = " ".join(outputs)
    return group_netlist(title, setup, stimulus) + f"""{SOLVER}
.save {probes}
.tran 1p {stop:.4g} 0 {step_of(setup)}
.control
run
wrdata {title.split()[0]}.txt {probes}
.endc
.end
"""


def run_workers(work, items, workers=None):
    """Call work on every item in worker threads, WORKERS at once unless told, and return the results in order.

    Each worker runs its ngspice as a child of this process, so cpu_children counts it. The first error
    is raised once the running calls have ended, and the calls not yet started are dropped.
    """
    items = list(items)
    with pool(workers) as executor:
        futures = [executor.submit(work, item) for item in items]
        return [future.result() for future in futures]


@contextmanager
def pool(workers=None):
    """Worker threads for decks, for benches whose decks wait on others."""
    executor = ThreadPoolExecutor(max_workers=workers or WORKERS)
    try:
        yield executor
    except BaseException:
        executor.shutdown(cancel_futures=True)
        raise
    finally:
        executor.shutdown()


def run_folder(parent, name):
    """A run folder of its own for one deck."""
    return spice.prepare(Path(parent) / name)


def clock_sources():
    text = ""
    for k, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        text += pulse(name, name, FIRST_EDGE + k * UI, FRAME)
    text += pulse("ck4", "ck4", FIRST_EDGE + UI / 2, 2 * UI)
    text += pulse("ck4b", "ck4b", FIRST_EDGE + UI / 2 + UI, 2 * UI)
    return text


SLICE_PROBES = ["v(a_slicep)", "v(a_slicen)", "v(b_slicep)", "v(b_slicen)"]
CLOCK_PROBES = ["v(ck)", "v(ckb)"]
Q_PROBES = [f"v({p}_q{k}{e})" for p in PAIRS for e in "rf" for k in (1, 2, 3)]
PAD_PROBES = ["v(a_padp)", "v(a_padn)", "v(b_padp)", "v(b_padn)", "v(a_rxp)", "v(a_rxn)", "v(cm1)", "v(cm2)"]

# ground return of each transmitter block in the lane's PRBS deck, by sense sources that
# sensed_levels puts into copies of tx_group and tx_pair
SENSED_INSTANCES = {"tx_pair": ("mux", "driver"), "tx_group": ("bias", "clock", "phase", "cma", "cmb")}
BLOCK_GROUNDS = {
    "tx_driver": ("xa.vgnd_driver", "xb.vgnd_driver"),
    "tx_mux4": ("xa.vgnd_mux", "xb.vgnd_mux"),
    "tx_clock_buffer": ("vgnd_clock",),
    "tx_clock_phase": ("vgnd_phase",),
    "tx_cm_switch": ("vgnd_cma", "vgnd_cmb"),
    "tx_bias": ("vgnd_bias",),
}
GROUND_PROBES = {block: [f"i(v.xlane.xtx.{source})" for source in sources] for block, sources in BLOCK_GROUNDS.items()}
GROUND_COLUMNS = [name for names in GROUND_PROBES.values() for name in names]


def sensed_text(text, instances):
    """A level's netlist with each named instance's ground pin returned through a 0 V source of its own."""
    lines = text.splitlines()
    for name in instances:
        matches = [index for index, line in enumerate(lines) if line.split()[:3] == [f"X{name}", "vdd", "vss"]]
        if len(matches) != 1:
            raise spice.SimulationError(f"expected one instance X{name} with its ground on vss, found {len(matches)}")
        words = lines[matches[0]].split()
        words[2] = f"vss_{name}"
        lines[matches[0]] = " ".join(words)
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(ends) != 1:
        raise spice.SimulationError(f"expected one .ends, found {len(ends)}")
    sources = [f"Vgnd_{name} vss_{name} vss 0" for name in instances]
    return "\n".join(lines[:ends[0]] + ["* ground return of each block, for the energy by block"] + sources
                     + lines[ends[0]:]) + "\n"


def sensed_levels(setup, folder):
    """The setup with copies of tx_pair and tx_group whose blocks return their ground through sense sources.

    Only the PRBS deck reads the blocks' currents, so the other decks keep the netlists as drawn.
    """
    levels, sensed = [], set()
    for path in setup["levels"]:
        path = Path(path)
        if path.stem in SENSED_INSTANCES:
            copy = Path(folder) / f"{path.stem}_sensed.sp"
            copy.write_text(sensed_text(path.read_text(), SENSED_INSTANCES[path.stem]))
            sensed.add(path.stem)
            path = copy
        levels.append(path)
    if sensed != set(SENSED_INSTANCES):
        raise spice.SimulationError("the setup's levels lack tx_pair or tx_group")
    return {**setup, "levels": levels}


def header_and_netlist(corner, folder, cells, behavioural=()):
    """The corner's header and the cells' netlist, from signoff or written from the tree into folder."""
    circuits = spice.ROOT / "circuits"
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None:
        header = folder / "header.spice"
        header.write_text(spice.header_text(corner))
    if netlist is None or behavioural:
        netlist = folder / "cells.spice"
        parts = []
        for cell in cells:
            source = circuits / "behavioural" / f"{cell}.sp" if cell in behavioural else circuits / f"{cell}.sp"
            if not source.is_file():
                raise spice.SimulationError(f"no netlist for {cell} at {source}")
            parts.append(source.read_text())
        netlist.write_text("\n".join(parts))
    return header, netlist


def setup_for(corner, folder, behavioural, wire_tx, delay_trim, channel=None):
    """Header, cells and levels above them, from signoff or from the tree, on the tree's channel or another."""
    circuits = spice.ROOT / "circuits"
    header, netlist = header_and_netlist(corner, folder, CELLS, behavioural)
    levels = [Path(channel or circuits / "channel_pair.sp").resolve()] + [circuits / f"{name}.sp" for name in LEVELS]
    for path in levels:
        if not path.is_file():
            raise spice.SimulationError(f"missing {path}")
    setup = {"header": header, "netlist": netlist, "levels": levels, "wire": 1.0, "wire_tx": wire_tx,
             "delay_trim": delay_trim, "step": largest_step(corner)}
    setup["nodesets"] = "".join(f"{line}\n" for line in bias_nodesets(setup, folder))
    return setup

