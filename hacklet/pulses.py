"""Transistor runs for the model"""

import importlib
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hacklet import drift, group, measure, spice
from hacklet import wire as wire_runs

UI = group.UI
PERIOD = 2 * UI
PAIRS = group.PAIRS
MIDSCALE = group.MIDSCALE
CODES = 64

# staircase run: level 3 from the operating point, then 2, 1 and 0, each held STEP_SYMBOLS
# The mux shows stale symbols from its operating point for the first ns, and the level still creeps
# for another ns after the large step that follows, so the first step is launched at 2.1 ns.
FIRST_STEP_SYMBOL = 16
STEP_SYMBOLS = 6
LATENCY_ALLOWANCE = 0.9e-9
PRE_WINDOW = 2 * UI
BASELINE = 100e-12
CLOCK_SETTLE = 3.0e-9
GRID = 0.5e-12

# Slicer kickback starts with regeneration, 1.9 to 4.4 ps after the clock's mid-supply crossing over
# corners, and lasts about 25 ps at tt. The window starts after the crossing because the lane reads
# its eye at the crossing, and at ff_cold the data's last transition ends right there.
KICKBACK = (2e-12, 30e-12)

# trim run: one driver per held level, every segment at the swept code
# The trim law is taken at the unary cells' boundaries and interpolated between them, because each
# DC point needs gmin stepping at ff_cold. The driver bench checks every code.
TRIM_CODES = (0, 16, 32, 48, 63)
TRIM_TIMEOUT = 600  # CPU seconds of the run
CML_SWING = 0.4
FAR_END_OHMS = 50
SLICE_PROBES = group.SLICE_PROBES
CLOCK_PROBES = group.CLOCK_PROBES

# settled run: the group's operating points at each held level, mid-scale trim
# The quadrature clocks are held high, which opens all four slots of the mux and leaves each of its
# latches transparent, so the held symbol reaches the driver with no clock running. tx_clock_phase sits
# at the code that passes ck4 alone, and ck4 is held high, so both current switches feed pair a. The
# running clock gives each pair that current for half of each period, and with ck4 low pair a sits exactly
# as pair b does with it high, so each settled level is the mean of the two pairs. ck4 and ck4b held equal
# would split the current evenly, but the interpolator's limiters then sit at their balance point, where no
# way of finding the operating point held at every corner, and ck4 held low lost level 1 at ss_cold.
LEVELS = 4
HELD_CLOCKS = ("ck0", "ck90", "ck180", "ck270")
PAD_PROBES = ["v(a_padp)", "v(a_padn)", "v(b_padp)", "v(b_padn)"]
SETTLED_TIMEOUT = 600  # CPU seconds of each level's run
FRESH_START = "Starting dynamic gmin stepping"

# Only level 0 is found by gmin stepping. After its operating point, level 0's deck steps the held level to
# 1, 2 and 3, one SEED_HOLD each, and the node voltages at the end of each hold start Newton's method in
# that level's deck. The receiver's nodes start from level 0's operating point instead, because in the
# transient the slicers' latches resolve, while each deck states them by .ic as they are at t = 0; its
# other nodes move only with the level at its input, which Newton's method follows. At ff_cold a
# gmin-stepped point took 77 to 94 CPU s and a started one 5 to 6 s. At ss_cold the mux's gates were still
# switching 80 ps after a step, and every level there fell back to gmin stepping, so each hold is 400 ps.
SEED_HOLD = 400e-12
SEED_LEAD = 20e-12  # each step comes this long after a hold starts, so the mux's gates settle 380 ps
SEEDS_FILE = "seeds.txt"
LEVEL_TOLERANCE = 1e-3  # V of v(level) off its integer, so that a level counts as held
SEEDED_START = ".option rshunt=1e10"
RECEIVER_NODE = re.compile(r"xlane\.xrx\..+|[ab]_q\d[rf]")

# phase law: tx_clock_phase's delay at the start and the middle of each quadrant and at code 127,
# interpolated between them
# The phase bench holds each of these codes six periods after a 1.5 ns start, one deck a quadrant, which
# took 56 CPU seconds at tt.
PHASE_SAMPLES = (0, 16, 32, 48, 64, 80, 96, 112, 127)


@dataclass
class PairRuns:
    time: np.ndarray
    pulses: np.ndarray
    levels: np.ndarray
    latency: float
    tail: np.ndarray
    ripple: np.ndarray = None
    common_mode: float = 0.0
    settled: np.ndarray = None
    settled_pad: np.ndarray = None

    def gain(self, phase):
        """Level gain that the clock ripple gives at a phase of the bench clock."""
        if self.ripple is None:
            return 1.0
        phases = np.arange(self.ripple.size) * GRID
        return 1.0 + float(np.interp(phase % PERIOD, phases, self.ripple, period=PERIOD))


@dataclass
class ClockRuns:
    rising: np.ndarray
    falling: np.ndarray
    duty_pct: np.ndarray
    delay: float
    rising_clock: float = 0.0
    falling_clock: float = 0.0


@dataclass
class PhaseRuns:
    """tx_clock_phase's delay (s) at a few codes."""
    codes: np.ndarray
    delays: np.ndarray


@dataclass
class TransistorRuns:
    corner: str
    pairs: dict
    clock: ClockRuns
    trim_ratio: np.ndarray
    cpu_seconds: float = 0.0
    wire: wire_runs.WireShift = None
    phase: PhaseRuns = None
    drift: dict = None

    @property
    def slicer_common_mode(self):
        return {pair: found.common_mode for pair, found in self.pairs.items()}


def step_time(step):
    """Bench time at which the slot of the staircase's step (0, 1, 2) is launched."""
    return group.FIRST_EDGE + (FIRST_STEP_SYMBOL + step * STEP_SYMBOLS) * UI


def staircase():
    symbols = [3] * FIRST_STEP_SYMBOL
    for level in (2, 1, 0):
        symbols += [level] * STEP_SYMBOLS
    stop = step_time(2) + STEP_SYMBOLS * UI + LATENCY_ALLOWANCE
    symbols += [0] * (int(np.ceil(stop / UI)) + 8 - len(symbols))
    return np.array(symbols), stop


def reference_sources(vdd):
    """Hold every slicer reference of the lane at vdd / 2, whatever the lane's reference ports are.

    The staircase reads the slicer input and not the decisions, so the references only have to keep
    the slicers in a defined state.
    """
    text = ""
    for node in sorted(set(re.findall(r"\b\w*_ref\w*\b", group.lane_instance(None)))):
        text += f"V{node} {node} 0 {vdd / 2:.5f}\n"
    return text


def staircase_stimulus(vdd):
    symbols, _ = staircase()
    stimulus = group.clock_sources() + group.data_sources({p: symbols for p in PAIRS}, vdd)
    return stimulus + group.trim_lines({p: [MIDSCALE] * 3 for p in PAIRS}) + reference_sources(vdd)


def run_staircase(setup, vdd, folder):
    _, stop = staircase()
    stimulus = staircase_stimulus(vdd)
    probes = SLICE_PROBES + CLOCK_PROBES
    path = Path(folder) / "staircase.sp"
    path.write_text(group.deck("staircase run", setup, stimulus, stop, probes))
    print(f"staircase run: {stop * 1e9:.2f} ns, levels 3, 2, 1, 0 on both pairs", flush=True)
    group.run_deck(path, folder)
    return read_staircase(folder, vdd)


def read_staircase(folder, vdd):
    probes = SLICE_PROBES + CLOCK_PROBES
    columns = dict(zip(["time"] + probes, measure.load_columns(Path(folder) / "staircase.txt", probes)))
    time = columns["time"]
    edges = np.sort(np.concatenate([measure.crossings(time, columns[p], vdd / 2, "rise") for p in CLOCK_PROBES]))

    pairs = {}
    for pair in PAIRS:
        diff = columns[f"v({pair}_slicep)"] - columns[f"v({pair}_slicen)"]
        common = (columns[f"v({pair}_slicep)"] + columns[f"v({pair}_slicen)"]) / 2
        try:
            pairs[pair] = pair_pulses(time, bridge(time, diff, edges))
            pairs[pair].common_mode = measure.mean_over(time, common, step_time(0), time[-1])
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"pair {pair}: {error}") from error
        found = pairs[pair]
        print(f"pair {pair}: levels {np.round(found.levels * 1e3, 1)} mV, latency {found.latency * 1e12:.0f} ps, "
              f"tails {np.round(found.tail * 1e3, 2)} mV, clock ripple {np.ptp(found.ripple) * 100:.1f} % pk-pk "
              "of the level", flush=True)
    clock = clock_timing(columns, vdd)
    print(f"clock: ck at {np.mean(clock.rising) * 1e12:.1f} ps, ckb at {np.mean(clock.falling) * 1e12:.1f} ps "
          f"in the UI, duty {np.min(clock.duty_pct):.2f} to {np.max(clock.duty_pct):.2f} %", flush=True)
    return pairs, clock, drift.path_timing(columns, vdd, step_time(0))


def fold(time, values, end):
    """Mean of values over the two clock periods before end, against the phase of the bench clock."""
    phases = np.arange(0.0, PERIOD, GRID)
    start = end - 2 * PERIOD - (end - 2 * PERIOD - group.FIRST_EDGE) % PERIOD
    if start < time[0]:
        raise measure.MeasurementError(f"no two clock periods before {end * 1e9:.3f} ns")
    return phases, np.interp(start + phases[None, :] + np.array([[0.0], [PERIOD]]), time, values).mean(axis=0)


def modulation(time, diff, top_end, bottom_end):
    """Clock ripple on the held level for each volt of level, against the phase of the bench clock.

    The forwarded clock leaks onto the held levels as a ripple at the clock period that grows with
    the level and changes sign with it. Left in, it would show in every pulse as a ripple that never
    dies out. The ripple per volt is the difference of the ripple on level 3 and on level 0 over the
    difference of the levels.
    """
    phases, top = fold(time, diff, top_end)
    _, bottom = fold(time, diff, bottom_end)
    swing = top.mean() - bottom.mean()
    return phases, ((top - top.mean()) - (bottom - bottom.mean())) / swing, (top.mean() + bottom.mean()) / 2


def demodulate(time, diff, phases, ripple, centre):
    phase = (time - group.FIRST_EDGE) % PERIOD
    return diff - (diff - centre) * np.interp(phase, phases, ripple, period=PERIOD)


def bridge(time, values, edges):
    """Values with each slicer's kickback after a sampling edge replaced by a straight line across it.

    The kickback comes after the decision and has died out long before the next edge, so it is no
    part of the data path's pulse response. Left in, it would land on every cursor of the model.
    """
    inside = np.zeros(time.size, dtype=bool)
    for edge in edges:
        inside |= (time > edge + KICKBACK[0]) & (time < edge + KICKBACK[1])
    if np.count_nonzero(~inside) < 2:
        raise measure.MeasurementError("kickback windows cover the whole run")
    bridged = values.copy()
    bridged[inside] = np.interp(time[inside], time[~inside], values[~inside])
    return bridged


def pair_pulses(time, diff):
    """Each segment's pulse response from the falling staircase, on a uniform grid from its slot's launch.

    Segment k turns off at step 3 - k, so its pulse response is the difference of that step's
    response and the same response one UI later, with the sign reversed.
    """
    _, stop = staircase()
    if time[-1] < stop - 1e-12:
        raise measure.MeasurementError(f"run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    # find the latency from the first step
    start = step_time(0)
    top = measure.mean_over(time, diff, start - BASELINE, start)
    bottom = measure.mean_over(time, diff, time[-1] - BASELINE, time[-1])
    if top <= bottom:
        raise measure.MeasurementError(f"level 3 reads {top * 1e3:.1f} mV, not above level 0 at {bottom * 1e3:.1f} mV")
    falls = measure.crossings(time, diff, top - (top - bottom) / 6, "fall")
    falls = falls[falls > start]
    if falls.size == 0:
        raise measure.MeasurementError("no step from level 3 at the slicer input")
    latency = falls[0] - start
    first = latency - PRE_WINDOW
    span = STEP_SYMBOLS * UI
    if step_time(2) + first + span > time[-1]:
        raise measure.MeasurementError(f"latency {latency * 1e12:.0f} ps leaves the last step outside the run")

    # take the clock ripple off the held levels
    phases, ripple, centre = modulation(time, diff, step_time(0) + first, time[-1])
    diff = demodulate(time, diff, phases, ripple, centre)
    bottom = measure.mean_over(time, diff, time[-1] - BASELINE, time[-1])

    # cut each step response and difference it
    grid = np.arange(0.0, span, GRID)
    shift = int(round(UI / GRID))
    pulses, levels, tails = np.zeros((3, grid.size)), [], []
    for step in range(3):
        origin = step_time(step) + first
        before = measure.mean_over(time, diff, origin - BASELINE, origin)
        response = np.interp(origin + grid, time, diff) - before
        delayed = np.concatenate((np.zeros(shift), response[:-shift]))
        segment = 3 - step
        pulses[segment - 1] = -(response - delayed)
        levels.append(before)
        tails.append(abs(response[-1] - response[-1 - shift]))
    levels.append(bottom)
    levels = np.array(levels[::-1])
    if not np.all(np.diff(levels) > 0):
        raise measure.MeasurementError(f"levels are not monotonic: {np.round(levels * 1e3, 1)} mV")
    return PairRuns(grid + first, pulses, levels, latency, np.array(tails[::-1]), ripple)


def clock_timing(columns, vdd):
    """Phase of the sampling edges within the UI, from the slot launch of the staircase, and the duty."""
    time = columns["time"]
    window = time >= CLOCK_SETTLE
    if np.count_nonzero(window) < 10:
        raise measure.MeasurementError(f"run ends before the clock settles at {CLOCK_SETTLE * 1e9:.1f} ns")
    phases = {}
    for probe in CLOCK_PROBES:
        edges = measure.crossings(time[window], columns[probe][window], vdd / 2, "rise")
        if edges.size < 3:
            raise measure.MeasurementError(f"{probe}: {edges.size} rising edges after {CLOCK_SETTLE * 1e9:.1f} ns")
        phases[probe] = edges
    duty = np.concatenate([measure.duty_cycles(time[window], columns[p][window], vdd / 2) for p in CLOCK_PROBES])

    # ck4 rises mid-symbol, UI / 2 after each even slot's launch
    within = {probe: clock_phase(edges) for probe, edges in phases.items()}
    delay = (within["v(ck)"] - UI / 2) % PERIOD
    return ClockRuns((phases["v(ck)"] - step_time(0)) % UI, (phases["v(ckb)"] - step_time(0)) % UI, duty, delay,
                     within["v(ck)"], within["v(ckb)"])


def clock_phase(edges):
    """Mean phase of edges within the bench clock's period, taken about the first so that it never wraps."""
    phases = (edges - group.FIRST_EDGE) % PERIOD
    unwrapped = phases[0] + (phases - phases[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    return float(np.mean(unwrapped) % PERIOD)


def trim_deck(setup, vdd):
    """Four drivers, one held at each level, all 18 trim inputs following one swept code."""
    low, high = vdd - CML_SWING, vdd
    bits = ""
    for segment in (1, 2, 3):
        for bit in range(6):
            code = f"min(v(code),{CODES - 1})"
            value = f"floor({code}/{2 ** bit}+1e-3)-2*floor({code}/{2 ** (bit + 1)}+1e-3)"
            bits += f"Btrim{segment}_{bit} trim{segment}_{bit}_source 0 V={{vdd}}*({value})\n"
            bits += f"Rtrim{segment}_{bit} trim{segment}_{bit}_source trim{segment}_{bit} {group.SOURCE_OHMS}\n"
    trims = " ".join(f"trim{k}_{b}" for k in (1, 2, 3) for b in range(6))
    drivers = ""
    for level in range(4):
        for segment in (1, 2, 3):
            on = segment <= level
            for side, value in (("p", high if on else low), ("n", low if on else high)):
                drivers += f"Vt{level}_{segment}{side} t{level}_{segment}{side} 0 {value:.4f}\n"
        inputs = " ".join(f"t{level}_{k}{s}" for k in (1, 2, 3) for s in "pn")
        drivers += (f"Iref{level} vdd iref{level} {group.REFERENCE_CURRENT}\n"
                    f"Xbias{level} vdd 0 iref{level} nbias{level} tx_bias\n"
                    f"Xdriver{level} vdd 0 {inputs}\n+ {trims}\n"
                    f"+ nbias{level} p{level} n{level} tx_driver wire={setup.get('wire_tx', 1.0):g}\n"
                    f"Xodt{level} vdd p{level} n{level} tx_odt\n"
                    f"Rfar{level}p vdd p{level} {{{FAR_END_OHMS}*rfactor}}\n"
                    f"Rfar{level}n vdd n{level} {{{FAR_END_OHMS}*rfactor}}\n")
    probes = " ".join(f"v(p{level}) v(n{level})" for level in range(4))
    return f"""* trim run
.include {setup['header']}
.param wire={setup['wire']}
.include {setup['netlist']}
Vdd vdd 0 {{vdd}}
Vcode code 0 0
{bits}
{drivers}
* The trim stacks' inner nodes float while their enable is off and leave the matrix singular at ff_cold.
.option rshunt=1e12
.dc Vcode 0 {CODES} {TRIM_CODES[1]}
.control
run
wrdata trim.txt {probes}
.endc
.end
"""


def named_columns(path, names):
    """The named columns of a wrdata file, each of which must be there."""
    try:
        table = spice.read_table(path)
    except (spice.SimulationError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: unreadable file: {error}") from error
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.MeasurementError(f"{path}: no column {missing}; found {list(table)}")
    return [table[name] for name in names]


def sweep_columns(path, names):
    """The sweep and the named columns of a DC wrdata file."""
    columns = named_columns(path, ["v-sweep", *names])
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise measure.MeasurementError(f"{path}: a column holds NaN or infinite values")
    return columns


def run_trim(setup, vdd, folder):
    """Each segment's level step at the pad against its code, as a ratio to the step at mid-scale."""
    path = Path(folder) / "trim.sp"
    path.write_text(trim_deck(setup, vdd))
    print(f"trim run: DC sweep of codes {', '.join(map(str, TRIM_CODES))}, four drivers held at levels 0 to 3",
          flush=True)
    spice.run(path, folder, timeout=TRIM_TIMEOUT)
    return read_trim(folder)


def read_trim(folder):
    names = [f"v({side}{level})" for level in range(4) for side in "pn"]
    columns = sweep_columns(Path(folder) / "trim.txt", names)
    swept = np.minimum(np.round(columns[0]).astype(int), CODES - 1)
    if not np.array_equal(swept, TRIM_CODES):
        raise measure.MeasurementError(f"trim run swept codes {swept.tolist()}, not {list(TRIM_CODES)}")
    levels = np.array([columns[1 + 2 * level] - columns[2 + 2 * level] for level in range(4)])
    steps = np.diff(levels, axis=0)
    if not np.all(steps > 0):
        raise measure.MeasurementError("a segment's step at the pad is not positive at every code")

    # interpolate between the swept codes
    every = np.array([np.interp(np.arange(CODES), TRIM_CODES, segment) for segment in steps])
    ratio = every / every[:, [MIDSCALE]]
    print(f"trim: pad steps at code 32 {np.round(every[:, MIDSCALE] * 1e3, 1)} mV, "
          f"code 0 at {np.round(ratio[:, 0], 3)} and code 63 at {np.round(ratio[:, -1], 3)} of it", flush=True)
    return ratio


def settled_deck(setup, vdd, level, seeds=None):
    """The group at mid-scale trim with its clocks held, ck4 high, and both pairs held at one level.

    Level 0's deck goes on to step through the other levels and writes its node voltages for their decks.
    seeds, node sets from seed_nodesets, start another level's deck from them in place of gmin stepping.
    """
    stimulus = "Vclocks clocks_held 0 {vdd}\n"
    stimulus += "".join(f"R{name} clocks_held {name} {group.SOURCE_OHMS}\n" for name in HELD_CLOCKS + ("ck4",))
    stimulus += f"Rck4b 0 ck4b {group.SOURCE_OHMS}\n"

    # drive every data input with the Gray bits of the level
    held = f"{level}" if level else staircase_source()
    stimulus += (f"Vlevel level 0 {held}\n"
                 "Bmsb msb_held 0 V={vdd}*u(v(level)-1.5)\n"
                 "Blsb lsb_held 0 V={vdd}*(u(v(level)-0.5)-u(v(level)-2.5))\n")
    for pair in PAIRS:
        for kind in ("msb", "lsb"):
            for slot in range(4):
                stimulus += f"R{pair}_{kind}{slot} {kind}_held {pair}_{kind}{slot} {group.SOURCE_OHMS}\n"
    stimulus += group.trim_lines({p: [MIDSCALE] * 3 for p in PAIRS}) + reference_sources(vdd)

    # Each level has a deck of its own. A sweep found every level afresh by gmin stepping anyway, since
    # noopiter holds for every point of a sweep, and with tx_clock_phase in the group its second point
    # failed every way of finding an operating point, while each level alone solved at once.
    # The level is read at the start of a transient rather than from a DC point, because only a
    # transient's operating point holds each slicer's latch at its .ic state. In a DC point the latches of
    # the slicers in reset were free, and gmin and source stepping both failed at some corners.
    setup = {**setup, "phase": group.HELD_PHASE}
    if seeds is not None:
        setup["nodesets"] = seeds
    text = group.group_netlist(f"settled run, level {level}", setup, stimulus)
    if seeds is not None:
        text = text.replace(group.OP_START[0], SEEDED_START)
    if level:
        analysis, seed_lines = ".tran 1p 1p", ""
    else:
        analysis = f".tran {SEED_HOLD * 1e12:g}p {(LEVELS - 1) * SEED_HOLD * 1e12:g}p 0 {group.step_of(setup)}"
        seed_lines = f"linearize\nwrdata {SEEDS_FILE} all\n"
    return text + f"""{analysis}
.control
run
wrdata settled.txt v(level) {' '.join(SLICE_PROBES + PAD_PROBES)}
{seed_lines}.endc
.end
"""


def holds_level(value, level):
    """Whether the level source's voltage is the level, within LEVEL_TOLERANCE."""
    return abs(value - level) <= LEVEL_TOLERANCE


def staircase_source():
    """Level 0 at the operating point, then 1, 2 and 3, each reached SEED_LEAD into its SEED_HOLD."""
    points = ["0 0"]
    for level in range(1, LEVELS):
        step = (level - 1) * SEED_HOLD + SEED_LEAD
        points += [f"{step * 1e12:g}p {level - 1}", f"{step * 1e12 + 1:g}p {level}"]
    return f"PWL({' '.join(points)})"


def driven_nodes(deck):
    """Nodes of a deck's own voltage and behavioural sources, which take no node set."""
    nodes = set()
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0] in "VvBb":
            nodes.update(name.lower() for name in fields[1:3])
    return nodes - {"0"}


def seed_nodesets(path, level, driven):
    """Node sets for a level's deck from level 0's staircase: every node at the end of the level's hold,
    the receiver's at t = 0. driven names the nodes that the deck's sources set."""
    try:
        table = spice.read_table(path)
    except (spice.SimulationError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: no node voltages to start level {level} from ({error})") from error
    if "time" not in table or "level" not in table or len(table["time"]) < LEVELS:
        raise measure.MeasurementError(f"{path}: not {LEVELS} rows of named node voltages")
    time, held = table["time"], table["level"]
    if np.any(np.abs(time[:LEVELS] - np.arange(LEVELS) * SEED_HOLD) > 1e-15):
        raise measure.MeasurementError(f"{path}: rows at {time[:LEVELS]} s, not every {SEED_HOLD:g} s from 0")
    if not (holds_level(held[level], level) and holds_level(held[0], 0)):
        raise measure.MeasurementError(f"{path}: the staircase held {held[level]:.3f} at level {level}")
    lines, held_at_start = [], 0
    for name, column in table.items():
        if "#" in name or name == "time" or name in driven:
            continue
        receiver = RECEIVER_NODE.fullmatch(name) is not None
        held_at_start += receiver
        value = column[0 if receiver else level]
        if not np.isfinite(value):
            raise measure.MeasurementError(f"{path}: {name} is {value}")
        lines.append(f".nodeset v({name})={value:.6g}")
    if not held_at_start:
        raise measure.MeasurementError(f"{path}: no receiver node to start at its state of t = 0")
    return "\n".join(lines) + "\n"


def settled_folder(folder, level):
    return Path(folder) / f"level{level}"


def run_settled(setup, vdd, folder):
    """Each pair's held levels at the slicer input and at the pads, the mean of both halves of the clock."""
    print("settled run: operating points at levels 0 to 3 on both pairs with ck4 held high, mid-scale trim",
          flush=True)

    # take the first way of finding the operating point only, so that a node without a defined state shows
    def run_level(level, seeds=None):
        run_folder = group.run_folder(folder, settled_folder(folder, level).name)
        path = run_folder / "settled.sp"
        path.write_text(settled_deck(setup, vdd, level, seeds))
        log = spice.run(path, run_folder, timeout=SETTLED_TIMEOUT)
        failed = [marker for marker in group.OP_FAILED if marker in log]
        if failed:
            raise spice.SimulationError(f"{path}: {failed[0]}")
        return log

    # level 0 first, whose staircase starts the others
    logs = [run_level(0)]
    first = settled_folder(folder, 0)
    driven = driven_nodes((first / "settled.sp").read_text())
    later = range(1, LEVELS)
    seeds = {level: seed_nodesets(first / SEEDS_FILE, level, driven) for level in later}
    logs += group.run_workers(lambda level: run_level(level, seeds[level]), later, workers=LEVELS - 1)
    fresh = sum(fresh_points(log) for log in logs)
    print(f"settled run: {fresh} of {len(logs)} operating points found by gmin stepping, the others by "
          f"Newton's method from level 0's staircase", flush=True)
    return read_settled(folder)


def fresh_points(log):
    """Operating points that ngspice found by gmin stepping: the first way it tries with noopiter, and its
    fallback after Newton's method in a deck started from the staircase."""
    return log.count(FRESH_START)


def operating_point(path, names):
    """The named columns of a transient's wrdata file at its first point, which must be at time 0."""
    time, *columns = named_columns(path, ["time", *names])
    if time[0] != 0:
        raise measure.MeasurementError(f"{path}: the first point is at {time[0]:g} s, not at 0")
    point = {name: float(column[0]) for name, column in zip(names, columns)}
    if not all(np.isfinite(value) for value in point.values()):
        raise measure.MeasurementError(f"{path}: the operating point holds NaN or infinite values")
    return point


def read_settled(folder):
    names = SLICE_PROBES + PAD_PROBES
    rows = []
    for level in range(LEVELS):
        point = operating_point(settled_folder(folder, level) / "settled.txt", ["v(level)", *names])
        if not holds_level(point["v(level)"], level):
            raise measure.MeasurementError(f"settled run at level {level} held {point['v(level)']:.3f}")
        rows.append([point[name] for name in names])
    values = dict(zip(names, np.array(rows).T))

    # check each pair, then average the pair that carries ck4's current with the pair that does not
    held = {}
    for where, probe in (("slicer", "slice"), ("pad", "pad")):
        each = [values[f"v({pair}_{probe}p)"] - values[f"v({pair}_{probe}n)"] for pair in PAIRS]
        for pair, levels in zip(PAIRS, each):
            if not np.all(np.diff(levels) > 0):
                raise measure.MeasurementError(f"pair {pair}: settled levels at the {where} are not monotonic: "
                                               f"{np.round(levels * 1e3, 1)} mV")
        held[where] = np.mean(each, axis=0)
    return {pair: {where: levels.copy() for where, levels in held.items()} for pair in PAIRS}


def compare_levels(pairs):
    """Print each pair's settled levels beside the staircase's."""
    millivolts = lambda values: np.round(np.asarray(values) * 1e3, 1)
    for pair, found in pairs.items():
        print(f"pair {pair}: settled levels {millivolts(found.settled)} mV against the staircase's "
              f"{millivolts(found.levels)} mV, steps {millivolts(np.diff(found.settled))} against "
              f"{millivolts(np.diff(found.levels))} mV, settled steps at the pads "
              f"{millivolts(np.diff(found.settled_pad))} mV", flush=True)


def run_all(corner, folder, channel=None):
    """The model's transistor runs at one corner in folder."""
    folder = spice.prepare(Path(folder).resolve())
    return run_with(group.setup_for(corner, folder, [], 1.0, None, channel), corner, folder)


def run_drift(setup, name, temperature, supply, folder):
    """The staircase's first part at another temperature and supply, the corner's process and passives kept."""
    folder = Path(folder)
    header = folder / "header.spice"
    header.write_text(drift.header_at(Path(setup["header"]).read_text(), temperature, supply))
    moved = {**setup, "header": header}
    moved["nodesets"] = "".join(f"{line}\n" for line in group.bias_nodesets(moved, folder))
    probes = SLICE_PROBES + CLOCK_PROBES
    path = folder / "drift.sp"
    path.write_text(group.deck("drift run", moved, staircase_stimulus(supply), drift.STOP, probes))
    print(f"drift run ({name}): {drift.STOP * 1e9:.2f} ns at {temperature:g} C and {supply:g} V", flush=True)
    group.run_deck(path, folder, timeout=drift.DRIFT_TIMEOUT)
    columns = dict(zip(["time"] + probes, measure.load_columns(folder / "drift.txt", probes)))
    return drift.path_timing(columns, supply, step_time(0))


def clock_centre(rising, falling):
    """Phase (ps) midway between a clock's rising edge and its falling edge less half a period.

    The receiver's duty loop centres ck and ckb on this phase, whatever the duty of the clock that arrives.
    """
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    period = PERIOD * 1e12
    return rising + ((falling - rising) % period - period / 2) / 2


def phase_bench_delays(corner, folder, codes):
    """tx_clock_phase's delay (ps) at the codes, from the phase bench's own deck, one deck at a time."""
    try:
        phase = importlib.import_module("hacklet.phase")
    except ImportError as error:
        raise spice.SimulationError(f"no phase bench, so no phase law ({error})") from error
    found = np.asarray(phase.delays(corner, folder, codes, workers=1), dtype=float)
    if found.shape != (len(codes), 2):
        raise measure.MeasurementError(f"the phase bench gave delays of shape {found.shape}, not ({len(codes)}, 2)")
    return clock_centre(found[:, 0], found[:, 1])


def run_phase_law(corner, folder, delays):
    """tx_clock_phase's delay at PHASE_SAMPLES, in seconds."""
    print(f"phase law: tx_clock_phase at codes {', '.join(map(str, PHASE_SAMPLES))}", flush=True)
    found = np.asarray(delays(corner, folder, list(PHASE_SAMPLES)), dtype=float)
    if found.shape != (len(PHASE_SAMPLES),) or not np.all(np.isfinite(found)):
        raise measure.MeasurementError(f"the phase run gave {found!r}, not one finite delay a code")
    print(f"phase law: delays {np.round(found, 2).tolist()} ps", flush=True)
    return PhaseRuns(np.array(PHASE_SAMPLES), found * 1e-12)


def run_with(setup, corner, folder, phase_delays=None):
    """The model's transistor runs on a lane setup, side by side, each in a run folder of its own under folder.

    phase_delays(corner, folder, codes) gives tx_clock_phase's delay (ps) at the codes, by default from the
    phase bench's deck.
    """
    start = group.cpu_children()
    folder = spice.prepare(Path(folder).resolve())
    vdd = float(spice.corner(corner)["vdd"])
    others = drift.conditions(Path(setup["header"]).read_text())
    with spice.shared(), group.pool() as workers:
        staircase = workers.submit(run_staircase, setup, vdd, group.run_folder(folder, "staircase"))
        drifts = {name: workers.submit(run_drift, setup, name, *condition, group.run_folder(folder, f"drift_{name}"))
                  for name, condition in others.items()}
        operating_point = workers.submit(wire_runs.operating_point, setup, vdd, group.run_folder(folder, "wireop"))
        trim = workers.submit(run_trim, setup, vdd, group.run_folder(folder, "trim"))
        settled = workers.submit(run_settled, setup, vdd, group.run_folder(folder, "settled"))
        phase = workers.submit(run_phase_law, corner, group.run_folder(folder, "phase"),
                               phase_delays or phase_bench_delays)

        # start both wire runs once their operating point is known
        nodesets = operating_point.result()
        loads = [workers.submit(wire_runs.run_load, setup, vdd, load, nodesets, group.run_folder(folder, f"wire{load}"))
                 for load in wire_runs.LOADS]
        trim_ratio = trim.result()
        settled = settled.result()
        pairs, clock, at_corner = staircase.result()
        for pair, found in pairs.items():
            found.settled = settled[pair]["slicer"]
            found.settled_pad = settled[pair]["pad"]
        compare_levels(pairs)
        timings = {name: run.result() for name, run in drifts.items()}
        changes = drift.changes(at_corner, timings)
        moves = drift.split(at_corner, timings)
        for name, change in changes.items():
            temperature, supply = others[name]
            data = " and ".join(f"{moves[name][pair] * 1e12:+.2f} ps on pair {pair}" for pair in group.PAIRS)
            print(f"drift ({name}, {temperature:g} C and {supply:g} V): the sampling instant moves "
                  f"{change * 1e12:+.2f} ps in the symbol; the clock moves {moves[name]['clock'] * 1e12:+.2f} ps "
                  f"and the data {data}", flush=True)
        law = phase.result()
        shift = wire_runs.read_runs(*[load.result() for load in loads])
    return TransistorRuns(corner, pairs, clock, trim_ratio, group.cpu_children() - start, shift, law, changes)
