"""Receiver timing bench on known waveforms"""

import pytest

from hacklet import spice
from known_decks import control_block
from known_decks import run as run_known

FREQUENCY = 4e9

# stage delays in ps, in probe order, each different so that a swap shows
DELAYS = {"ctle": -20.0, "delay_match": 25.0, "divider": 10.0, "buffer1": 6.0, "buffer2": 8.0, "buffer3": 2.0,
          "converter1": 12.0, "converter2": 11.0, "converter3": 13.0, "driver": 9.0, "ckb": 1.0}


def phase(delay_ps):
    """SIN phase in degrees for a wave delayed by delay_ps."""
    return -360.0 * FREQUENCY * delay_ps * 1e-12


def wave(name, node, middle, amplitude, delay_ps):
    return f"V{name} {node} 0 sin({middle} {amplitude} {FREQUENCY:g} 0 0 {phase(delay_ps):.6f})\n"


def netlist(delays, flat=None, missing=None):
    """Pads, group nodes and converter nodes as sines with the given stage delays."""
    data = [delays["ctle"], delays["ctle"] + delays["delay_match"]]
    clock, total = [], 0.0
    for stage in ("divider", "buffer1", "buffer2", "buffer3", "converter1", "converter2", "converter3", "driver"):
        total += delays[stage]
        clock.append(total)
    text = "Vdd vdd 0 0.7\n"

    # pads: data difference on pair a, clock on the common modes, both crossing at zero delay
    text += wave("dap", "dap", 0, 0.05, 0) + wave("cmc", "cmc", 0, 0.01, 0)
    text += "Bap a_padp 0 v=0.5+v(dap)+v(cmc)\nBan a_padn 0 v=0.5-v(dap)+v(cmc)\n"
    text += "Bbp b_padp 0 v=0.5-v(cmc)\nBbn b_padn 0 v=0.5-v(cmc)\n"
    text += wave("cm1", "cm1", 0.6, 0.01, clock[0]) + wave("cm2", "cm2", 0.6, -0.01, clock[0])
    text += wave("slp", "a_slicep", 0.5, 0.08, data[1]) + wave("sln", "a_slicen", 0.5, -0.08, data[1])
    text += wave("ck", "ck", 0.35, 0.35, clock[7])
    text += wave("ckb", "ckb", 0.35, -0.35, clock[7] + delays["ckb"])

    # nodes inside the group, the clock buffer and the converter
    inner = {"a_ctlep": (0.5, 0.08, data[0]), "a_ctlen": (0.5, -0.08, data[0]),
             "ckp": (0.45, 0.2, clock[3]), "ckn": (0.45, -0.2, clock[3])}
    buffer = {"o1p": (0.45, 0.1, clock[1]), "o1n": (0.45, -0.1, clock[1]),
              "o2p": (0.45, 0.2, clock[2]), "o2n": (0.45, -0.2, clock[2])}
    converter = {"b1p": (0.35, -0.35, clock[4]), "b2p": (0.35, 0.35, clock[5]), "b3p": (0.35, -0.35, clock[6])}
    if flat is not None:
        for group in (inner, buffer, converter):
            if flat in group:
                group[flat] = (group[flat][0] + 0.1, 0.0, 0.0)
    for name, body in (("clockbuffer", buffer), ("cmos", converter), ("group", inner)):
        text += f".subckt {name} vdd\n"
        if name == "group":
            text += "Xclockbuffer vdd clockbuffer\nXcmos vdd cmos\n"
        for node, (middle, amplitude, delay) in body.items():
            if node != missing:
                text += wave(node, node, middle, amplitude, delay) if amplitude else f"V{node} {node} 0 {middle}\n"
        text += f"Rload vdd 0 1k\n.ends {name}\n"
    return text + "Xrx vdd group\n.tran 1p 4.2n\n"


def run(tmp_path, text):
    return run_known(tmp_path, "known timing", text, control_block("rx_timing.sp"))


def test_stage_delays(tmp_path):
    print("timing bench: eleven known stage delays")
    values = run(tmp_path, netlist(DELAYS))
    for stage, delay in DELAYS.items():
        name = "ckb_skew_ps" if stage == "ckb" else f"stage_{stage}_ps"
        assert values[name] == pytest.approx(delay, abs=0.3), name
    assert values["data_delay_ps"] == pytest.approx(5.0, abs=0.3)
    assert values["clock_buffer_ps"] == pytest.approx(26.0, abs=0.3)
    assert values["converter_ps"] == pytest.approx(45.0, abs=0.3)
    assert values["path_skew_ps"] == pytest.approx(66.0, abs=0.3)


def test_negative_skew_and_late_stage(tmp_path):
    print("timing bench: a slow data path and a 70 ps converter stage")
    delays = dict(DELAYS, delay_match=80.0, converter2=70.0, ckb=-2.0)
    values = run(tmp_path, netlist(delays))
    assert values["stage_delay_match_ps"] == pytest.approx(80.0, abs=0.3)
    assert values["stage_converter2_ps"] == pytest.approx(70.0, abs=0.3)
    assert values["ckb_skew_ps"] == pytest.approx(-2.0, abs=0.3)
    assert values["path_skew_ps"] == pytest.approx(130.0 - 60.0, abs=0.3)


def test_flat_stage_fails(tmp_path):
    print("timing bench: a converter stage without edges must fail")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, netlist(DELAYS, flat="b2p"))


def test_missing_node_fails(tmp_path):
    print("timing bench: a missing clock buffer node must fail")
    with pytest.raises(spice.SimulationError):
        run(tmp_path, netlist(DELAYS, missing="o2n"))
