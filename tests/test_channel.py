"""Channel ladder against the continuous lines"""

import dataclasses
import re

import numpy as np
import pytest

from hacklet import channel, spice


@pytest.fixture(scope="module")
def ac():
    print("running the ladder's AC sweep in ngspice")
    return channel.simulate_ac(channel.RUNS / "test_ac")


@pytest.fixture(scope="module")
def pulse():
    print("running the ladder's pulse response in ngspice")
    time, ladder = channel.simulate_pulse(channel.RUNS / "test_pulse")
    reference_time, reference = channel.analytic_pulse()
    return time, ladder, np.interp(time, reference_time, reference)


def test_insertion_loss(ac):
    frequency, sdd21, scc21 = ac
    reference_dd, reference_cc = channel.analytic_s21(frequency)
    band = frequency <= 12e9

    # check the loss at 4 GHz
    loss = float(np.interp(4e9, frequency, channel.decibels(sdd21)))
    print(f"SDD21 at 4 GHz: {loss:.2f} dB, required -4.0 +/- 0.2 dB")
    assert abs(loss + 4.0) <= 0.2

    # compare both modes with the analytic lines
    for name, ladder, reference in (("SDD21", sdd21, reference_dd), ("SCC21", scc21, reference_cc)):
        error = np.max(np.abs(channel.decibels(ladder) - channel.decibels(reference))[band])
        print(f"{name} ladder against analytic to 12 GHz: worst {error:.3f} dB, limit 0.5 dB")
        assert error <= 0.5


def test_pulse_response(pulse):
    time, ladder, reference = pulse

    # compare peak and its time
    ladder_peak, ladder_time = channel.peak(time, ladder)
    reference_peak, reference_time = channel.peak(time, reference)
    print(f"peak {ladder_peak * 1e3:.1f} mV at {ladder_time * 1e12:.1f} ps, "
          f"analytic {reference_peak * 1e3:.1f} mV at {reference_time * 1e12:.1f} ps")
    assert abs(ladder_peak / reference_peak - 1) <= 0.05
    assert abs(ladder_time - reference_time) <= 5e-12

    # compare the whole response
    window = channel.response_window(reference)
    rms = np.sqrt(np.mean((ladder[window] - reference[window]) ** 2)) / reference_peak
    print(f"RMS difference over {time[window][0] * 1e12:.0f} to {time[window][-1] * 1e12:.0f} ps: "
          f"{rms * 100:.2f} % of the peak, limit 3 %")
    assert rms < 0.03


def test_even_mode_slower(ac):
    frequency, sdd21, scc21 = ac

    # measure the skew of the ladder at 1 GHz
    odd = channel.phase_delay(frequency, sdd21, 1e9)
    even = channel.phase_delay(frequency, scc21, 1e9)
    print(f"delay at 1 GHz: odd {odd * 1e12:.1f} ps, even {even * 1e12:.1f} ps, "
          f"skew {(even - odd) * 1e12:.1f} ps, required at least 15 ps")
    assert even - odd >= 15e-12

    # show that a swapped mutual inductance fails the same limit
    swapped = tuple(dataclasses.replace(section, mutual_inductance=-section.mutual_inductance)
                    for section in channel.CHANNEL)
    sdd21, scc21 = channel.analytic_s21(frequency, swapped)
    skew = channel.phase_delay(frequency, scc21, 1e9) - channel.phase_delay(frequency, sdd21, 1e9)
    print(f"with the mutual inductance swapped the skew is {skew * 1e12:.1f} ps")
    assert skew < 15e-12


def test_netlist_up_to_date():
    print(f"comparing {channel.NETLIST.relative_to(spice.ROOT)} with the generator")
    assert channel.NETLIST.read_text() == channel.netlist(), "rerun python -m hacklet.channel"


@pytest.mark.parametrize("change, message", [
    ({"length": 0.0}, "length must be positive"),
    ({"length": -10e-3}, "length must be positive"),
    ({"loss_tangent": -0.01}, "loss_tangent must not be negative"),
])
def test_bad_section(change, message):
    print(f"a section with {change} must be refused")
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(channel.CHANNEL[1], **change)


def test_missing_output():
    missing = channel.RUNS / "never_run" / "ac.txt"
    print(f"reading {missing.relative_to(spice.ROOT)}, which no run wrote, must raise")
    assert not missing.exists()
    with pytest.raises(spice.SimulationError, match="no waveform file"):
        channel.read_ac(missing)


# Skewed variant

def test_skewed_variant_lengthens_the_board_and_one_leg():
    sections, leg = channel.skewed_channel()
    assert [section.length for section in sections] == pytest.approx([10e-3, channel.LONG_BOARD])
    assert leg.length == pytest.approx(channel.EXTRA_LEG)
    assert leg.mutual_inductance == 0 and leg.mutual_capacitance == 0
    text = channel.netlist(sections, leg)
    coupled = len(channel.cells(sections))
    print(f"{coupled} coupled cells, skew {channel.leg_skew(leg) * 1e12:.2f} ps")
    assert len(re.findall(r"^K\d+ ", text, re.M)) == coupled
    assert re.search(r"^Lk1 \S+ outp ", text, re.M)
    assert not re.search(r"^L\S* \S+ outn ", text.split("\n* board p leg\n")[1], re.M)
    assert 2e-12 <= channel.leg_skew(leg) <= 6e-12
    assert "not a signoff channel" in text.splitlines()[0]


def test_skewed_variant_stays_out_of_the_tree():
    assert channel.SKEWED_NETLIST.is_relative_to(spice.ROOT / "build")
    assert channel.netlist() == channel.netlist(channel.CHANNEL, None)


def test_p_leg_arrives_later_by_the_skew(tmp_path):
    sections, leg = channel.skewed_channel()
    path = channel.write(tmp_path / "skewed.sp", sections, leg)
    lines = ["skewed channel common-mode step", ".param cfactor=1", f".include {path}"]
    lines += channel.port_lines("c", "pwl(0 0 50p 0 70p 1)", "pwl(0 0 50p 0 70p 1)")
    lines += [".tran 0.5p 1.2n 0 0.5p", ".control", "run", "wrdata step.txt v(coutp) v(coutn)", ".endc", ".end", ""]
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(lines))
    spice.prepare(tmp_path)
    print("running a common-mode step through the skewed channel")
    spice.run(deck, tmp_path, timeout=300)
    table = spice.read_table(tmp_path / "step.txt")
    final = table["v(coutn)"][-1]
    arrival = {}
    for node in ("coutp", "coutn"):
        values = table[f"v({node})"]
        arrival[node] = float(np.interp(final / 2, values[: np.argmax(values > 0.8 * final)],
                                        table["time"][: np.argmax(values > 0.8 * final)]))
    skew = arrival["coutp"] - arrival["coutn"]
    print(f"p leg {skew * 1e12:.2f} ps after the n leg, {channel.leg_skew(leg) * 1e12:.2f} ps expected")
    assert skew == pytest.approx(channel.leg_skew(leg), rel=0.3)
