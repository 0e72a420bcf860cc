"""Driver bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from hacklet import group, spice

CELLS = ["tx_driver", "tx_bias", "tx_odt"]
MISMATCH_CELLS = {"tx_driver": "xdriver", "tx_bias": "xbias"}
SEEDS = list(range(1, 17))
SEGMENTS = 3
CODES = 64
MIDSCALE = 32
SIGMA_ONE_FIN = 0.030
PAIRS_PER_CALL = 8
REFERENCE_CURRENT = 100e-6
INPUT_SWING = 0.4
SOURCE_OHMS = 100
PAD_OHMS = 50
PAD_FARADS = 150e-15

# dc steps a level move and a code move take, tried in turn
RAMPS = ((4, 8), (8, 16))
DC_FAILED = ("simulation(s) aborted", "Timestep too small", "could not be simulated")


def subcircuit_devices(netlist_text, cell):
    """Names and fin counts of the transistors of one subcircuit, in netlist order."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b", netlist_text, re.M | re.S | re.I)
    if match is None:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in match.group(0).splitlines():
        if not line[:1] in ("N", "n"):
            continue
        fins = re.search(r"\bnfin\s*=\s*([0-9]+)", line, re.I)
        if fins is None or int(fins.group(1)) < 1:
            raise spice.SimulationError(f"{cell}: no fin count on {line.split()[0]}")
        devices.append((line.split()[0].lower(), int(fins.group(1))))
    if not devices:
        raise spice.SimulationError(f"{cell} holds no transistor")
    return devices


def mismatch(devices, seed):
    """Threshold offsets in volts, sigma = 30 mV / sqrt(nfin), fixed by the seed."""
    fins = np.array([count for _, count in devices], dtype=float)
    rng = np.random.default_rng(seed)
    return rng.standard_normal(fins.size) * SIGMA_ONE_FIN / np.sqrt(fins)


def mismatch_lines(devices_by_instance, seed):
    """alter lines that give every device its offset; seed None clears them."""
    lines = []
    for index, (instance, devices) in enumerate(devices_by_instance.items()):
        offsets = np.zeros(len(devices)) if seed is None else mismatch(devices, seed * 100 + index)
        for (name, _), offset in zip(devices, offsets):
            lines.append(f"alter @{name[0]}.{instance}.{name}[delvtrand] = {offset:.6e}")
    return lines


def bit(number, index):
    return f"(floor(({number}+0.5)/{2 ** index}) - 2*floor(({number}+0.5)/{2 ** (index + 1)}))"


def gray_bit(number, index):
    low, high = bit(number, index), bit(number, index + 1)
    return f"({low} + {high} - 2*{low}*{high})"


def trim_sources(vdd):
    """Trim bits from the sweep index in Gray order, plus fixed codes on vshift1..3.

    In Gray order one bit a segment changes from one code to the next, and each bit ramps
    between whole indices instead of jumping, so a dc step never flips a carry at once.
    """
    lines = [f"Vshift{segment} shift{segment} 0 0" for segment in range(1, SEGMENTS + 1)]
    index = "v(index)"
    below = f"floor({index}+1e-6)"
    for segment in range(1, SEGMENTS + 1):
        for number in range(6):
            ramp = (f"{gray_bit(below, number)} + ({index}-{below})*"
                    f"({gray_bit(below + '+1', number)} - {gray_bit(below, number)})")
            lines.append(f"Btrim{segment}_{number} trim{segment}_{number}_src 0 "
                         f"V = {vdd:.4f}*({ramp} + {bit(f'v(shift{segment})', number)})")
            lines.append(f"Rtrim{segment}_{number} trim{segment}_{number}_src trim{segment}_{number} {SOURCE_OHMS}")
    return lines


def path_sources(ramp=RAMPS[0]):
    """Level and code index along one path, so a single dc sweep of vpath meets no jump.

    At each code the path runs through the four levels (up at even codes, down at odd ones)
    and then moves the index to the next code. A level move takes one unit of vpath and a
    code move as many units as it takes more steps, so one dc step of vpath gives each move
    its own number of steps. vlevel adds to the level for the decks that hold fixed codes
    (vcodes = 0).
    """
    level_steps, code_steps = ramp
    span = code_steps / level_steps
    block = 3 + span
    code = f"min(floor((v(path)+1e-6)/{block:g}),{CODES - 1})"
    along = f"(v(path)-{block:g}*{code})"
    odd = f"({code}-2*floor({code}/2))"
    rise = f"min({along},3)"
    return ["Vpath path 0 0", "Vlevel level_extra 0 0", "Vcodes codes 0 1",
            f"Blevel level 0 V = {rise} + {odd}*(3-2*{rise}) + v(level_extra)",
            f"Bindex index 0 V = v(codes)*({code} + max({along}-3,0)/{span:g})"]


def path_end(ramp=RAMPS[0]):
    level_steps, code_steps = ramp
    return (CODES - 1) * (3 + code_steps / level_steps) + 3


def gray(index):
    return index ^ (index >> 1)


def by_code(rows):
    """Rows of a sweep in Gray order, put back in code order."""
    rows = np.asarray(rows)
    ordered = np.empty_like(rows)
    ordered[[gray(index) for index in range(len(rows))]] = rows
    return ordered


def input_sources(vdd):
    """Thermometer inputs ramped from the level node: segment k turns on between levels k - 1 and k."""
    low = vdd - INPUT_SWING
    lines = []
    for segment in range(1, SEGMENTS + 1):
        share = f"min(max(v(level)-{segment - 1},0),1)"
        lines.append(f"Bt{segment}p t{segment}p_src 0 V = {low:.4f} + {INPUT_SWING}*{share}")
        lines.append(f"Bt{segment}n t{segment}n_src 0 V = {vdd:.4f} - {INPUT_SWING}*{share}")
        lines.append(f"Rt{segment}p t{segment}p_src t{segment}p {SOURCE_OHMS}")
        lines.append(f"Rt{segment}n t{segment}n_src t{segment}n {SOURCE_OHMS}")
    return lines


def deck_text(setup, vdd, control, ramp=RAMPS[0], nodesets=(), wire=1):
    trims = " ".join(f"trim{s}_{b}" for s in range(1, SEGMENTS + 1) for b in range(6))
    lines = [
        "* driver trim sweep",
        f".include {setup['header']}",
        ".param wire=1",
        f".include {setup['netlist']}",
        "",
        "* supply and reference",
        "Vsupply vdd 0 {vdd}",
        f"Iref vdd iref {REFERENCE_CURRENT:g}",
        "",
        "* held thermometer inputs and trim codes",
        *path_sources(ramp),
        *input_sources(vdd),
        *trim_sources(vdd),
        "",
        "* driver, bias and termination",
        "Xbias vdd 0 iref nbias tx_bias",
        f"Xdriver vdd 0 t1p t1n t2p t2n t3p t3n {trims} nbias padp padn tx_driver wire={wire:g}",
        "Xodt vdd padp padn tx_odt",
        "",
        "* bench load",
        f"Rload_p vdd padp {{{PAD_OHMS}*rfactor}}",
        f"Rload_n vdd padn {{{PAD_OHMS}*rfactor}}",
        f"Cload_p padp 0 {{{PAD_FARADS:g}*cfactor}}",
        f"Cload_n padn 0 {{{PAD_FARADS:g}*cfactor}}",
        "",
        "* solver and starting guess",
        ".options klu",
        *nodesets,
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_lines(tag, codes=None, ramp=RAMPS[0]):
    """A dc sweep of the four levels at every code, or at the given codes of the three segments.

    The sweep starts each point from the one before, which is what keeps the points cheap. At
    -40 C a whole trim bit or input step in one go defeats Newton from the last point and costs
    gmin stepping (about 1 s a point, and it can fail), so the inputs move in quarter steps and
    only the whole codes and levels are read. The trim bits move in eighth steps, because at
    ff_cold a quarter step of a trim gate still fell back to gmin stepping every few codes.
    """
    level_steps = ramp[0]
    if codes is None:
        lines = [f"alter vshift{segment} dc = 0" for segment in range(1, SEGMENTS + 1)]
        lines += ["alter vcodes dc = 1", f"dc vpath 0 {path_end(ramp):g} {1 / level_steps:g}"]
    else:
        lines = [f"alter vshift{segment} dc = {code}" for segment, code in enumerate(codes, start=1)]
        lines += ["alter vcodes dc = 0", f"dc vlevel 0 3 {1 / level_steps:g}"]
    return lines + ["let diff = v(padp) - v(padn)",
                    "let lvl = v(level)",
                    "let code = v(index)",
                    f"wrdata points_{tag}.txt diff lvl code",
                    f'echo "wrote points_{tag}.txt"']


def parse_points(path, codes):
    """Levels (codes, 4) at the whole indices and levels of a sweep file, each there exactly once."""
    try:
        table = spice.read_table(path)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: unreadable sweep file ({error})") from error
    for name in ("diff", "lvl", "code"):
        if name not in table:
            raise spice.SimulationError(f"{path}: no column {name}")
    if not np.all(np.isfinite(table["diff"])):
        raise spice.SimulationError(f"{path}: a level is not finite")
    whole = np.ones(table["diff"].size, dtype=bool)
    for name in ("lvl", "code"):
        whole &= np.abs(table[name] - np.round(table[name])) < 1e-6
    levels = np.full((codes, 4), np.nan)
    for level, code, value in zip(np.round(table["lvl"][whole]), np.round(table["code"][whole]), table["diff"][whole]):
        if not (0 <= level < 4 and 0 <= code < codes):
            raise spice.SimulationError(f"{path}: point at level {level:g}, code {code:g} is outside the sweep")
        if np.isfinite(levels[int(code), int(level)]):
            raise spice.SimulationError(f"{path}: level {level:g} at code {code:g} appears twice")
        levels[int(code), int(level)] = value
    missing = int(np.sum(np.isnan(levels)))
    if missing:
        raise spice.SimulationError(f"{path}: {missing} of {4 * codes} points missing")
    return levels


def steps_of(levels):
    """Level steps from held levels (..., 4) -> (..., 3)."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] != 4:
        raise ValueError(f"levels must end in 4 values, got shape {levels.shape}")
    return np.diff(levels, axis=-1)


def trim_step_pct(steps, nominal):
    """Largest step between adjacent codes, % of nominal; steps has shape (seeds, 3, 64)."""
    steps = _sweep_array(steps, nominal)
    return float(100 * np.max(np.diff(steps, axis=-1)) / nominal)


def trim_range_pct(steps, nominal):
    """Smaller of the upward and downward range from mid-scale, % of nominal, worst segment and seed."""
    steps = _sweep_array(steps, nominal)
    up = steps[..., CODES - 1] - steps[..., MIDSCALE]
    down = steps[..., MIDSCALE] - steps[..., 0]
    return float(100 * np.min(np.minimum(up, down)) / nominal)


def segment_figures(steps, nominal):
    """Each segment's largest code step, range and range ends from mid-scale, % of nominal, worst seed.

    The low end is the smallest move down from the seed's own mid-scale step (negative), the high end
    the smallest move up, and the range the smaller of the two.
    """
    steps = _sweep_array(steps, nominal)
    largest = np.max(np.diff(steps, axis=-1), axis=(0, 2))
    down = np.min(steps[..., MIDSCALE] - steps[..., 0], axis=0)
    up = np.min(steps[..., CODES - 1] - steps[..., MIDSCALE], axis=0)
    figures = {}
    for index in range(SEGMENTS):
        segment = f"seg{index + 1}"
        figures[f"trim_step_pct_{segment}"] = float(100 * largest[index] / nominal)
        figures[f"trim_range_pct_{segment}"] = float(100 * min(up[index], down[index]) / nominal)
        figures[f"trim_low_pct_{segment}"] = float(-100 * down[index] / nominal)
        figures[f"trim_high_pct_{segment}"] = float(100 * up[index] / nominal)
    return figures


def level_ratio(levels):
    """Smallest step over largest, worst seed; levels has shape (seeds, 4)."""
    steps = steps_of(levels)
    if steps.ndim != 2 or steps.shape[0] == 0 or not np.all(np.isfinite(steps)):
        raise ValueError("level ratio needs finite levels for at least one seed")
    if np.any(steps <= 0):
        raise ValueError("a level step is not positive, so the levels are out of order")
    return float(np.min(steps.min(axis=1) / steps.max(axis=1)))


def _sweep_array(steps, nominal):
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 3 or steps.shape[1:] != (SEGMENTS, CODES) or steps.shape[0] == 0:
        raise ValueError(f"trim steps must have shape (seeds, 3, 64), got {steps.shape}")
    if not np.all(np.isfinite(steps)):
        raise ValueError("trim steps hold a value that is not finite")
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal level spacing must be positive, got {nominal}")
    return steps


def setup_for(corner, folder):
    header, netlist = group.header_and_netlist(corner, folder, CELLS)
    text = Path(netlist).read_text()
    devices = {instance: subcircuit_devices(text, cell) for cell, instance in MISMATCH_CELLS.items()}
    return {"header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "devices": devices}


def run_sweep(name, setup, vdd, control_for, folder, wire=1):
    """Run one sweep deck, again with finer steps and the bias node sets if the sweep loses convergence."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for attempt, ramp in enumerate(RAMPS):
        # node sets cost CPU time at every point of a sweep, not only the first, so only a second try has them
        nodesets = setup["nodesets"] if attempt else ()
        path.write_text(deck_text(setup, vdd, control_for(ramp), ramp, nodesets, wire))
        try:
            return spice.run(path, folder)
        except spice.SimulationError:
            lost = log.is_file() and any(marker in log.read_text() for marker in DC_FAILED)
            if not lost or attempt == len(RAMPS) - 1:
                raise
            log.rename(folder / f"{name}_ramp{attempt + 1}.log")
            if name not in setup.setdefault("fallbacks", []):
                setup["fallbacks"].append(name)
            finer = RAMPS[attempt + 1]
            print(f"{name}: sweep lost convergence, again with {finer[0]} steps a level, "
                  f"{finer[1]} a code and the bias node sets", flush=True)


def print_fallbacks(setup):
    """Count the decks that needed a second try, which shows a node without a defined state."""
    fallbacks = setup.get("fallbacks", [])
    if fallbacks:
        print(f"decks run again: {', '.join(fallbacks)}", flush=True)
    print(f"deck_fallbacks = {len(fallbacks)}")


def pair_models(steps_by_seed):
    from hacklet.link import PairModel

    return [PairModel(steps_mv=1e3 * steps, cursors=np.array([1.0]), main=0) for steps in steps_by_seed]


def train_seeds(models, folder):
    """The logic's trim on the models, eight pairs a call; returns codes (seeds, 3)."""
    from hacklet import training

    codes = []
    for call, start in enumerate(range(0, len(models), PAIRS_PER_CALL)):
        batch = models[start:start + PAIRS_PER_CALL]
        if len(batch) != PAIRS_PER_CALL:
            raise spice.SimulationError(f"training takes {PAIRS_PER_CALL} pairs a call, got {len(batch)}")
        print(f"training call {call + 1}: seeds {SEEDS[start]} to {SEEDS[start + len(batch) - 1]}", flush=True)
        result = training.train(batch, folder / f"training_{call + 1}", seed=call + 1)
        print(f"training call {call + 1}: ready {int(result.ready)}, flags {result.flags:#04x}", flush=True)
        if not result.ready:
            raise spice.SimulationError(f"training call {call + 1} ended without ready, flags {result.flags:#04x}")
        trim = np.asarray(result.trim, dtype=int)
        if trim.shape != (PAIRS_PER_CALL, SEGMENTS) or np.any((trim < 0) | (trim >= CODES)):
            raise spice.SimulationError(f"training call {call + 1} returned trim codes of shape {trim.shape}")
        codes += [list(map(int, row)) for row in trim]
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Driver bench: trim sweeps with mismatch, the logic's trim, levels.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="fewer seeds while designing")
    parser.add_argument("--no-training", action="store_true", help="stop after the sweeps")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "driver" / args.corner).resolve()
    seeds = SEEDS[:args.seeds]
    start = group.cpu_children()
    try:
        spice.prepare(folder)
        for stale in folder.glob("*/points_*.txt"):
            stale.unlink()
        vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corner(args.corner)["vdd"])
        setup = setup_for(args.corner, folder)
        setup["nodesets"] = group.bias_nodesets(setup, folder, transmitter="", receiver=None, places=6)
        count = sum(len(devices) for devices in setup["devices"].values())
        print(f"driver bench at {args.corner} in {folder}, {count} devices with mismatch", flush=True)

        def sweep(job):
            name, control_for, wire = job
            run_folder = group.run_folder(folder, name)
            run_sweep(name, setup, vdd, control_for, run_folder, wire)
            return run_folder

        # sweep the nominal spacing, at both wire loads, and every code with each seed
        # A DC sweep does not see capacitance, so the wire 2 shifts only show that the doubled loads change nothing else.
        clear = mismatch_lines(setup["devices"], None)
        jobs = [("nominal", lambda ramp: clear + sweep_lines("nominal", [MIDSCALE] * SEGMENTS, ramp), 1),
                ("nominal_wire2", lambda ramp: clear + sweep_lines("nominal_wire2", [MIDSCALE] * SEGMENTS, ramp), 2)]
        for seed in seeds:
            offsets = mismatch_lines(setup["devices"], seed)
            jobs.append((f"sweep_{seed}",
                         lambda ramp, offsets=offsets, seed=seed: offsets + sweep_lines(f"seed{seed}", ramp=ramp), 1))
        print(f"{len(jobs)} sweeps, {group.WORKERS} at a time", flush=True)
        folders = dict(zip([name for name, _, _ in jobs], group.run_workers(sweep, jobs)))

        nominal_steps = steps_of(parse_points(folders["nominal"] / "points_nominal.txt", 1)[0])
        nominal = float(np.mean(nominal_steps))
        print(f"nominal steps at code {MIDSCALE}: " + ", ".join(f"{1e3 * s:.2f}" for s in nominal_steps) + " mV",
              flush=True)
        doubled_steps = steps_of(parse_points(folders["nominal_wire2"] / "points_nominal_wire2.txt", 1)[0])
        print("nominal steps at wire 2: " + ", ".join(f"{1e3 * s:.2f}" for s in doubled_steps) + " mV", flush=True)
        steps = []
        for seed in seeds:
            points = folders[f"sweep_{seed}"] / f"points_seed{seed}.txt"
            steps.append(steps_of(by_code(parse_points(points, CODES))).T)
            print(f"seed {seed}: steps at code {MIDSCALE} "
                  + ", ".join(f"{1e3 * s:.2f}" for s in steps[-1][:, MIDSCALE]) + " mV", flush=True)
        print(f"cpu {group.cpu_children() - start:.0f} s", flush=True)
        steps = np.array(steps)
        figures = {
            "nominal_step_mv": 1e3 * nominal,
            "wire_nominal_step_shift_mv": 1e3 * (float(np.mean(doubled_steps)) - nominal),
            "trim_step_pct": trim_step_pct(steps, nominal),
            "trim_range_pct": trim_range_pct(steps, nominal),
            **segment_figures(steps, nominal),
        }

        # print the sweep figures now, so a failed training still leaves them judged
        for name, value in figures.items():
            print(f"{name} = {value:.4f}", flush=True)

        # trim on the model
        if not args.no_training:
            if len(seeds) % PAIRS_PER_CALL:
                raise spice.SimulationError(f"training needs a multiple of {PAIRS_PER_CALL} seeds")
            codes = train_seeds(pair_models(steps), folder)
            offsets = [mismatch_lines(setup["devices"], seed) for seed in seeds]

            def trained_control(tag):
                def control(ramp):
                    lines = []
                    for seed, seed_offsets, seed_codes in zip(seeds, offsets, codes):
                        lines += seed_offsets + sweep_lines(f"{tag}{seed}", seed_codes, ramp)
                    return lines
                return control

            # levels at those codes, and the same codes with the driver's wire loads doubled
            jobs = [("trained", trained_control("trained"), 1), ("trained_wire2", trained_control("trained_wire2_"), 2)]
            trained, doubled = group.run_workers(sweep, jobs)
            levels = np.array([parse_points(trained / f"points_trained{seed}.txt", 1)[0] for seed in seeds])
            for seed, seed_codes, row in zip(seeds, codes, levels):
                print(f"seed {seed}: codes {seed_codes}, steps "
                      + ", ".join(f"{1e3 * s:.2f}" for s in steps_of(row)) + " mV", flush=True)
            ratio = level_ratio(levels)
            print(f"level_ratio = {ratio:.4f}", flush=True)
            doubled = np.array([parse_points(doubled / f"points_trained_wire2_{seed}.txt", 1)[0] for seed in seeds])
            print(f"level_ratio_wire2 = {level_ratio(doubled):.4f}")
            print(f"wire_level_ratio_shift = {level_ratio(doubled) - ratio:.4f}")
        print_fallbacks(setup)
    except (spice.SimulationError, ValueError, RuntimeError, ImportError, OSError) as error:
        print(f"driver bench FAILED: {error}", file=sys.stderr)
        print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
        return 1

    print(f"cpu_seconds = {group.cpu_children() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
