"""Clock bench"""

import argparse
import os
import re
import sys
import zlib
from pathlib import Path

import numpy as np

from hacklet import driver, group, measure, spice

CELLS = group.CELLS
PAIRS = group.PAIRS
SEEDS = list(range(1, 13))

# pair codes 16 LSB (8 %) apart on every segment
CODES = {"a": [24, 24, 24], "b": [40, 40, 40]}

# tx_clock_phase's code of each seed, spread evenly through the 128 codes
# The trained code differs between corners and channels, so the seeds carry the clock through every
# part of the interpolator's law, each quadrant and weight, rather than through one code.
def seed_phase(seed):
    return round((seed - 1) * group.PHASE_CODES / len(SEEDS)) % group.PHASE_CODES


# held symbols, the two extreme levels, where a pair's legs sit furthest apart
SYMBOLS = {"a": 3, "b": 0}

# driver inputs as the driver bench drives them
INPUT_SWING = driver.INPUT_SWING

# the duty loop settles within 3 ns of the start, and the whole cycles after it are measured
SETTLE = 3e-9
STOP = 4.4e-9
MIN_CYCLES = 4

# duty settling from the first clock edge of the sources, against the mean of the last cycles
# The deck stops at 4.4 ns, so only its last four cycles can stand for the final duty. They are read
# as two frames of two cycles, because at the in-phase codes tx_clock_phase passes a clock doubled
# from q0 and q1, whose alternate periods differ by the quadrature clocks' own duty error, and no duty
# loop removes that. The alternation is printed on its own.
CLOCK_START = group.FIRST_EDGE
SETTLING_BAND = 0.3
SETTLING_TAIL = 4
SETTLING_FRAME = 2
CLOCKS = ("ck", "ckb")
LOOP_PROBES = ["v(xlane.xrx.xcmos.vcp)", "v(xlane.xrx.xcmos.vcn)"]

# tx_clock_phase's output, whose duty error with mismatch the receiver's duty loop must take out
PHASE_PROBES = ["v(xlane.xtx.d4p)", "v(xlane.xtx.d4n)"]

# gate fins that both muxes hang on each quadrature clock line and on nbias (tx_mux4)
MUX_Q_FINS = {"nmos_lvt": 2 * 32, "pmos_lvt": 2 * 12}
MUX_NBIAS_FINS = 2 * 240


# group without the muxes
# The muxes hold no part of the clock path and carry 40 % of the group's devices, so each driver's
# inputs come from bench sources at the held symbol, and gate loads stand in for the mux inputs on
# the quadrature clocks and on nbias. Instance names follow tx_group and tx_pair, so every block
# has the same path, and the same offsets, as in the lane.
CLOCK_LANE = """* clock path of one group, muxes left out
.subckt clock_lane vdd_tx vss_tx vdd_rx vss_rx ck0 ck90 ck180 ck270 ck4 ck4b iref
+ {inputs_a} {inputs_b}
+ {trims_a}
+ {trims_b}
+ {phases}
+ iref_rx
+ {refs_a}
+ {refs_b}
+ ck ckb cm1 cm2 a_padp a_padn b_padp b_padn a_rxp a_rxn b_rxp b_rxn
+ params: wire_tx=1
Xtx vdd_tx vss_tx ck0 ck90 ck180 ck270 ck4 ck4b iref {inputs_a} {inputs_b}
+ {trims_a}
+ {trims_b}
+ {phases}
+ a_padp a_padn b_padp b_padn clock_tx wire_tx={{wire_tx}}
Xchannela a_padp a_padn a_rxp a_rxn channel_pair
Xchannelb b_padp b_padn b_rxp b_rxn channel_pair
Xrx vdd_rx vss_rx a_rxp a_rxn b_rxp b_rxn iref_rx
+ {refs_a}
+ {refs_b}
+ {qs} a_slicep a_slicen b_slicep b_slicen ck ckb cm1 cm2 rx_group
.ends clock_lane

.subckt clock_tx vdd vss ck0 ck90 ck180 ck270 ck4 ck4b iref {inputs_a} {inputs_b}
+ {trims_a}
+ {trims_b}
+ {phases}
+ a_padp a_padn b_padp b_padn
+ params: wire_tx=1
Xbias vdd vss iref nbias tx_bias
Xclock vdd vss ck0 ck90 ck180 ck270 ck4 ck4b q0 q1 q2 q3 c4p c4n tx_clock_buffer
Xphase vdd vss q0 q1 q2 q3 c4p c4n nbias {phases} d4p d4n tx_clock_phase
Xa vdd vss {inputs_a} nbias {trims_a} a_padp a_padn clock_pair wire_tx={{wire_tx}}
Xb vdd vss {inputs_b} nbias {trims_b} b_padp b_padn clock_pair wire_tx={{wire_tx}}
Xcma vdd vss d4p d4n nbias a_padp a_padn b_padp b_padn tx_cm_switch wire={{wire_tx}}
Xcmb vdd vss d4n d4p nbias b_padp b_padn a_padp a_padn tx_cm_switch wire={{wire_tx}}
{mux_loads}.ends clock_tx

.subckt clock_pair vdd vss {inputs} nbias {trims} padp padn
+ params: wire_tx=1
Xdriver vdd vss {inputs} {trims} nbias padp padn tx_driver wire={{wire_tx}}
Xodt vdd padp padn tx_odt
.ends clock_pair
"""


def port_names():
    inputs = lambda p: " ".join(f"{p}_t{k}{s}" for k in (1, 2, 3) for s in "pn")
    trims = lambda p: " ".join(f"{p}_trim{k}_{b}" for k in (1, 2, 3) for b in range(6))
    refs = lambda p: " ".join(f"{p}_ref{k}{e}{s}" for e in "rf" for k in (1, 2, 3) for s in "pn")
    qs = " ".join(f"{p}_q{k}{e}" for p in PAIRS for e in "rf" for k in (1, 2, 3))
    return {"inputs_a": inputs("a"), "inputs_b": inputs("b"), "trims_a": trims("a"), "trims_b": trims("b"),
            "refs_a": refs("a"), "refs_b": refs("b"), "qs": qs,
            "phases": " ".join(f"phase{bit}" for bit in range(7)),
            "inputs": " ".join(f"t{k}{s}" for k in (1, 2, 3) for s in "pn"),
            "trims": " ".join(f"trim{k}_{b}" for k in (1, 2, 3) for b in range(6))}


def mux_loads():
    lines = []
    for line in range(4):
        for model, fins in MUX_Q_FINS.items():
            rail = "vss" if model == "nmos_lvt" else "vdd"
            lines.append(f"Nmuxq{line}_{model[0]} {rail} q{line} {rail} {rail} {model} nfin={fins} l=20n"
                         + (" $ both muxes' gates on this line" if line == 0 else ""))
    lines.append(f"Nmuxbias vss nbias vss vss nmos_lvt nfin={MUX_NBIAS_FINS} l=20n $ both muxes' tail gates")
    return "\n".join(lines) + "\n"


def clock_lane_text():
    return CLOCK_LANE.format(mux_loads=mux_loads(), **port_names())


def clock_lane_instance(wire_tx):
    names = port_names()
    return (f"Xlane vdd_tx vss_tx vdd_rx 0 ck0 ck90 ck180 ck270 ck4 ck4b iref\n"
            f"+ {names['inputs_a']} {names['inputs_b']}\n+ {names['trims_a']}\n+ {names['trims_b']}\n"
            f"+ {names['phases']}\n+ iref_rx\n+ {names['refs_a']}\n+ {names['refs_b']}\n"
            f"+ ck ckb cm1 cm2 a_padp a_padn b_padp b_padn a_rxp a_rxn b_rxp b_rxn clock_lane"
            + ("\n" if wire_tx == 1 else f" wire_tx={wire_tx:g}\n"))


def held_driver_inputs(vdd):
    """Thermometer inputs of each driver at its held symbol, each through the bench source impedance."""
    text = ""
    for pair in PAIRS:
        for segment in (1, 2, 3):
            on = segment <= SYMBOLS[pair]
            levels = {"p": vdd if on else vdd - INPUT_SWING, "n": vdd - INPUT_SWING if on else vdd}
            for side, level in levels.items():
                name = f"{pair}_t{segment}{side}"
                text += f"V{name} {name}_source 0 {level:.4f}\nR{name} {name}_source {name} {group.SOURCE_OHMS}\n"
    return text


def held_mux_inputs(vdd):
    """Gray bits of each pair's held symbol in every slot of its mux."""
    from hacklet import prbs

    text = ""
    for pair in PAIRS:
        msb, lsb = prbs.bits_from_levels(np.array([SYMBOLS[pair]]))
        for slot in range(4):
            for kind, bits in (("msb", msb), ("lsb", lsb)):
                name = f"{pair}_{kind}{slot}"
                text += group.pwl(name, name, [], [int(bits[0])], vdd)
    return text


def stimulus(vdd, whole_lane):
    text = group.clock_sources() + group.trim_lines(CODES)
    text += held_mux_inputs(vdd) if whole_lane else held_driver_inputs(vdd)
    text += group.reference_lines({p: [0.0] * 6 for p in PAIRS}, {p: vdd / 2 for p in PAIRS}, vdd)
    return text


# hierarchy and mismatch

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """Body lines of every subcircuit in the texts, by lower-case name."""
    bodies, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                current = line.split()[1].lower()
                bodies[current] = []
            elif word == ".ends":
                current = None
            elif current is not None:
                bodies[current].append(line)
    return bodies


def instance_target(line):
    """Subcircuit name of an X line: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
    if not words:
        raise spice.SimulationError(f"instance without a subcircuit: {line}")
    return words[-1].lower()


def deck_devices(top_lines, bodies, prefix=""):
    """Alter paths and fin counts of every transistor below the given lines, in netlist order.

    ngspice names a device in a subcircuit by its letter, the instance path and its own name, so
    Nfoo in Xb inside Xa is n.xa.xb.nfoo.
    """
    devices = []
    for line in top_lines:
        name = line.split()[0].lower()
        if name[0] == "n":
            fins = re.search(r"\bnfin\s*=\s*([0-9]+)", line, re.I)
            if fins is None or int(fins.group(1)) < 1:
                raise spice.SimulationError(f"no fin count on {prefix}{name}")
            devices.append((f"n.{prefix}{name}" if prefix else name, int(fins.group(1))))
        elif name[0] == "x":
            target = instance_target(line)
            if target not in bodies:
                raise spice.SimulationError(f"{prefix}{name}: no subcircuit {target}")
            devices += deck_devices(bodies[target], bodies, f"{prefix}{name}.")
    return devices


def alter_lines(devices, seed, only=""):
    """alter lines giving every device its threshold offset, drawn as the driver bench draws them.

    Each block instance draws from the seed and its own path, so a block keeps its offsets in a
    deck that leaves other blocks out. With only, the devices whose path starts otherwise keep no offset.
    """
    by_instance = {}
    for path, fins in devices:
        by_instance.setdefault(path.rsplit(".", 1)[0], []).append((path, fins))
    lines = []
    for instance, members in by_instance.items():
        offsets = driver.mismatch(members, [seed, zlib.crc32(instance.encode())])
        lines += [f"alter @{path}[delvtrand] = {offset:.6e}" for (path, _), offset in zip(members, offsets)
                  if path.startswith(only)]
    return lines


# measurement

def settled_duties(t, v, threshold, settle, minimum=MIN_CYCLES):
    """Duty in percent of every whole cycle, rise to rise, that starts at or after settle."""
    t, v = measure._waveform(t, v)
    settle = measure._number(settle, "settle")
    if settle < t[0] or settle >= t[-1]:
        raise measure.MeasurementError(f"settle time {settle:.4g} s is outside {t[0]:.4g} to {t[-1]:.4g} s")
    keep = t >= settle
    try:
        duties = measure.duty_cycles(t[keep], v[keep], threshold)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"after {settle * 1e9:.3g} ns: {error}") from error
    if duties.size < minimum:
        raise measure.MeasurementError(f"{duties.size} whole cycles after {settle * 1e9:.3g} ns, "
                                       f"at least {minimum} needed")
    return duties


def extremes(duties):
    """Lowest and highest duty over seeds and clocks, each as (value, seed, clock).

    duties maps each seed to a mapping of clock name to its per-cycle duties.
    """
    if not duties:
        raise measure.MeasurementError("no seed measured")
    low = high = None
    for seed, by_clock in duties.items():
        if not by_clock:
            raise measure.MeasurementError(f"seed {seed}: no clock measured")
        for clock, values in by_clock.items():
            values = measure._series(values, f"seed {seed} {clock}")
            if low is None or values.min() < low[0]:
                low = (float(values.min()), seed, clock)
            if high is None or values.max() > high[0]:
                high = (float(values.max()), seed, clock)
    return low, high


def furthest_from_half(duties):
    """The duty furthest from 50 % over seeds and cycles, as (value, seed).

    duties maps each seed to its per-cycle duties.
    """
    found = None
    for seed, values in duties.items():
        values = measure._series(values, f"seed {seed} duty")
        value = float(values[np.argmax(np.abs(values - 50))])
        if found is None or abs(value - 50) > abs(found[0] - 50):
            found = (value, seed)
    if found is None:
        raise measure.MeasurementError("no seed measured")
    return found


def worse_seed(low, high):
    """Seed of whichever extreme lies further from 50 %."""
    return low[1] if 50 - low[0] >= high[0] - 50 else high[1]


def wire_shift(before, after):
    """The larger move of the lowest and highest duty, signed, after minus before.

    before and after are (lowest, highest) pairs of the same seed.
    """
    moves = [measure._number(after[index], "after") - measure._number(before[index], "before") for index in (0, 1)]
    return moves[0] if abs(moves[0]) >= abs(moves[1]) else moves[1]


def clock_columns(path):
    names = [f"v({clock})" for clock in CLOCKS]
    try:
        return measure.load_columns(path, names)
    except spice.SimulationError as error:
        raise measure.MeasurementError(str(error)) from error


def read_duties(path, vdd, settle=SETTLE):
    """Duties of each clock from settle on; settle is one time or a time for each clock."""
    columns = clock_columns(path)
    starts = settle if isinstance(settle, dict) else {clock: settle for clock in CLOCKS}
    return {clock: settled_duties(columns[0], columns[1 + index], vdd / 2, starts[clock])
            for index, clock in enumerate(CLOCKS)}


def read_phase_duty(path):
    """Duties of tx_clock_phase's differential output, d4p over d4n, of every whole cycle from 3 ns on."""
    try:
        time, plus, minus = measure.load_columns(path, PHASE_PROBES)
    except spice.SimulationError as error:
        raise measure.MeasurementError(str(error)) from error
    return settled_duties(time, plus - minus, 0.0, SETTLE)


def read_settling(path, vdd):
    """Duty settling of each clock from the first source edge.

    A clock whose last frames still spread wider than the band has not settled within the deck, and its
    settling is given as the deck's length from the first edge, a bound that it takes at least.
    """
    columns = clock_columns(path)
    found = {}
    for index, clock in enumerate(CLOCKS):
        try:
            found[clock] = measure.duty_settling(columns[0], columns[1 + index], vdd / 2, CLOCK_START,
                                                 band=SETTLING_BAND, tail=SETTLING_TAIL, frame=SETTLING_FRAME)
        except measure.UnsettledError as error:
            print(f"{Path(path).name}: {clock} has not settled within the deck: {error}", flush=True)
            found[clock] = measure.Settling(float(columns[0][-1]) - CLOCK_START, float("nan"), False)
    return found


def read_alternation(path, vdd):
    """Each clock's even periods less its odd ones (s) from 3 ns on."""
    columns = clock_columns(path)
    return {clock: measure.period_alternation(columns[0], columns[1 + index], vdd / 2, SETTLE)
            for index, clock in enumerate(CLOCKS)}


def largest_alternation(alternations):
    """Largest alternation (s) in size over seeds and clocks, as (seconds, seed, clock)."""
    found = [(measure._number(value, f"seed {seed} {clock} alternation"), seed, clock)
             for seed, by_clock in alternations.items() for clock, value in by_clock.items()]
    if not found:
        raise measure.MeasurementError("no seed gave a period alternation")
    return max(found, key=lambda item: abs(item[0]))


def settled_starts(settling):
    """Where each clock's duty reading starts, the later of 3 ns and its settling.

    The start is put 10 ps ahead of the settled cycle's rising edge, which would be lost at the
    window's edge otherwise.
    """
    return {clock: max(SETTLE, CLOCK_START + result.seconds - 10e-12) if result.settled else SETTLE
            for clock, result in settling.items()}


def slowest(settling):
    """Longest settling time over seeds and clocks, as (seconds, seed, clock).

    settling maps each seed to a mapping of clock name to its Settling.
    """
    worst = None
    for seed, by_clock in settling.items():
        if not by_clock:
            raise measure.MeasurementError(f"seed {seed}: no clock measured")
        for clock, result in by_clock.items():
            seconds = measure._number(result.seconds, f"seed {seed} {clock} settling")
            if worst is None or seconds > worst[0]:
                worst = (seconds, seed, clock)
    if worst is None:
        raise measure.MeasurementError("no seed measured")
    return worst


# runs

def bench_setup(corner, folder, whole_lane):
    setup = group.setup_for(corner, folder, [], 1.0, None)
    texts = [Path(setup["netlist"]).read_text()] + [Path(path).read_text() for path in setup["levels"]]
    if whole_lane:
        top = [group.lane_instance(None)]
    else:
        own = folder / "clock_lane.sp"
        own.write_text(clock_lane_text())
        setup["levels"] = setup["levels"] + [own]
        texts.append(own.read_text())
        top = [clock_lane_instance(1.0)]
    setup["devices"] = deck_devices(logical_lines("\n".join(top)), subcircuits(texts))
    setup["whole_lane"] = whole_lane
    return setup


def deck_text(setup, vdd, seed, wire_tx):
    title = f"clock seed {seed}, phase code {seed_phase(seed)}" + ("" if wire_tx == 1 else f" wire_tx {wire_tx:g}")
    setup = dict(setup, wire_tx=wire_tx, phase=seed_phase(seed))
    text = group.group_netlist(title, setup, stimulus(vdd, setup["whole_lane"]))
    if not setup["whole_lane"]:
        text = text.replace(group.lane_instance(setup["delay_trim"], wire_tx), clock_lane_instance(wire_tx))
    probes = [f"v({clock})" for clock in CLOCKS] + LOOP_PROBES + PHASE_PROBES + ["v(cm1)", "v(cm2)"]
    control = "\n".join(alter_lines(setup["devices"], seed, setup.get("only", "")))
    return text + f""".save {' '.join(probes)}
.tran 1p {STOP:.4g} 0 {group.step_of(setup)}
.control
{control}
run
wrdata {output_name(seed, wire_tx)} {' '.join(probes)}
.endc
.end
"""


def output_name(seed, wire_tx):
    return f"clock_{seed}" + ("" if wire_tx == 1 else f"_wire{wire_tx:g}") + ".txt"


def run_seed(setup, vdd, seed, folder, wire_tx=1.0):
    stem = f"seed{seed}" + ("" if wire_tx == 1 else f"_wire{wire_tx:g}")
    run_folder = group.run_folder(folder, stem)
    path = run_folder / f"{stem}.sp"
    path.write_text(deck_text(setup, vdd, seed, wire_tx))
    group.run_deck(path, run_folder)

    # read each clock from the later of 3 ns and its own settling
    output = run_folder / output_name(seed, wire_tx)
    settling = read_settling(output, vdd)
    return (read_duties(output, vdd, settled_starts(settling)), settling, read_alternation(output, vdd),
            read_phase_duty(output))


def report_seed(seed, duties, settling, alternation, phase_duty, label=""):
    parts = [f"{clock} {np.min(values):.2f} to {np.max(values):.2f} % over {values.size} cycles, "
             f"{'' if settling[clock].settled else 'not '}settled in {settling[clock].seconds * 1e9:.2f} ns, "
             f"periods alternate by {alternation[clock] * 1e12:+.2f} ps" for clock, values in duties.items()]
    parts.append(f"d4 {np.min(phase_duty):.2f} to {np.max(phase_duty):.2f} %")
    print(f"seed {seed}, phase code {seed_phase(seed)}{label}: " + ", ".join(parts), flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock bench: the forwarded clock's duty at the slicers with mismatch.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path, default=None)
    parser.add_argument("--seeds", default=None, help="comma-separated seeds in place of 1 to 12, while designing")
    parser.add_argument("--whole-lane", action="store_true", help="the lane with its muxes, data held, for comparison")
    parser.add_argument("--mismatch-under", default=None,
                        help="offsets only on the devices whose path starts so (xlane.xrx.xcmos.nload), to find a cause")
    parser.add_argument("--no-wire", action="store_true", help="leave out the run with doubled wire loads")
    args = parser.parse_args(argv)
    if "SIGNOFF_DIR" in os.environ and (args.seeds or args.whole_lane or args.mismatch_under or args.no_wire):
        parser.error("design options never run under signoff")

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder or spice.ROOT / "build" / "clock" / args.corner).resolve()
    seeds = SEEDS if args.seeds is None else [int(text) for text in args.seeds.split(",")]
    start = group.cpu_children()
    try:
        spice.prepare(folder)
        for stale in folder.glob("*/clock_*.txt"):
            stale.unlink()
        vdd = float(spice.corner(args.corner)["vdd"])
        setup = bench_setup(args.corner, folder, args.whole_lane)
        if args.mismatch_under:
            setup["only"] = f"n.{args.mismatch_under.lower()}"
        count = sum(path.startswith(setup.get("only", "")) for path, _ in setup["devices"])
        if not count:
            raise spice.SimulationError(f"no device under {args.mismatch_under}")
        print(f"clock bench at {args.corner} in {folder}, {count} devices with mismatch, "
              f"codes a {CODES['a'][0]} and b {CODES['b'][0]}, symbols a {SYMBOLS['a']} and b {SYMBOLS['b']}",
              flush=True)

        # every seed at the design's wire loads
        def measured(seed):
            found = run_seed(setup, vdd, seed, folder)
            report_seed(seed, *found)
            return found

        print(f"{len(seeds)} seeds, {group.WORKERS} at a time", flush=True)
        results = dict(zip(seeds, group.run_workers(measured, seeds)))
        duties = {seed: found for seed, (found, _, _, _) in results.items()}
        settling = {seed: settled for seed, (_, settled, _, _) in results.items()}
        alternation = largest_alternation({seed: found for seed, (_, _, found, _) in results.items()})
        phase_duty = furthest_from_half({seed: found for seed, (_, _, _, found) in results.items()})
        print(f"cpu {group.cpu_children() - start:.0f} s", flush=True)
        low, high = extremes(duties)
        worst = slowest(settling)
        print(f"lowest duty at seed {low[1]} on {low[2]}, highest at seed {high[1]} on {high[2]}")
        print(f"duty_min_pct = {low[0]:.3f}")
        print(f"duty_max_pct = {high[0]:.3f}")
        unsettled = [(seed, clock) for seed, by_clock in settling.items()
                     for clock, result in by_clock.items() if not result.settled]
        print(f"slowest settling at seed {worst[1]} on {worst[2]}"
              + (f"; not settled within the deck: {unsettled}, each given as the deck's length" if unsettled else ""))
        print(f"settling_ns = {worst[0] * 1e9:.3f}", flush=True)
        print(f"largest period alternation at seed {alternation[1]} on {alternation[2]}")
        print(f"period_alternation_ps = {abs(alternation[0]) * 1e12:.2f}", flush=True)
        print(f"tx_clock_phase's duty furthest from 50 % at seed {phase_duty[1]}, phase code {seed_phase(phase_duty[1])}")
        print(f"phase_duty_worst_pct = {phase_duty[0]:.3f}", flush=True)
        if args.no_wire:
            group.print_fallbacks()
            print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
            return 0

        # the worse seed again with the transmitter's wire loads doubled
        seed = worse_seed(low, high)
        doubled, *rest = run_seed(setup, vdd, seed, folder, wire_tx=2.0)
        report_seed(seed, doubled, *rest, " at wire_tx 2")
        before = extremes({seed: duties[seed]})
        after = extremes({seed: doubled})
        shift = wire_shift((before[0][0], before[1][0]), (after[0][0], after[1][0]))
    except (spice.SimulationError, ValueError) as error:
        print(f"clock bench FAILED: {error}", file=sys.stderr)
        print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
        return 1

    print(f"duty_min_wire2_pct = {after[0][0]:.3f}")
    print(f"duty_max_wire2_pct = {after[1][0]:.3f}")
    print(f"wire_duty_shift_pct = {shift:.3f}")
    group.print_fallbacks()
    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
