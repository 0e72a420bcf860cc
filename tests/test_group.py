"""Group decks and their workers"""

import threading
import time
from pathlib import Path

import pytest

from hacklet import group, pulses, spice, wire

CASES = Path(__file__).parent / "cases"
COLLAPSED = "Initial Transient Solution\nTimestep too small; time = 1.27e-9"


def fake_setup(tmp_path, corner="tt"):
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "levels": [], "wire": 1.0,
            "delay_trim": None, "step": group.largest_step(corner)}


def fake_runs(monkeypatch, logs):
    """spice.run stand-in that gives each deck, by name, its logs in turn, and fails while the log holds an error."""
    calls = {}
    lock = threading.Lock()

    def run(path, folder, timeout=None):
        with lock:
            calls.setdefault(path.name, []).append(path.read_text())
            log = logs[path.name][len(calls[path.name]) - 1]
        (Path(folder) / (path.stem + ".log")).write_text(log)
        time.sleep(0.01)
        if "too small" in log or "could not" in log:
            raise spice.SimulationError(log)
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_workers_keep_the_order_and_the_count():
    print(f"twelve calls, {group.WORKERS} at a time, results in the order given")
    running, most = [0], [0]
    lock = threading.Lock()

    def work(item):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.02 * (12 - item) / 12)
        with lock:
            running[0] -= 1
        return item * item

    assert group.run_workers(work, range(12)) == [item * item for item in range(12)]
    assert most[0] == group.WORKERS


def test_a_failed_worker_fails_the_bench():
    print("seed 3 of 9 fails: the error reaches the caller and the seeds not started are dropped")
    started = []

    def work(seed):
        started.append(seed)
        time.sleep(0.02 if seed <= 3 else 0.2)
        if seed == 3:
            raise spice.SimulationError("seed 3: Timestep too small")
        return seed

    with pytest.raises(spice.SimulationError, match="seed 3"):
        group.run_workers(work, range(1, 10))
    assert len(started) < 9


@pytest.mark.parametrize("corner, step", [("tt", "3p"), ("ss_hot", "3p"), ("ss_cold", "3p"), ("ff_cold", "2p")])
def test_each_corner_starts_at_its_own_step(tmp_path, corner, step):
    print(f"{corner}: transients start at {step}")
    text = group.deck("prbs run", fake_setup(tmp_path, corner), "", 19e-9, group.SLICE_PROBES)
    assert f".tran 1p 1.9e-08 0 {step}\n" in text


def test_transient_decks_solve_with_klu_and_the_settled_runs_with_sparse(tmp_path):
    print("the group's transient decks carry KLU at a pivot threshold of 1e-2, the settled runs no solver option")
    transient = group.deck("prbs run", fake_setup(tmp_path, "ff_cold"), "", 19e-9, group.SLICE_PROBES)
    assert transient.count(".option klu pivrel=1e-2\n") == 1
    assert transient.index(".option klu") < transient.index(".tran ")
    for text in (wire.wire_deck(fake_setup(tmp_path), 0.7, 2, ""), wire.operating_point_deck(fake_setup(tmp_path), 0.7)):
        assert text.count(".option klu pivrel=1e-2\n") == 1
    settled = pulses.settled_deck(fake_setup(tmp_path), 0.7, 2)
    assert "klu" not in settled.lower()


def test_ff_cold_start_at_the_fine_step_is_no_fallback(monkeypatch, tmp_path, capsys):
    print("at ff_cold a deck runs at 2 ps on its first try and counts as no fallback")
    monkeypatch.setattr(group, "FALLBACKS", {})
    deck = tmp_path / "prbs.sp"
    deck.write_text(group.deck("prbs run", fake_setup(tmp_path, "ff_cold"), "", 19e-9, group.SLICE_PROBES))
    calls = fake_runs(monkeypatch, {"prbs.sp": ["done"]})
    assert group.run_deck(deck, tmp_path) == "ok"
    group.print_fallbacks()
    assert len(calls["prbs.sp"]) == 1 and " 0 2p\n" in calls["prbs.sp"][0]
    assert "deck_fallbacks = 0" in capsys.readouterr().out


def test_ff_cold_collapse_at_the_fine_step_fails(monkeypatch, tmp_path):
    print("at ff_cold a step collapse at 2 ps has no finer step to fall back to")
    monkeypatch.setattr(group, "FALLBACKS", {})
    deck = tmp_path / "prbs.sp"
    deck.write_text(group.deck("prbs run", fake_setup(tmp_path, "ff_cold"), "", 19e-9, group.SLICE_PROBES))
    calls = fake_runs(monkeypatch, {"prbs.sp": [COLLAPSED, "done"]})
    with pytest.raises(spice.SimulationError):
        group.run_deck(deck, tmp_path)
    assert len(calls["prbs.sp"]) == 1


def test_ff_cold_later_operating_point_way_still_counts(monkeypatch, tmp_path, capsys):
    print("at ff_cold a deck that needs the second operating-point way is a fallback")
    monkeypatch.setattr(group, "FALLBACKS", {})
    deck = tmp_path / "seed1.sp"
    deck.write_text(group.deck("clock seed 1", fake_setup(tmp_path, "ff_cold"), "", 4.4e-9, group.CLOCK_PROBES))
    fake_runs(monkeypatch, {"seed1.sp": ["operating point could not be simulated", "done"]})
    group.run_deck(deck, tmp_path)
    group.print_fallbacks()
    assert "deck_fallbacks = 1" in capsys.readouterr().out
    assert group.FALLBACKS["seed1.sp"] == ["operating-point way 2 of 3"]


def test_fallbacks_are_counted_from_workers(monkeypatch, tmp_path, capsys):
    print("twelve seeds in workers, seeds 2, 5 and 11 collapse at 3 ps once: deck_fallbacks = 3")
    monkeypatch.setattr(group, "FALLBACKS", {})
    collapsing = {2, 5, 11}
    logs = {f"seed{seed}.sp": [COLLAPSED, "done"] if seed in collapsing else ["done"] for seed in range(1, 13)}
    calls = fake_runs(monkeypatch, logs)

    def work(seed):
        folder = tmp_path / f"seed{seed}"
        folder.mkdir()
        deck = folder / f"seed{seed}.sp"
        deck.write_text(group.deck(f"clock seed {seed}", fake_setup(tmp_path), "", 4.4e-9, group.CLOCK_PROBES))
        return group.run_deck(deck, folder)

    assert group.run_workers(work, range(1, 13)) == ["ok"] * 12
    group.print_fallbacks()
    printed = capsys.readouterr().out
    assert "deck_fallbacks = 3" in printed
    assert sorted(group.FALLBACKS) == sorted(f"seed{seed}.sp" for seed in collapsing)
    assert all(" 0 2p\n" in calls[f"seed{seed}.sp"][1] for seed in collapsing)


def test_lane_bias_node_sets_follow_the_lane(monkeypatch, tmp_path):
    def run(path, folder, timeout=3600, echo=False):
        (Path(folder) / "bias.txt").write_text((CASES / "lane_bias_good.txt").read_text())
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    lines = group.bias_nodesets(fake_setup(tmp_path), tmp_path)
    print("\n".join(lines))
    assert lines == [".nodeset v(iref)=0.48240", ".nodeset v(iref_rx)=0.47120", ".nodeset v(xlane.xtx.nbias)=0.51334",
                     ".nodeset v(xlane.xrx.nbias_buffer_a)=0.39000", ".nodeset v(xlane.xrx.nbias_buffer_b)=0.39100",
                     ".nodeset v(xlane.xrx.nbias_delay_a)=0.41000", ".nodeset v(xlane.xrx.nbias_delay_b)=0.41100",
                     ".nodeset v(xlane.xrx.nbias_clock)=0.42000", ".nodeset v(xlane.xtx.xbias.amp_out)=0.49146",
                     ".nodeset v(xlane.xrx.xbias.mirror)=0.55556"]
    deck = (tmp_path / "bias.sp").read_text()
    assert "rx_bias" in deck and "tx_bias" in deck


def test_lane_bias_node_sets_need_the_receiver(monkeypatch, tmp_path):
    print("a table from the transmitter alone is refused when the lane's receiver is asked for")

    def run(path, folder, timeout=3600, echo=False):
        (Path(folder) / "bias.txt").write_text((CASES / "driver_bias_good.txt").read_text())
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="only"):
        group.bias_nodesets(fake_setup(tmp_path), tmp_path)


def test_model_runs_side_by_side_in_folders_of_their_own(monkeypatch, tmp_path):
    print("every model run starts in a folder of its own, the wire runs after their operating point")
    from hacklet import drift, pulses, wire

    started, lock = [], threading.Lock()

    def stand_in(name, result):
        def run(*args):
            folder = Path(args[-1])
            with lock:
                started.append((name, folder.name, sorted(path.name for path in folder.iterdir())))
            time.sleep(0.02)
            return result
        return run

    # the corner's instant sits 20 ps into the symbol (clock at 0, latency 105 ps), and each drift run moves
    # pair b's by its own amount, through its latency
    timing = lambda b: drift.PathTiming({"a": 20e-12, "b": 20e-12 + b}, {"a": 105e-12, "b": 105e-12 - b}, 0.0)
    moves = {"temperature": 2e-12, "supply": -1e-12, "both": 0.5e-12}
    pair = pulses.PairRuns(time=None, pulses=None, levels=None, latency=0.0, tail=None)
    settled = {p: {"slicer": [0.0, 1.0], "pad": [0.0, 2.0]} for p in group.PAIRS}
    monkeypatch.setattr(pulses, "run_staircase", stand_in("staircase", ({p: pair for p in group.PAIRS}, "clock",
                                                                        timing(0.0))))
    monkeypatch.setattr(pulses, "run_drift", lambda setup, name, temperature, supply, folder: (
        stand_in(f"drift_{name}", timing(moves[name]))(folder)))
    monkeypatch.setattr(pulses, "run_phase_law", lambda corner, folder, delays: stand_in("phase", "law")(folder))
    monkeypatch.setattr(pulses, "run_trim", stand_in("trim", "ratio"))
    monkeypatch.setattr(pulses, "run_settled", stand_in("settled", settled))
    monkeypatch.setattr(pulses, "compare_levels", lambda pairs: None)
    monkeypatch.setattr(wire, "operating_point", stand_in("wireop", "nodesets"))
    monkeypatch.setattr(wire, "run_load", lambda setup, vdd, load, nodesets, folder: (
        stand_in(f"wire{load}", (load, nodesets))(setup, vdd, load, nodesets, folder)))
    monkeypatch.setattr(wire, "read_runs", lambda before, after: (before, after))

    header = tmp_path / "header.spice"
    header.write_text((CASES / "header_ss_hot.spice").read_text())
    runs = pulses.run_with({"header": header}, "tt", tmp_path / "runs")
    names = [name for name, _, _ in started]
    print(names)
    assert sorted(names) == ["drift_both", "drift_supply", "drift_temperature", "phase", "settled", "staircase",
                             "trim", "wire1", "wire2", "wireop"]
    assert all(name == folder and ".spiceinit" in files for name, folder, files in started)
    assert names.index("wireop") < names.index("wire1") and names.index("wireop") < names.index("wire2")
    assert runs.wire == ((1, "nodesets"), (2, "nodesets")) and runs.trim_ratio == "ratio"
    assert runs.pairs["a"].settled == [0.0, 1.0] and runs.clock == "clock" and runs.phase == "law"
    assert runs.drift == pytest.approx(moves)


# sense sources for the energy by block

def test_sensed_text_returns_each_block_through_its_own_source():
    from hacklet import group
    text = (spice.ROOT / "circuits" / "tx_pair.sp").read_text()
    sensed = group.sensed_text(text, ("mux", "driver"))
    assert "Xmux vdd vss_mux msb0" in sensed
    assert "Xdriver vdd vss_driver t1p" in sensed
    assert "Xodt vdd padp padn tx_odt" in sensed
    body = sensed.split(".ends")[0]
    assert "Vgnd_mux vss_mux vss 0" in body and "Vgnd_driver vss_driver vss 0" in body


def test_sensed_text_refuses_a_missing_instance():
    from hacklet import group, spice
    text = (spice.ROOT / "circuits" / "tx_pair.sp").read_text()
    with pytest.raises(spice.SimulationError):
        group.sensed_text(text, ("mux", "bias"))
    with pytest.raises(spice.SimulationError):
        group.sensed_text(text.replace(".ends tx_pair", ""), ("mux",))


def test_sensed_levels_copies_only_the_transmitter_levels(tmp_path):
    from hacklet import group, spice
    circuits = spice.ROOT / "circuits"
    levels = [circuits / "channel_pair.sp"] + [circuits / f"{name}.sp" for name in group.LEVELS]
    sensed = group.sensed_levels({"levels": levels}, tmp_path)
    names = [path.name for path in sensed["levels"]]
    assert names == ["channel_pair.sp", "tx_pair_sensed.sp", "tx_group_sensed.sp", "rx_group.sp", "lane.sp"]
    assert "Vgnd_cma vss_cma vss 0" in (tmp_path / "tx_group_sensed.sp").read_text()
    assert "vgnd" not in (circuits / "tx_group.sp").read_text().lower()
    with pytest.raises(spice.SimulationError):
        group.sensed_levels({"levels": levels[:1] + levels[3:]}, tmp_path)


def test_every_instance_of_the_levels_matches_its_subcircuit_pins():
    print("each X line of tx_pair, tx_group, rx_group and lane gives as many nodes as its subcircuit has pins")
    from hacklet import clock

    names = group.CELLS + ["channel_pair"] + group.LEVELS
    texts = [(spice.ROOT / "circuits" / f"{name}.sp").read_text() for name in names]
    pins = {}
    for line in clock.logical_lines("\n".join(texts)):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1].lower()] = len([w for w in words[2:] if "=" not in w and w.lower() != "params:"])
    checked = 0
    for name, text in zip(names, texts):
        if name not in group.LEVELS:
            continue
        for line in clock.logical_lines(text):
            if line[0] in "Xx":
                target = clock.instance_target(line)
                nodes = [w for w in line.split()[1:] if "=" not in w and w.lower() != "params:"][:-1]
                assert len(nodes) == pins[target], f"{name}: {line}"
                checked += 1
    assert checked >= 10
