"""Path-delay drift between trainings"""

import re
from dataclasses import dataclass

import numpy as np

from hacklet import group, measure, spice

UI = group.UI
PAIRS = group.PAIRS

TEMPERATURE_LINE = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)[ \t]*$", re.I | re.M)
SUPPLY_LINE = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.I | re.M)

# drift runs: the staircase's first 3.3 ns, so that ck and ckb each rise at least once after the duty
# loop has settled at 3 ns and the first step (3 to 2, launched at 2.1 ns) has reached the slicers
CLOCK_SETTLE = 3.0e-9
STOP = 3.3e-9
BASELINE = 100e-12
DRIFT_TIMEOUT = 600  # CPU seconds of a run


def conditions_of(text):
    """Temperature (C) and supply (V) that a corner's header sets, each on exactly one line."""
    found = []
    for name, pattern in (("temperature", TEMPERATURE_LINE), ("supply", SUPPLY_LINE)):
        values = pattern.findall(text)
        if len(values) != 1:
            raise measure.MeasurementError(f"the header sets the {name} on {len(values)} lines, not one")
        try:
            found.append(float(values[0]))
        except ValueError as error:
            raise measure.MeasurementError(f"the header's {name} {values[0]!r} is not a number") from error
    return tuple(found)


def header_at(text, temperature, supply):
    """A corner's header with its temperature and supply replaced, models and passives kept."""
    conditions_of(text)
    text = TEMPERATURE_LINE.sub(f".temp {temperature:g}", text)
    return SUPPLY_LINE.sub(f".param vdd={supply:g}", text)


def other_end(value, ends):
    """The end of a range farther from value; the lower end where both are as far."""
    low, high = sorted(ends)
    return high if round(high - value, 9) > round(value - low, 9) else low


def ranges():
    """Temperature and supply ranges, from the ends of the locked corners."""
    corners = spice.corners().values()
    temperatures = [float(corner["temp"]) for corner in corners]
    supplies = [float(corner["vdd"]) for corner in corners]
    return (min(temperatures), max(temperatures)), (min(supplies), max(supplies))


def conditions(text):
    """Temperature and supply of each drift run: the other end of the temperature range, of the supply's, and both."""
    temperature, supply = conditions_of(text)
    temperatures, supplies = ranges()
    other_temperature, other_supply = other_end(temperature, temperatures), other_end(supply, supplies)
    return {
        "temperature": (other_temperature, supply),
        "supply": (temperature, other_supply),
        "both": (other_temperature, other_supply),
    }


@dataclass
class PathTiming:
    """Each pair's sampling instant in the symbol: the mean phase of ck and ckb less the data latency (s)."""
    instants: dict
    latencies: dict
    clock: float


def circular_mean(phases, period):
    """Mean of phases taken about the first, so that a set that straddles the wrap does not split."""
    phases = np.asarray(phases, dtype=float) % period
    unwrapped = phases[0] + (phases - phases[0] + period / 2) % period - period / 2
    return float(np.mean(unwrapped) % period)


def path_timing(columns, vdd, launch):
    """The clock against the data from a staircase run's columns.

    The data latency is the first fall through two thirds of level 3 after launch, the middle of the
    step to level 2 for evenly spaced levels. The clock is read from CLOCK_SETTLE to STOP, so that the
    corner's staircase, which runs on, is read over the same edges as a drift run.
    """
    missing = [name for name in ["time", *group.CLOCK_PROBES, *group.SLICE_PROBES] if name not in columns]
    if missing:
        raise measure.MeasurementError(f"no column {missing} for the drift")
    time = columns["time"]
    edges = []
    for probe in group.CLOCK_PROBES:
        found = measure.crossings(time, columns[probe], vdd / 2, "rise")
        found = found[(found >= CLOCK_SETTLE) & (found <= STOP)]
        if found.size == 0:
            raise measure.MeasurementError(f"{probe}: {found.size} rising edges from {CLOCK_SETTLE * 1e9:.1f} to "
                                           f"{STOP * 1e9:.1f} ns")
        edges.append(found)
    clock = circular_mean(np.concatenate(edges) - launch, UI)

    instants, latencies = {}, {}
    for pair in PAIRS:
        diff = columns[f"v({pair}_slicep)"] - columns[f"v({pair}_slicen)"]
        top = measure.mean_over(time, diff, launch - BASELINE, launch)
        if top <= 0:
            raise measure.MeasurementError(f"pair {pair}: level 3 reads {top * 1e3:.1f} mV before the first step")
        falls = measure.crossings(time, diff, 2 * top / 3, "fall")
        falls = falls[falls > launch]
        if falls.size == 0:
            raise measure.MeasurementError(f"pair {pair}: no step from level 3 at the slicer input")
        latencies[pair] = float(falls[0] - launch)
        instants[pair] = float((clock - latencies[pair]) % UI)
    return PathTiming(instants, latencies, clock)


def wrapped(change):
    """A change of a phase in the symbol, taken the short way round: within half a symbol each way."""
    return float((change + UI / 2) % UI - UI / 2)


def changes(corner, others):
    """Each run's change of the sampling instant in the symbol from the corner's, the larger pair's, signed."""
    found = {}
    for name, timing in others.items():
        moves = [wrapped(timing.instants[p] - corner.instants[p]) for p in PAIRS]
        found[name] = max(moves, key=abs)
    return found


def split(corner, others):
    """Each run's move of the clock and of each pair's data latency from the corner's (s), signed.

    The instant is the clock less the latency, so a run's change of a pair's instant is its clock move
    less that pair's data move.
    """
    found = {}
    for name, timing in others.items():
        missing = [p for p in PAIRS if p not in timing.latencies or p not in corner.latencies]
        if missing:
            raise measure.MeasurementError(f"{name}: no data latency of pair {', '.join(missing)}")
        moves = {"clock": wrapped(timing.clock - corner.clock)}
        moves.update({p: float(timing.latencies[p] - corner.latencies[p]) for p in PAIRS})
        found[name] = moves
    return found


def worst(changes):
    """The largest change of all runs, as a size."""
    if not changes:
        raise measure.MeasurementError("no drift runs")
    return max(abs(change) for change in changes.values())
