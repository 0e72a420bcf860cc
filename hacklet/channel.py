"""Coupled RLGC channel"""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

from hacklet import spice

NETLIST = spice.ROOT / "circuits" / "channel_pair.sp"
PLOT = spice.ROOT / "doc" / "plots" / "channel_loss.png"
RUNS = spice.ROOT / "build" / "channel"
SKEWED_NETLIST = RUNS / "skewed" / "channel_pair.sp"

# Each cell of the ladder is at most this long
MAX_CELL = 1e-3

# Pole frequencies of the skin and dielectric networks
SKIN_CORNERS = (0.075e9, 0.85e9, 9.5e9)
DIELECTRIC_CORNERS = (0.13e9, 1.45e9, 16e9)
FIT_BAND = (0.1e9, 20e9)

# The capacitances are the values at this frequency. The dielectric
# branches make the capacitance rise towards DC, so the ideal capacitor
# of each cell is set to hit it here.
REFERENCE_FREQUENCY = 4e9

PAD_CAPACITANCE = "{150f*cfactor}"
PORT_IMPEDANCE = 50.0


@dataclass(frozen=True)
class Section:
    """Per-unit-length values of one coupled section, in SI units per metre."""
    name: str
    length: float
    inductance: float
    mutual_inductance: float
    capacitance: float
    mutual_capacitance: float
    resistance: float
    skin: float
    loss_tangent: float

    def __post_init__(self):
        values = {key: getattr(self, key) for key in self.__dataclass_fields__ if key != "name"}
        for key, value in values.items():
            if not math.isfinite(value):
                raise ValueError(f"section {self.name}: {key} is {value}")
        if self.length <= 0:
            raise ValueError(f"section {self.name}: length must be positive, got {self.length} m")
        if self.inductance <= 0 or self.capacitance <= 0:
            raise ValueError(f"section {self.name}: inductance and capacitance must be positive")
        if abs(self.mutual_inductance) >= self.inductance:
            raise ValueError(f"section {self.name}: mutual inductance must be smaller "
                             "than the self inductance in magnitude")
        for key in ("mutual_capacitance", "resistance", "skin", "loss_tangent"):
            if values[key] < 0:
                raise ValueError(f"section {self.name}: {key} must not be negative, got {values[key]}")
        if self.loss_tangent >= 0.5:
            raise ValueError(f"section {self.name}: loss tangent {self.loss_tangent} is not a dielectric")

    def series_impedance(self, frequency, mode):
        """Series impedance per metre of one line in the odd or even mode."""
        sign = {"odd": -1, "even": 1}[mode]
        frequency = np.asarray(frequency, dtype=float)
        omega = 2 * np.pi * frequency
        impedance = self.resistance + 1j * omega * (self.inductance + sign * self.mutual_inductance)
        for weight, corner in zip(skin_weights(), SKIN_CORNERS):
            ratio = 1j * frequency / corner
            impedance = impedance + self.skin * weight * ratio / (1 + ratio)
        return impedance

    def shunt_admittance(self, frequency, mode):
        """Shunt admittance per metre of one line in the odd or even mode."""
        capacitance = self.capacitance + {"odd": 2, "even": 0}[mode] * self.mutual_capacitance
        return dielectric_admittance(frequency, capacitance, self.loss_tangent)

    def modal_values(self, mode, frequency=REFERENCE_FREQUENCY):
        """Impedance per line and delay per metre of one mode at one frequency."""
        impedance = self.series_impedance(frequency, mode)
        admittance = self.shunt_admittance(frequency, mode)
        gamma = np.sqrt(impedance * admittance)
        return float(abs(np.sqrt(impedance / admittance))), float(gamma.imag / (2 * np.pi * frequency))


# Package substrate trace, then a short microstrip on the board. The
# inductive coupling exceeds the capacitive one, so the even mode is the
# slower one.
CHANNEL = (
    Section("package", length=10e-3, inductance=320e-9, mutual_inductance=50e-9,
            capacitance=103e-12, mutual_capacitance=8.5e-12,
            resistance=45.0, skin=555.0, loss_tangent=0.02),
    Section("board", length=50e-3, inductance=320e-9, mutual_inductance=45e-9,
            capacitance=105e-12, mutual_capacitance=5.5e-12,
            resistance=10.0, skin=278.0, loss_tangent=0.02),
)


# Longer board with one leg of each pair longer than the other, for checking that the receiver's operating
# point does not depend on the board. It is written under build/ only and no signoff bench includes it.
LONG_BOARD = 80e-3
EXTRA_LEG = 0.6e-3


def skewed_channel(sections=CHANNEL, board=LONG_BOARD, extra=EXTRA_LEG):
    """The channel with its last section lengthened, and an uncoupled section that only the p leg carries."""
    *front, last = sections
    longer = dataclasses.replace(last, length=board)
    leg = dataclasses.replace(last, name=f"{last.name} p leg", length=extra, mutual_inductance=0.0,
                              mutual_capacitance=0.0)
    return (*front, longer), leg


@cache
def skin_weights():
    """Stage resistances, per unit of skin coefficient, whose sum follows sqrt(f / 1 GHz)."""
    frequency = np.geomspace(*FIT_BAND, 200)
    ratio = frequency[:, None] / np.array(SKIN_CORNERS)[None, :]
    target = np.sqrt(frequency / 1e9)
    weights, _ = nnls(ratio**2 / (1 + ratio**2) / target[:, None], np.ones_like(frequency))
    return tuple(weights)


@cache
def dielectric_weights():
    """Branch capacitances, per unit of capacitance and loss tangent, for a flat loss tangent."""
    frequency = np.geomspace(*FIT_BAND, 200)
    ratio = frequency[:, None] / np.array(DIELECTRIC_CORNERS)[None, :]
    weights, _ = nnls(ratio / (1 + ratio**2), np.ones_like(frequency))
    return tuple(weights)


def dielectric_branches(capacitance, loss_tangent):
    """Ideal capacitance and series (R, C) branches that give a capacitance its loss tangent."""
    branches = []
    lossless = capacitance
    for weight, corner in zip(dielectric_weights(), DIELECTRIC_CORNERS):
        branch = weight * loss_tangent * capacitance
        if branch <= 0:
            continue
        lossless -= branch / (1 + (REFERENCE_FREQUENCY / corner) ** 2)
        branches.append((1 / (2 * np.pi * corner * branch), branch))
    return lossless, branches


def dielectric_admittance(frequency, capacitance, loss_tangent):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    lossless, branches = dielectric_branches(capacitance, loss_tangent)
    admittance = 1j * omega * lossless
    for resistance, branch in branches:
        admittance = admittance + 1j * omega * branch / (1 + 1j * omega * resistance * branch)
    return admittance


# Netlist

def cells(sections):
    """Cut each section into equal cells no longer than MAX_CELL."""
    result = []
    for section in sections:
        count = math.ceil(section.length / MAX_CELL - 1e-9)
        result += [(section, section.length / count)] * count
    return result


def number(value):
    return f"{value:.6g}"


def series_lines(line, index, start, end, section, length):
    """DC resistance, skin stages and external inductance of one cell, in series."""
    elements = []
    if section.resistance > 0:
        elements.append([("R", section.resistance * length)])
    for weight, corner in zip(skin_weights(), SKIN_CORNERS):
        resistance = section.skin * weight * length
        if resistance > 0:
            elements.append([("R", resistance), ("L", resistance / (2 * np.pi * corner))])
    nodes = [start] + [f"{line}{index}s{stage}" for stage in range(1, len(elements) + 1)]
    lines = []
    for stage, group in enumerate(elements):
        for kind, value in group:
            lines.append(f"{kind}{nodes[stage + 1]} {nodes[stage]} {nodes[stage + 1]} {number(value)}")
    lines.append(f"L{line}{index} {nodes[-1]} {end} {number(section.inductance * length)}")
    return lines


def shunt_lines(name, top, bottom, capacitance, loss_tangent):
    lossless, branches = dielectric_branches(capacitance, loss_tangent)
    lines = [f"C{name} {top} {bottom} {number(lossless)}"]
    for stage, (resistance, branch) in enumerate(branches, start=1):
        middle = f"{name}d{stage}"
        lines.append(f"R{middle} {top} {middle} {number(resistance)}")
        lines.append(f"C{middle} {middle} {bottom} {number(branch)}")
    return lines


def ladder_lines(sections, ends=("outp", "outn")):
    ladder = cells(sections)
    count = len(ladder)

    def node(line, index):
        if index == 0:
            return f"in{line}"
        if index == count:
            return ends["pn".index(line)]
        return f"{line}{index}"

    # series cells
    lines = []
    for index, (section, length) in enumerate(ladder):
        lines.append(f"* cell {index + 1}, {section.name}")
        for line in "pn":
            lines += series_lines(line, index + 1, node(line, index), node(line, index + 1), section, length)
        coupling = section.mutual_inductance / section.inductance
        lines.append(f"K{index + 1} Lp{index + 1} Ln{index + 1} {number(coupling)}")

    # shunt networks, half a cell on each side of every node
    lines.append("* shunt networks")
    for index in range(count + 1):
        shares = {}
        for neighbour in (index - 1, index):
            if 0 <= neighbour < count:
                section, length = ladder[neighbour]
                shares[section] = shares.get(section, 0.0) + length / 2
        for share, (section, length) in enumerate(shares.items()):
            tag = f"{index}" if share == 0 else f"{index}x{share}"
            p, n = node("p", index), node("n", index)
            lines += shunt_lines(f"gp{tag}", p, "0", section.capacitance * length, section.loss_tangent)
            lines += shunt_lines(f"gn{tag}", n, "0", section.capacitance * length, section.loss_tangent)
            if section.mutual_capacitance > 0:
                lines += shunt_lines(f"m{tag}", p, n, section.mutual_capacitance * length,
                                     section.loss_tangent)
    return lines


def leg_lines(section, start, end):
    """One uncoupled line of a section from start to end, cut into cells as the ladder is."""
    ladder = cells([section])
    count = len(ladder)
    node = lambda index: start if index == 0 else end if index == count else f"k{index}"

    # series cells
    lines = [f"* {section.name}"]
    for index, (_, length) in enumerate(ladder):
        lines += series_lines("k", index + 1, node(index), node(index + 1), section, length)

    # shunt networks, half a cell on each side of every node
    for index in range(count + 1):
        share = sum(ladder[cell][1] / 2 for cell in (index - 1, index) if 0 <= cell < count)
        lines += shunt_lines(f"gk{index}", node(index), "0", section.capacitance * share, section.loss_tangent)
    return lines


def describe(section):
    odd_impedance, odd_delay = section.modal_values("odd")
    even_impedance, even_delay = section.modal_values("even")
    return (f"* {section.name}: {section.length * 1e3:g} mm, L {section.inductance * 1e9:g} nH/m, "
            f"Lm {section.mutual_inductance * 1e9:g} nH/m, C {section.capacitance * 1e12:g} pF/m, "
            f"Cm {section.mutual_capacitance * 1e12:g} pF/m,\n"
            f"*   R {section.resistance:g} ohm/m, skin {section.skin:g} ohm/m at 1 GHz, "
            f"tan d {section.loss_tangent:g}, odd {odd_impedance:.1f} ohm {odd_delay * 1e9:.2f} ps/mm, "
            f"even {even_impedance:.1f} ohm {even_delay * 1e9:.2f} ps/mm")


def netlist(sections=CHANNEL, leg=None):
    lines = ["* channel of one pair: package and board",
             "* Generated by hacklet/channel.py (python -m hacklet.channel). Do not edit by hand.",
             "* Modal impedances per line and delays are at 4 GHz."]
    if leg is not None:
        lines[0] += f", with {leg.length * 1e3:g} mm more on the p leg (not a signoff channel)"
    lines += [describe(section) for section in sections] + ([] if leg is None else [describe(leg)])
    lines += ["", ".subckt channel_line inp inn outp outn"]
    if leg is None:
        lines += ladder_lines(sections)
    else:
        lines += ladder_lines(sections, ("legp", "outn")) + leg_lines(leg, "legp", "outp")
    lines += [".ends channel_line", "",
              ".subckt channel_pair inp inn outp outn",
              "Xline inp inn outp outn channel_line"]
    lines += [f"Cpad{pin} {pin} 0 {PAD_CAPACITANCE}" for pin in ("inp", "inn", "outp", "outn")]
    lines += [".ends channel_pair", ""]
    return "\n".join(lines)


def write(path=NETLIST, sections=CHANNEL, leg=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sections, leg))
    return path


# Analytic reference

def modal_line(frequency, sections, mode):
    """Cascade of continuous lines of one mode, each port referenced to 50 ohm."""
    band = skrf.Frequency.from_f(frequency, unit="hz")
    network = None
    for section in sections:
        impedance = section.series_impedance(frequency, mode)
        admittance = section.shunt_admittance(frequency, mode)
        medium = skrf.media.DefinedGammaZ0(band, z0_port=PORT_IMPEDANCE,
                                           z0=np.sqrt(impedance / admittance),
                                           gamma=np.sqrt(impedance * admittance))
        line = medium.line(section.length, "m")
        network = line if network is None else network ** line
    return network


def single_ended(frequency, sections=CHANNEL):
    """Four-port of the pair, ports inp, inn, outp, outn, from its odd and even modes."""
    odd = modal_line(frequency, sections, "odd").s
    even = modal_line(frequency, sections, "even").s
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for row in range(2):
        for column in range(2):
            s[:, 2 * row, 2 * column] = (even[:, row, column] + odd[:, row, column]) / 2
            s[:, 2 * row + 1, 2 * column + 1] = s[:, 2 * row, 2 * column]
            s[:, 2 * row, 2 * column + 1] = (even[:, row, column] - odd[:, row, column]) / 2
            s[:, 2 * row + 1, 2 * column] = s[:, 2 * row, 2 * column + 1]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_IMPEDANCE)


def analytic_s21(frequency, sections=CHANNEL):
    """SDD21 and SCC21 of the continuous lines, as complex arrays."""
    frequency = np.asarray(frequency, dtype=float)
    network = single_ended(frequency, sections)
    network.se2gmm(p=2)
    return network.s[:, 1, 0], network.s[:, 3, 2]


# ngspice runs

def differential_s21(outp, outn, drive=1.0):
    """SDD21 from the far-end voltages, for a differential source of open-circuit voltage drive."""
    return (outp - outn) / (drive / 2)


def common_s21(outp, outn, drive=1.0):
    """SCC21 from the far-end voltages, for a common-mode source of open-circuit voltage drive."""
    return (outp + outn) / 2 / (drive / 2)


def port_lines(name, drive_p, drive_n):
    return [f"Vs{name}p s{name}p 0 {drive_p}",
            f"Vs{name}n s{name}n 0 {drive_n}",
            f"Rs{name}p s{name}p {name}inp {PORT_IMPEDANCE:g}",
            f"Rs{name}n s{name}n {name}inn {PORT_IMPEDANCE:g}",
            f"X{name} {name}inp {name}inn {name}outp {name}outn channel_line",
            f"Rl{name}p {name}outp 0 {PORT_IMPEDANCE:g}",
            f"Rl{name}n {name}outn 0 {PORT_IMPEDANCE:g}"]


def ac_deck(netlist_path=NETLIST, points=320, stop=16e9):
    lines = ["channel ac, differential and common-mode drive",
             ".param cfactor=1",
             f".include {Path(netlist_path).resolve()}"]
    lines += port_lines("d", "dc 0 ac 0.5", "dc 0 ac -0.5")
    lines += port_lines("c", "dc 0 ac 1", "dc 0 ac 1")
    step = stop / points
    lines += [f".ac lin {points} {number(step)} {number(stop)}",
              ".control", "run",
              "wrdata ac.txt real(v(doutp)) imag(v(doutp)) real(v(doutn)) imag(v(doutn))"
              " real(v(coutp)) imag(v(coutp)) real(v(coutn)) imag(v(coutn))",
              ".endc", ".end", ""]
    return "\n".join(lines)


def complex_column(table, node):
    return table[f"real(v({node}))"] + 1j * table[f"imag(v({node}))"]


def read_ac(path):
    table = spice.read_table(path)
    frequency = table["frequency"]
    sdd21 = differential_s21(complex_column(table, "doutp"), complex_column(table, "doutn"))
    scc21 = common_s21(complex_column(table, "coutp"), complex_column(table, "coutn"))
    return frequency, sdd21, scc21


def simulate_ac(folder=RUNS / "ac", netlist_path=NETLIST):
    """Run the ladder in ngspice and return frequency, SDD21 and SCC21."""
    folder = spice.prepare(folder)
    deck = folder / "channel_ac.sp"
    deck.write_text(ac_deck(netlist_path))
    (folder / "ac.txt").unlink(missing_ok=True)
    spice.run(deck, folder)
    return read_ac(folder / "ac.txt")


# Pulse response

PULSE = {"delay": 50e-12, "edge": 20e-12, "width": 125e-12}


def pulse_deck(netlist_path=NETLIST, stop=3e-9):
    flat = PULSE["width"] - PULSE["edge"]
    shape = f"{number(PULSE['delay'])} {number(PULSE['edge'])} {number(PULSE['edge'])} {number(flat)} 1"
    lines = ["channel differential pulse response",
             ".param cfactor=1",
             f".include {Path(netlist_path).resolve()}"]
    lines += port_lines("d", f"pulse(0 0.5 {shape})", f"pulse(0 -0.5 {shape})")
    lines += [f".tran 1p {number(stop)} 0 1p",
              ".control", "run",
              "wrdata pulse.txt v(doutp) v(doutn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate_pulse(folder=RUNS / "pulse", netlist_path=NETLIST, step=1e-12):
    """Differential far-end pulse response on a uniform time grid."""
    folder = spice.prepare(folder)
    deck = folder / "channel_pulse.sp"
    deck.write_text(pulse_deck(netlist_path))
    (folder / "pulse.txt").unlink(missing_ok=True)
    spice.run(deck, folder)
    table = spice.read_table(folder / "pulse.txt")
    time = np.arange(0, table["time"][-1], step)
    return time, np.interp(time, table["time"], table["v(doutp)"] - table["v(doutn)"])


def pulse_spectrum(frequency):
    """Spectrum of the trapezoidal differential source of 1 V open-circuit amplitude."""
    width, edge = PULSE["width"], PULSE["edge"]
    centre = PULSE["delay"] + edge / 2 + width / 2
    shape = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    return shape * np.exp(-2j * np.pi * frequency * centre)


def analytic_pulse(time_step=1e-12, count=8192, highest=100e9, sections=CHANNEL):
    """Differential far-end pulse response from an inverse FFT of the analytic SDD21."""
    frequency = np.fft.rfftfreq(count, time_step)
    band = frequency <= highest
    response = np.zeros_like(frequency, dtype=complex)
    # Evaluate the DC bin just above DC, where the line impedance is finite
    evaluated = np.maximum(frequency[band], 1e3)
    sdd21, _ = analytic_s21(evaluated, sections)
    response[band] = sdd21 * pulse_spectrum(frequency[band]) / 2
    time = np.arange(count) * time_step
    return time, np.fft.irfft(response, n=count) / time_step


def peak(time, response):
    """Peak value of a pulse response and the time of its main lobe.

    The top of the response is nearly flat, and a ripple above 25 GHz, where
    the ladder no longer follows the line, moves the arg max by up to 15 ps.
    The time is therefore the centroid of the part above half the peak.
    """
    top = float(np.max(response))
    lobe = np.nonzero(response >= top / 2)[0]
    lobe = np.arange(lobe[0], lobe[-1] + 1)
    return top, float(np.sum(time[lobe] * response[lobe]) / np.sum(response[lobe]))


def response_window(response, share=0.01):
    """Slice from the first to the last sample above share of the peak."""
    above = np.nonzero(np.abs(response) > share * np.max(response))[0]
    return slice(above[0], above[-1] + 1)


def phase_delay(frequency, s21, at):
    """Phase delay at one frequency from the unwrapped phase of a sweep that starts near DC."""
    phase = np.unwrap(np.angle(s21))
    return float(-np.interp(at, frequency, phase) / (2 * np.pi * at))


def decibels(value):
    return 20 * np.log10(np.abs(value))


# Plot

def plot(path=PLOT, folder=RUNS / "plot"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print("running the ladder in ngspice", flush=True)
    frequency, sdd21, scc21 = simulate_ac(folder)
    smooth = np.linspace(10e6, 16e9, 800)
    reference_dd, reference_cc = analytic_s21(smooth)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(smooth / 1e9, decibels(reference_dd), color="tab:blue", label="SDD21 analytic")
    axes.plot(frequency / 1e9, decibels(sdd21), "o", color="tab:blue", markersize=2.5, markevery=8,
              label="SDD21 ladder")
    axes.plot(smooth / 1e9, decibels(reference_cc), color="tab:orange", label="SCC21 analytic")
    axes.plot(frequency / 1e9, decibels(scc21), "o", color="tab:orange", markersize=2.5, markevery=8,
              label="SCC21 ladder")
    axes.set_xlim(0, 16)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Magnitude (dB)")
    axes.set_title("Channel of one pair without pads")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def summary(sections=CHANNEL):
    frequency = np.array([1e9, REFERENCE_FREQUENCY])
    sdd21, scc21 = analytic_s21(frequency, sections)
    odd = sum(section.modal_values("odd")[1] * section.length for section in sections)
    even = sum(section.modal_values("even")[1] * section.length for section in sections)
    return {"sdd21_4g_db": float(decibels(sdd21[1])), "scc21_4g_db": float(decibels(scc21[1])),
            "odd_delay_ps": odd * 1e12, "even_delay_ps": even * 1e12}


def leg_skew(leg):
    """Delay of the p leg's extra section, the skew inside the pair, in seconds."""
    return leg.modal_values("odd")[1] * leg.length


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the channel netlist and, optionally, its loss plot.")
    parser.add_argument("--plot", action="store_true", help=f"also draw {PLOT.relative_to(spice.ROOT)}")
    parser.add_argument("--skewed", action="store_true",
                        help=f"write the longer, skewed variant to {SKEWED_NETLIST.relative_to(spice.ROOT)} instead")
    args = parser.parse_args(argv)

    # write the skewed variant alone
    if args.skewed:
        sections, leg = skewed_channel()
        path = write(SKEWED_NETLIST, sections, leg)
        print(f"wrote {path.relative_to(spice.ROOT)}")
        for key, value in summary(sections).items():
            print(f"{key} = {value:.2f}")
        print(f"board_mm = {sections[-1].length * 1e3:g}")
        print(f"skew_ps = {leg_skew(leg) * 1e12:.2f}")
        return 0

    path = write()
    print(f"wrote {path.relative_to(spice.ROOT)}")
    for key, value in summary().items():
        print(f"{key} = {value:.2f}")
    if args.plot:
        try:
            path = plot()
        except spice.SimulationError as error:
            print(f"FAILED: {error}", file=sys.stderr)
            return 1
        print(f"wrote {path.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
