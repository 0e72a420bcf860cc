"""Doubled wire loads"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hacklet import group, measure, spice

UI = group.UI
PAIRS = group.PAIRS
LOADS = (1, 2)

# wire runs: level 0, which the mux gives from its operating point, then 1, 2 and 3, each held STEP_SYMBOLS
# The shift is read by comparing the two runs, so the steps need not settle, and the clock's crossings
# are read once the clock has reached the receiver and its AC coupling has mostly settled.
FIRST_STEP_SYMBOL = 0
STEP_SYMBOLS = 2
LATENCY_ALLOWANCE = 1.3e-9
CLOCK_SETTLE = 1.2e-9

# Capacitance leaves the operating point alone, so it is found once, and each run starts plain Newton from
# a node set on every node, which takes a few iterations against about 1500 for gmin stepping.
NEWTON_START = ".option rshunt=1e10"

# fit of each pulse at wire 2 to the pulse at wire 1, moved and scaled
WINDOW = (-0.75 * UI, 1.5 * UI)
FIT_GRID = 0.1e-12
LARGEST_SHIFT = 15e-12

DATA_PROBES = ["v(a_rxp)", "v(a_rxn)", "v(b_rxp)", "v(b_rxn)"]
CLOCK_PROBES = ["v(ckp)", "v(ckn)"]

# The receiver's front end, as rx_group has it, loads the channel and the common modes exactly. Its
# clock buffer is kept because it turns a change of the clock's swing into a change of its delay.
# Its names follow rx_group's, so that the lane's bias node sets hold here.
FRONT_END = """.subckt wire_receiver vdd vss a_inp a_inn b_inp b_inn iref_rx a_outp a_outn b_outp b_outn ckp ckn cm1 cm2
Xbias vdd vss iref_rx nbias_buffer_a nbias_buffer_b nbias_delay_a nbias_delay_b nbias_clock rx_bias
Xterma vdd a_inp a_inn cm1 rx_termination
Xtermb vdd b_inp b_inn cm2 rx_termination
Xbuffera vdd vss a_inp a_inn nbias_buffer_a a_outp a_outn rx_data_buffer
Xbufferb vdd vss b_inp b_inn nbias_buffer_b b_outp b_outn rx_data_buffer
Xclockbuffer vdd vss cm1 cm2 nbias_clock ckp ckn rx_clock_buffer
Cw_nbias_buffer_a nbias_buffer_a vss {0.15f*wire*cfactor}
Cw_nbias_buffer_b nbias_buffer_b vss {0.15f*wire*cfactor}
Cw_nbias_delay_a nbias_delay_a vss {0.15f*wire*cfactor}
Cw_nbias_delay_b nbias_delay_b vss {0.15f*wire*cfactor}
Cw_nbias_clock nbias_clock vss {0.15f*wire*cfactor}
.ends wire_receiver
"""


def lane_text(load):
    """A lane without the receiver's delay stages, converter and slicers, named as the lane is."""
    bits = lambda p: " ".join(f"{p}_msb{i}" for i in range(4)) + " " + " ".join(f"{p}_lsb{i}" for i in range(4))
    trims = lambda p: " ".join(f"{p}_trim{k}_{b}" for k in (1, 2, 3) for b in range(6))
    phases = " ".join(f"phase{bit}" for bit in range(7))
    ports = (f"vdd_tx vss_tx vdd_rx vss_rx ck0 ck90 ck180 ck270 ck4 ck4b iref\n+ {bits('a')} {bits('b')}\n"
             f"+ {trims('a')}\n+ {trims('b')}\n+ {phases}\n+ iref_rx a_padp a_padn b_padp b_padn a_rxp a_rxn b_rxp b_rxn\n"
             "+ ckp ckn cm1 cm2")
    return (FRONT_END
            + f".subckt wire_lane {ports}\n+ params: wire_tx=1\n"
            f"Xtx vdd_tx vss_tx ck0 ck90 ck180 ck270 ck4 ck4b iref\n+ {bits('a')} {bits('b')}\n"
            f"+ {trims('a')}\n+ {trims('b')}\n+ {phases}\n+ a_padp a_padn b_padp b_padn tx_group wire_tx={{wire_tx}}\n"
            "Xchannela a_padp a_padn a_rxp a_rxn channel_pair\n"
            "Xchannelb b_padp b_padn b_rxp b_rxn channel_pair\n"
            "Xrx vdd_rx vss_rx a_rxp a_rxn b_rxp b_rxn iref_rx a_ctlep a_ctlen b_ctlep b_ctlen ckp ckn cm1 cm2 "
            "wire_receiver\n"
            ".ends wire_lane\n"
            f"Xlane {ports.replace(' vss_rx ', ' 0 ', 1)} wire_lane wire_tx={load:g}\n")


def step_time(step):
    """Bench time at which the slot of step 0, 1 or 2 is launched."""
    return group.FIRST_EDGE + (FIRST_STEP_SYMBOL + step * STEP_SYMBOLS) * UI


def stop_time():
    return step_time(2) + LATENCY_ALLOWANCE


def symbols():
    levels = [0] * FIRST_STEP_SYMBOL
    for level in (1, 2):
        levels += [level] * STEP_SYMBOLS
    return np.array(levels + [3] * (int(np.ceil(stop_time() / UI)) + 8 - len(levels)))


def netlist(setup, vdd, load, nodesets):
    """The transmitter, channel and receiver front end at one wire-load factor of tx_driver and tx_cm_switch."""
    stimulus = group.clock_sources() + group.data_sources({p: symbols() for p in PAIRS}, vdd)
    stimulus += group.trim_lines({p: [group.MIDSCALE] * 3 for p in PAIRS})
    stimulus += group.phase_lines(setup.get("phase", group.PHASE_REFERENCE))
    levels = "".join(f".include {path}\n" for path in setup["levels"])
    return f"""* wire run
.include {setup['header']}
.param wire={setup['wire']}
.include {setup['netlist']}
{levels}{lane_text(load)}
* supplies and bias references
Vtx vdd_tx 0 {{vdd}}
Vtxgnd vss_tx 0 0
Vrx vdd_rx 0 {{vdd}}
Iref vdd_tx iref {group.REFERENCE_CURRENT}
Iref_rx vdd_rx iref_rx {group.REFERENCE_CURRENT}

{stimulus}
{group.SOLVER}
{group.OP_START[0]}
{nodesets}"""


def operating_point_deck(setup, vdd):
    """The wire runs' operating point, which capacitance leaves the same at both wire loads."""
    return netlist(setup, vdd, LOADS[0], setup.get("nodesets", "")) + """.control
op
wrdata wireop.txt all
.endc
.end
"""


def wire_deck(setup, vdd, load, nodesets):
    probes = " ".join(DATA_PROBES + CLOCK_PROBES)
    text = netlist(setup, vdd, load, nodesets).replace(group.OP_START[0], NEWTON_START)
    return text + f""".save {probes}
.tran 1p {stop_time():.4g} 0 {group.step_of(setup)}
.control
run
wrdata wire{load:g}.txt {probes}
.endc
.end
"""


def every_nodeset(path):
    """A node set for every node of an operating point file, the devices' inner nodes left out."""
    try:
        table = spice.read_table(path)
    except (spice.SimulationError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: unreadable operating point: {error}") from error
    lines = []
    for name, values in table.items():
        if "#" in name:
            continue
        if values.size != 1 or not np.isfinite(values[0]):
            raise measure.MeasurementError(f"{path}: {name} is not one finite value")
        lines.append(f".nodeset v({name})={values[0]:.6g}\n")
    if len(lines) < 100:
        raise measure.MeasurementError(f"{path}: only {len(lines)} nodes")
    return "".join(lines)


@dataclass
class WireShift:
    """What doubling the wire loads of tx_driver and tx_cm_switch does at the receiver.

    delays and gains hold, for each pair, the move (s, later positive) and the scale of segments 1 to 3's
    pulses from wire 1 to wire 2. clock_rise and clock_fall are the moves of the forwarded clock's two
    crossings.
    """
    delays: dict
    gains: dict
    clock_rise: float
    clock_fall: float

    @property
    def clock(self):
        """Move of the sampling instants: the duty loop takes out a change of duty, so both edges move by the mean."""
        return (self.clock_rise + self.clock_fall) / 2


def fit_pulse(before, after, origin):
    """Delay and gain that best take the pulse in before onto the pulse in after, and the rest as a fraction.

    before and after are (time, values) of the two runs. Each pulse is the waveform less itself one UI
    earlier, on the window about origin, so a level held before the window drops out. The fit is
    after(t) = gain * before(t - delay), by least squares on a grid of delays.
    """
    before, after = measure._waveform(*before, "before"), measure._waveform(*after, "after")
    grid = origin + np.arange(WINDOW[0], WINDOW[1], group.EDGE / 40)
    for time, _ in (before, after):
        if grid[0] - UI - LARGEST_SHIFT < time[0] or grid[-1] + LARGEST_SHIFT > time[-1]:
            raise measure.MeasurementError(f"pulse window about {origin * 1e9:.3f} ns runs outside the run")

    pulse = lambda run, at: np.interp(at, *run) - np.interp(at - UI, *run)
    target = pulse(after, grid)
    best = None
    for delay in np.arange(-LARGEST_SHIFT, LARGEST_SHIFT + FIT_GRID / 2, FIT_GRID):
        moved = pulse(before, grid - delay)
        power = float(moved @ moved)
        if power <= 0:
            raise measure.MeasurementError(f"no pulse about {origin * 1e9:.3f} ns")
        gain = float(target @ moved) / power
        residual = float(np.sum((target - gain * moved) ** 2))
        if best is None or residual < best[2]:
            best = (float(delay), gain, residual)
    delay, gain, residual = best

    # refine the delay between grid points on a parabola through the residuals about the best
    around = [delay - FIT_GRID, delay, delay + FIT_GRID]
    residuals = []
    for point in around:
        moved = pulse(before, grid - point)
        residuals.append(float(np.sum((target - float(target @ moved) / float(moved @ moved) * moved) ** 2)))
    curvature = residuals[0] - 2 * residuals[1] + residuals[2]
    if curvature > 0:
        delay += 0.5 * FIT_GRID * (residuals[0] - residuals[2]) / curvature
        moved = pulse(before, grid - delay)
        gain = float(target @ moved) / float(moved @ moved)
        residual = float(np.sum((target - gain * moved) ** 2))
    if abs(delay) > LARGEST_SHIFT - 2 * FIT_GRID:
        raise measure.MeasurementError(f"pulse about {origin * 1e9:.3f} ns moves {delay * 1e12:+.1f} ps, "
                                       f"at the end of the {LARGEST_SHIFT * 1e12:.0f} ps search")
    if not gain > 0:
        raise measure.MeasurementError(f"pulse about {origin * 1e9:.3f} ns fits with a gain of {gain:.3g}")
    return delay, gain, residual / float(target @ target)


def clock_moves(before, after, start):
    """Mean move of the rising and of the falling zero crossings from before to after, each matched to the nearest.

    before and after are (time, values) of the two runs. Crossings within half a UI of either end of
    the window are left out, so that a crossing that moves across an end is not matched to its neighbour.
    """
    before, after = measure._waveform(*before, "before"), measure._waveform(*after, "after")
    stop = min(before[0][-1], after[0][-1])
    moves = []
    for edge in ("rise", "fall"):
        first, second = (measure.crossings(*run, 0.0, edge) for run in (before, after))
        first = first[(first > start + UI / 2) & (first < stop - UI / 2)]
        if first.size < 2 or second.size == 0:
            raise measure.MeasurementError(f"clock has {first.size} and {second.size} {edge} crossings after "
                                           f"{start * 1e9:.2f} ns at the two wire loads")
        nearest = second[np.argmin(np.abs(second[None, :] - first[:, None]), axis=1)]
        shift = nearest - first
        if np.max(np.abs(shift)) > UI / 4:
            raise measure.MeasurementError(f"a clock {edge} crossing moves {np.max(np.abs(shift)) * 1e12:.0f} ps")
        moves.append(float(np.mean(shift)))
    return tuple(moves)


def read_runs(before, after):
    """The shift from the wire-1 run's columns to the wire-2 run's, each a dict of time and the probes."""
    delays, gains = {}, {}
    for pair in PAIRS:
        runs = [(columns["time"], columns[f"v({pair}_rxp)"] - columns[f"v({pair}_rxn)"]) for columns in (before, after)]
        time, diff = runs[0]

        # find the first step at the receiver, a sixth of the swing above level 0
        bottom = float(np.min(diff))
        top = measure.mean_over(time, diff, time[-1] - 100e-12, time[-1])
        if top - bottom < 0.05:
            raise measure.MeasurementError(f"pair {pair}: the staircase swings {(top - bottom) * 1e3:.1f} mV "
                                           "at the receiver")
        rises = measure.crossings(time, diff, bottom + (top - bottom) / 6, "rise")
        rises = rises[rises > step_time(0)]
        if rises.size == 0:
            raise measure.MeasurementError(f"pair {pair}: no step from level 0 at the receiver")

        # fit each segment's pulse, segment k turning on at step k - 1
        found = []
        for step in range(3):
            try:
                found.append(fit_pulse(*runs, rises[0] + step * STEP_SYMBOLS * UI))
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"pair {pair}, segment {step + 1}: {error}") from error
        delays[pair] = np.array([delay for delay, _, _ in found])
        gains[pair] = np.array([gain for _, gain, _ in found])
        print(f"pair {pair}: step at the receiver {(rises[0] - step_time(0)) * 1e12:.0f} ps after its slot, "
              f"pulses at wire 2 move {np.round(delays[pair] * 1e12, 3)} ps and scale by {np.round(gains[pair], 5)}, "
              f"{100 * max(rest for _, _, rest in found):.2f} % left unfitted", flush=True)

    clock = [(columns["time"], columns["v(ckp)"] - columns["v(ckn)"]) for columns in (before, after)]
    rise, fall = clock_moves(*clock, CLOCK_SETTLE)
    print(f"clock: crossings at wire 2 move {rise * 1e12:+.3f} ps rising and {fall * 1e12:+.3f} ps falling", flush=True)
    return WireShift(delays, gains, rise, fall)


def run_from_nodesets(path, folder):
    """Run a wire deck from its node sets, or by the lane's ways of finding the operating point if that fails."""
    try:
        return group.run_transient(path, folder, 3600)
    except spice.SimulationError:
        log = Path(folder) / (path.stem + ".log")
        if not (log.is_file() and any(marker in log.read_text() for marker in group.OP_FAILED)):
            raise
    print(f"{path.name}: no operating point from the node sets, trying the lane's ways", flush=True)
    group.note_fallback(path, "the lane's operating-point ways")
    path.write_text(path.read_text().replace(NEWTON_START, group.OP_START[0]))
    return group.run_deck(path, folder)


def operating_point(setup, vdd, folder):
    """The wire runs' operating point, as a node set on every node."""
    path = Path(folder) / "wireop.sp"
    path.write_text(operating_point_deck(setup, vdd))
    print("wire runs' operating point", flush=True)
    group.run_deck(path, folder)
    return every_nodeset(Path(folder) / "wireop.txt")


def run_load(setup, vdd, load, nodesets, folder):
    """One wire run from the operating point's node sets; returns its time and probes."""
    probes = DATA_PROBES + CLOCK_PROBES
    path = Path(folder) / f"wire{load}.sp"
    path.write_text(wire_deck(setup, vdd, load, nodesets))
    print(f"wire run: {stop_time() * 1e9:.2f} ns, tx_driver and tx_cm_switch at wire {load}, "
          "levels 0, 1, 2, 3 on both pairs", flush=True)
    run_from_nodesets(path, folder)
    return dict(zip(["time"] + probes, measure.load_columns(Path(folder) / f"wire{load}.txt", probes)))


def run(setup, vdd, folder):
    """The operating point, then both wire runs side by side, each in a run folder of its own, and the shift."""
    nodesets = operating_point(setup, vdd, group.run_folder(folder, "wireop"))
    columns = group.run_workers(lambda load: run_load(setup, vdd, load, nodesets,
                                                      group.run_folder(folder, f"wire{load}")), LOADS)
    return read_runs(*columns)
