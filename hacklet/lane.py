"""Lane bench"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from hacklet import measure, prbs, spice, span

CELLS = [
    "tx_clock_buffer", "tx_mux4", "tx_driver", "tx_odt", "tx_cm_switch", "tx_bias",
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
BIT_RATE = 32e9
REFERENCE_CURRENT = 100e-6
MIDSCALE = 32

# PRBS run
SETTLE = 3e-9
SETTLE_LEVELS_RUN = 5e-9
SECOND_PAIR_OFFSET = 64
PREAMBLE = 8
REF_RAMP = (0.5e-9, 1.5e-9)
# The slicer's clock-to-q is at most 41 ps with 5 mV of overdrive (rx_slicer_overdrive at ss_hot), so the
# decisions are read 100 ps after each edge and 127 symbols fit in a 19 ns run.
READ_AFTER_EDGE = 100e-12
EDGES = "rf"

# levels run: level 3, then 0, 1, 2, 3, each held for HOLD
HOLD = 1.0e-9
FIRST_HOLD = 1e-9
LEVEL_WINDOW = 0.4e-9
MAX_LATENCY = 1.6e-9


def cpu_children():
    """CPU seconds of this process and of every simulator it has waited for."""
    total = 0.0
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

OP_FAILED = ("operating point could not be simulated", "Transient op failed", "source stepping failed")

# decks of this process's run that needed a later operating-point way or the finer step, by name
FALLBACKS = {}


def note_fallback(path, what):
    FALLBACKS.setdefault(Path(path).name, []).append(what)


def print_fallbacks():
    """Print the count of decks that fell back, and each deck with what it needed."""
    for name, needed in FALLBACKS.items():
        print(f"fell back: {name} ({', '.join(needed)})")
    print(f"deck_fallbacks = {len(FALLBACKS)}")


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
    """Run a deck at the lane's largest time step, and again at the finer one if the step collapses."""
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
Iref vdd iref {current}
Iref_rx vdd iref_rx {current}
Xtxbias vdd 0 iref nbias tx_bias
Xrxbias vdd 0 iref_rx nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock rx_bias
.control
op
wrdata bias.txt all
.endc
.end
"""


def bias_nodesets(setup, folder):
    """Node sets for the two bias loops, from their own operating point at the corner.

    The group's operating point failed at ff_cold from a guess with the tx_bias amplifier off, while the
    bias blocks alone solve at once. Their loads on nbias are gates, so the same voltages hold in the group.
    """
    path = Path(folder) / "bias.sp"
    path.write_text(BIAS_DECK.format(header=setup["header"], wire=setup["wire"], netlist=setup["netlist"],
                                     current=REFERENCE_CURRENT))
    spice.run(path, folder, timeout=600)
    table = spice.read_table(Path(folder) / "bias.txt")
    names = {"iref": "iref", "iref_rx": "iref_rx", "nbias": "xlane.xtx.nbias"}
    names.update({f"nbias_{line}": f"xlane.xrx.nbias_{line}"
                  for line in ("buffer_a", "buffer_b", "delay_a", "delay_b", "clock")})
    sets = []
    for name, values in table.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if node.startswith("xtxbias."):
            target = "xlane.xtx.xbias." + node[len("xtxbias."):]
        elif node.startswith("xrxbias."):
            target = "xlane.xrx.xbias." + node[len("xrxbias."):]
        elif node in names:
            target = names[node]
        else:
            continue
        if not np.isfinite(values[0]):
            raise spice.SimulationError(f"bias operating point: {node} is {values[0]}")
        sets.append(f"v({target})={values[0]:.5f}")
    if len(sets) < 8:
        raise spice.SimulationError(f"bias operating point gave only {len(sets)} nodes")
    return "".join(f".nodeset {item}\n" for item in sets)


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
{stimulus}
* operating point: gmin stepping from the bias loops' node sets, then source stepping
* The inner nodes of a trim stack whose enable is off float, which made the operating point hang at ff_cold,
* so every node gets 10 Gohm to ground, 70 pA at most, far below any current the blocks carry.
{OP_START[0]}
{setup.get('nodesets', '')}"""


def deck(title, setup, stimulus, stop, outputs):
    probes = " ".join(outputs)
    return group_netlist(title, setup, stimulus) + f""".save {probes}
.tran 1p {stop:.4g} 0 {MAX_STEP * 1e12:g}p
.control
run
wrdata {title.split()[0]}.txt {probes}
.endc
.end
"""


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


def run_levels(setup, vdd, codes, folder):
    """Hold each level on both pairs and read the settled levels at the slicer input."""
    order = [3, 0, 1, 2, 3]
    holds = [FIRST_HOLD] + [HOLD] * 4
    symbols_per = [int(round(h / UI)) for h in holds]
    levels = np.concatenate([np.full(n, level) for level, n in zip(order, symbols_per)])
    launch = FIRST_EDGE + FIRST_HOLD + DATA_LAUNCH
    stop = launch + 4 * HOLD + MAX_LATENCY
    levels = np.concatenate([levels, np.full(int(stop / UI) + 8, 3)])
    stimulus = clock_sources() + data_sources({p: levels for p in PAIRS}, vdd) + trim_lines(codes)
    stimulus += reference_lines({p: [0.0] * 6 for p in PAIRS}, {p: vdd / 2 for p in PAIRS}, vdd)
    text = deck("levels run", setup, stimulus, stop, SLICE_PROBES)
    path = folder / "levels.sp"
    path.write_text(text)
    print(f"levels run: {stop * 1e9:.1f} ns", flush=True)
    run_deck(path, folder)
    columns = measure.load_columns(folder / "levels.txt", SLICE_PROBES)
    time = columns[0]

    results = {}
    for index, pair in enumerate(PAIRS):
        positive, negative = columns[1 + 2 * index], columns[2 + 2 * index]
        try:
            results[pair] = settled_levels(time, positive - negative, (positive + negative) / 2, launch)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pair {pair}: {error}") from error
        print(f"pair {pair}: levels {np.round(results[pair]['levels'] * 1e3, 1)} mV, "
              f"latency {results[pair]['latency'] * 1e12:.0f} ps, common mode {results[pair]['common_mode']:.3f} V",
              flush=True)
    return results


def settled_levels(time, diff, common, launch):
    """Levels 0 to 3 after a held level 3, each held for HOLD from launch, read at the slicer input.

    The mux flops start from whatever state the operating point gave them, so the slicer input
    shows a few stale symbols before the held level 3 arrives. The level 3 to 0 step is therefore
    found as the last fall through half the final level 3, which the steps 0, 1, 2, 3 after it
    never cross downwards, and level 3 is read just before that fall.
    """
    final = measure.mean_over(time, diff, time[-1] - LEVEL_WINDOW, time[-1])
    if final <= 0:
        raise measure.MeasurementError(f"the final level 3 reads {final * 1e3:.1f} mV")
    falls = measure.crossings(time, diff, final / 2, "fall")
    falls = falls[falls > launch]
    if falls.size == 0:
        raise measure.MeasurementError("no level 3 to 0 transition at the slicer input")
    latency = falls[-1] - launch
    if latency > MAX_LATENCY - 0.2e-9:
        raise measure.MeasurementError(f"latency {latency * 1e12:.0f} ps is beyond the run")
    top = measure.mean_over(time, diff, falls[-1] - 0.35e-9, falls[-1] - 0.05e-9)
    if top <= final / 2:
        raise measure.MeasurementError(f"level 3 reads {top * 1e3:.1f} mV before the first transition")

    # settled level at the end of each hold
    settled = []
    for step in range(4):
        end = launch + (step + 1) * HOLD + latency
        settled.append(measure.mean_over(time, diff, end - LEVEL_WINDOW, end))
    settled = np.array(settled)
    if not np.all(np.diff(settled) > 0):
        raise measure.MeasurementError(f"levels at the slicer input are not monotonic: {np.round(settled * 1e3, 1)} mV")
    return {
        "levels": settled,
        "thresholds": (settled[:-1] + settled[1:]) / 2,
        "common_mode": measure.mean_over(time, common, launch, launch + 4 * HOLD),
        "latency": latency,
    }


def run_prbs(setup, vdd, codes, thresholds, common_mode, folder, settle=SETTLE, ramp=False):
    """Send Gray-coded PRBS7 on both pairs and decode both clock edges."""
    stop = settle + prbs.PERIOD * UI + READ_AFTER_EDGE + 20e-12
    count = int(np.ceil(stop / UI)) + 8
    sent = {"a": prbs.pattern(), "b": prbs.pattern(offset=SECOND_PAIR_OFFSET)}

    # start on a held level 3, whose operating point is known to converge
    preamble = np.full(PREAMBLE, 3)
    streams = {p: np.concatenate([preamble, np.resize(sent[p], count - PREAMBLE)]) for p in PAIRS}
    stimulus = clock_sources() + data_sources(streams, vdd) + trim_lines(codes)
    stimulus += reference_lines(thresholds, common_mode, vdd, ramp=ramp)
    probes = SLICE_PROBES + CLOCK_PROBES + Q_PROBES + PAD_PROBES + ["i(Vtxgnd)"]
    text = deck("prbs run", setup, stimulus, stop, probes)
    path = folder / "prbs.sp"
    path.write_text(text)
    print(f"prbs run: {stop * 1e9:.3f} ns, {prbs.PERIOD} symbols a pair checked", flush=True)
    run_deck(path, folder)
    columns = dict(zip(["time"] + probes, measure.load_columns(folder / "prbs.txt", probes)))
    results = evaluate(columns, sent, vdd, settle)
    results.update(step_ratios(columns, sent, results["expected"], results["instants"], settle))
    return results


def decisions(columns, pair, vdd, settle=SETTLE):
    """Levels decided at each sampling edge after the settling time, in time order, with each edge's clock."""
    time = columns["time"]
    edges = []
    for clock, edge in (("v(ck)", "r"), ("v(ckb)", "f")):
        for instant in measure.crossings(time, columns[clock], vdd / 2, "rise"):
            if settle <= instant and instant + READ_AFTER_EDGE <= time[-1]:
                edges.append((instant, edge))
    edges.sort()
    if len(edges) < prbs.PERIOD:
        raise measure.MeasurementError(f"pair {pair}: only {len(edges)} sampling edges after settling")
    edges = edges[: prbs.PERIOD]
    instants = np.array([instant for instant, _ in edges])
    thermometer = np.zeros((3, len(edges)), dtype=int)
    for k in (1, 2, 3):
        for edge in EDGES:
            picked = [i for i, (_, e) in enumerate(edges) if e == edge]
            read = measure.sample(time, columns[f"v({pair}_q{k}{edge})"], instants[picked] + READ_AFTER_EDGE)
            thermometer[k - 1, picked] = read > vdd / 2
    clocks = "".join(edge for _, edge in edges)
    return instants, prbs.levels_from_thermometer(*thermometer), clocks


def evaluate(columns, sent, vdd, settle=SETTLE):
    time = columns["time"]
    results = {"bit_errors": 0, "bits_checked": 0, "expected": {}, "clocks": {}, "instants": {}, "eyes": {}}
    eyes, sweeps = [], []
    offsets = np.arange(-UI, UI + 1e-13, 2e-12)
    for pair in PAIRS:
        instants, received, clocks = decisions(columns, pair, vdd, settle)
        alignment = measure.align(sent[pair], received)
        results["bit_errors"] += alignment.bit_errors
        results["bits_checked"] += alignment.bits_checked
        expected = np.roll(sent[pair], -alignment.lag)[: len(received)]
        results["expected"][pair] = expected
        results["clocks"][pair] = clocks
        results["instants"][pair] = instants
        diff = columns[f"v({pair}_slicep)"] - columns[f"v({pair}_slicen)"]
        heights = measure.eye_heights(measure.sample(time, diff, instants), expected)
        eyes.append(heights)
        results["eyes"][pair] = heights
        sweep = [min(measure.eye_heights(measure.sample(time, diff, instants + offset), expected))
                 for offset in offsets]
        sweeps.append(sweep)
        print(f"pair {pair}: lag {alignment.lag}, {alignment.bit_errors} errors in {alignment.bits_checked} bits, "
              f"eyes {np.round(np.array(heights) * 1e3, 1)} mV", flush=True)

        # find the span of common offsets with all six eyes open
        # A span that cannot be measured leaves its figures out, so that their rows fail while the
        # bit errors and eyes are still reported.
        try:
            results.setdefault("spans", {})[pair] = span.lane_span(time, diff, instants, expected, clocks)
        except measure.MeasurementError as error:
            print(f"pair {pair}: no timing span, {error}", flush=True)
    worst_sweep = np.min(np.array(sweeps), axis=0)
    results["eye_min_mv"] = float(np.min(eyes)) * 1e3
    results["eye_centre_offset_ps"] = float(offsets[np.argmax(worst_sweep)]) * 1e12
    results["eye_centre_mv"] = float(np.max(worst_sweep)) * 1e3
    results["span_figures"] = span.figures(results.get("spans", {}))

    # duty over the checked window
    window = time >= settle
    duties = np.concatenate([measure.duty_cycles(time[window], columns[c][window], vdd / 2) for c in CLOCK_PROBES])
    results["duty_min_pct"] = float(np.min(duties))
    results["duty_max_pct"] = float(np.max(duties))

    # energy over whole clock periods
    start = settle
    stop = start + np.floor((time[-1] - start - 0.1e-9) / (2 * UI)) * 2 * UI
    results["energy_pj_bit"] = measure.energy_pj_per_bit(time, columns["i(Vtxgnd)"], vdd, BIT_RATE, start, stop)
    return results


def setup_for(corner, folder, behavioural, wire_tx, delay_trim, channel=None):
    """Header, cells and levels above them, from signoff or from the tree, on the tree's channel or another."""
    circuits = spice.ROOT / "circuits"
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header is None:
        header = folder / "header.spice"
        header.write_text(spice.header_text(corner))
    if netlist is None or behavioural:
        netlist = folder / "cells.spice"
        parts = []
        for cell in CELLS:
            source = circuits / "behavioural" / f"{cell}.sp" if cell in behavioural else circuits / f"{cell}.sp"
            if not source.is_file():
                raise spice.SimulationError(f"no netlist for {cell} at {source}")
            parts.append(source.read_text())
        netlist.write_text("\n".join(parts))
    levels = [Path(channel or circuits / "channel_pair.sp").resolve()] + [circuits / f"{name}.sp" for name in LEVELS]
    for path in levels:
        if not path.is_file():
            raise spice.SimulationError(f"missing {path}")
    setup = {"header": header, "netlist": netlist, "levels": levels, "wire": 1.0, "wire_tx": wire_tx,
             "delay_trim": delay_trim}
    setup["nodesets"] = bias_nodesets(setup, folder)
    return setup


STEP_FIGURES = ("slicer_step_ratio", "pad_step_ratio") + tuple(
    f"{where}_step_ratio_{pair}" for where in ("slicer", "pad") for pair in PAIRS)


def step_ratios(columns, sent, expected, instants, settle=SETTLE):
    """Step ratios of the mean sampled levels at the slicer input and at the pads, each pair's and the worse."""
    from hacklet import steps

    missing = [name for name in SLICE_PROBES + PAD_PROBES[:4] if name not in columns]
    if missing:
        raise measure.MeasurementError(f"no column {missing} for the step ratios")
    time = columns["time"]
    figures = {}
    for pair in PAIRS:
        slicer = columns[f"v({pair}_slicep)"] - columns[f"v({pair}_slicen)"]
        pad = columns[f"v({pair}_padp)"] - columns[f"v({pair}_padn)"]
        try:
            middles, carried, latency, phase = steps.symbol_middles(time, pad, sent[pair], FIRST_EDGE, UI, settle,
                                                                    prbs.PERIOD, PREAMBLE)
            sampled = {"slicer": (measure.sample(time, slicer, instants[pair]), expected[pair]), "pad": (middles, carried)}
            for where, (values, levels) in sampled.items():
                means = steps.level_means(values, levels)
                figures[f"{where}_step_ratio_{pair}"] = steps.step_ratio(values, levels)
                print(f"pair {pair}: mean sampled levels at the {where} {np.round(means * 1e3, 1)} mV, "
                      f"steps {np.round(np.diff(means) * 1e3, 1)} mV", flush=True)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pair {pair}: {error}") from error
        print(f"pair {pair}: pad symbols {latency} UI after their slot, transitions {phase * 1e12:.0f} ps into the UI",
              flush=True)

    # keep the worse pair
    for where in ("slicer", "pad"):
        figures[f"{where}_step_ratio"] = steps.worst({p: figures[f"{where}_step_ratio_{p}"] for p in PAIRS})[1]
    return figures


def old_way(setup, vdd, folder, codes=None):
    """The first lane's procedure: a levels run sets the thresholds, then 5 ns of settling, at mid-scale trim or the codes given."""
    codes = codes or {p: [MIDSCALE] * 3 for p in PAIRS}
    levels = run_levels(setup, vdd, codes, folder)
    thresholds = {p: np.tile(levels[p]["thresholds"], 2) for p in PAIRS}
    common_mode = {p: levels[p]["common_mode"] for p in PAIRS}
    results = run_prbs(setup, vdd, codes, thresholds, common_mode, folder, settle=SETTLE_LEVELS_RUN, ramp=True)
    return codes, thresholds, results


def trained_way(setup, corner, vdd, folder):
    """Model runs, the logic's training on the model, then the PRBS run at the trained codes."""
    from hacklet import model, training

    print("stage 1: model runs", flush=True)
    runs = model.transistor_runs(setup, corner, folder / "model")
    pair_models = model.pair_models(runs)

    print("stage 2: training, the logic in Icarus around the model", flush=True)
    trained = training.train([pair_models[p] for p in PAIRS] * 4, folder / "training", seed=1)
    print(f"training: ready {int(trained.ready)}, flags {trained.flags:#04x}", flush=True)
    if not trained.ready:
        raise spice.SimulationError(f"training ended without ready, flags {trained.flags:#04x}")
    codes = {p: [int(c) for c in trained.trim[index]] for index, p in enumerate(PAIRS)}
    thresholds = {p: np.array(trained.ref_code[index], dtype=float) * 1e-3 for index, p in enumerate(PAIRS)}

    print("stage 3: transistor lane at the trained codes", flush=True)
    results = run_prbs(setup, vdd, codes, thresholds, runs.slicer_common_mode, folder)

    print("stage 4: model against transistors", flush=True)
    predicted = model.lane_eye_mv(runs, pair_models, codes, results["expected"], results["clocks"])
    results["model_eye_min_mv"] = predicted
    results["model_eye_error_pct"] = 100 * abs(predicted - results["eye_min_mv"]) / results["eye_min_mv"]
    analysis = model.run_model(runs, folder / "model", codes, thresholds)[0]
    results["model_timing_margin_ui"] = analysis.timing_margin / UI
    results["model_wire_term_ps"] = analysis.wire_term * 1e12

    # compare the model's timing span with the lane's
    try:
        spans = model.lane_spans(runs, pair_models, codes, results["expected"], results["clocks"])
        results["span_figures"].update(span.figures(spans, "model_"))
        results["span_figures"].update(span.agreement(results.get("spans", {}), spans))
    except measure.MeasurementError as error:
        print(f"model span FAILED: {error}", flush=True)

    results["training"] = trained
    return codes, thresholds, results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the lane: one group of transistors through the channel.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--behavioural", default="", help="comma-separated cells taken from circuits/behavioural")
    parser.add_argument("--wire-tx", type=float, default=1.0,
                        help="wire-load factor of tx_driver and tx_cm_switch alone (2 for the doubled-load run)")
    parser.add_argument("--delay-trim", type=float, default=None,
                        help="rx_delay_match trim in place of the design value, for the centring sweep")
    parser.add_argument("--levels-run", action="store_true",
                        help="the first lane's procedure (levels run, mid-scale trim, 5 ns settling), for comparison")
    parser.add_argument("--codes", default=None,
                        help="trim codes a1,a2,a3,b1,b2,b3 for --levels-run, to compare at a trained run's codes")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or spice.ROOT / "build" / "lane" / args.corner).resolve()
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    if "all" in behavioural:
        behavioural = list(CELLS)
    unknown = set(behavioural) - set(CELLS)
    if unknown:
        parser.error(f"unknown cells {sorted(unknown)}")
    if behavioural and "SIGNOFF_DIR" in os.environ:
        parser.error("behavioural stand-ins never run under signoff")

    codes = None
    if args.codes is not None:
        if not args.levels_run:
            parser.error("--codes goes with --levels-run")
        try:
            values = [int(text) for text in args.codes.split(",")]
        except ValueError:
            parser.error(f"--codes must be six integers, got {args.codes!r}")
        if len(values) != 6 or not all(0 <= value < 64 for value in values):
            parser.error(f"--codes must be six codes from 0 to 63, got {args.codes!r}")
        codes = {pair: values[3 * index:3 * index + 3] for index, pair in enumerate(PAIRS)}

    start = cpu_children()
    try:
        spice.prepare(folder)
        vdd = float(spice.corner(args.corner)["vdd"])
        setup = setup_for(args.corner, folder, behavioural, args.wire_tx, args.delay_trim)
        print(f"lane at {args.corner} in {folder}" + (f", behavioural: {','.join(behavioural)}" if behavioural else ""),
              flush=True)
        if args.levels_run:
            codes, thresholds, results = old_way(setup, vdd, folder, codes)
        else:
            codes, thresholds, results = trained_way(setup, args.corner, vdd, folder)
    except (spice.SimulationError, ValueError) as error:
        print(f"lane FAILED: {error}", file=sys.stderr)
        return 1

    for pair in PAIRS:
        for segment, code in enumerate(codes[pair], start=1):
            print(f"trim_{pair}{segment} = {code}")
        for index, threshold in enumerate(thresholds[pair]):
            print(f"threshold_{pair}{index % 3 + 1}{EDGES[index // 3]}_mv = {threshold * 1e3:.2f}")
    for name in ("bit_errors", "bits_checked"):
        print(f"{name} = {results[name]}")
    for name in ("eye_min_mv", "eye_centre_offset_ps", "eye_centre_mv", "duty_min_pct", "duty_max_pct",
                 "energy_pj_bit", "model_eye_min_mv", "model_eye_error_pct", "model_timing_margin_ui",
                 "model_wire_term_ps"):
        if name in results:
            print(f"{name} = {results[name]:.4g}")
    for name, value in results.get("span_figures", {}).items():
        print(f"{name} = {value:.4g}")
    for name in STEP_FIGURES:
        print(f"{name} = {results[name]:.4g}")
    trims = [code for pair in PAIRS for code in codes[pair]]
    print(f"trim_code_min = {min(trims)}")
    print(f"trim_code_max = {max(trims)}")
    print_fallbacks()
    print(f"cpu_seconds = {cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
