"""Doubled wire loads"""

import numpy as np
import pytest

from hacklet import measure, wire

PS = 1e-12
UI = wire.UI
ORIGIN = 1.0e-9


def staircase(time, delay=0.0, slope=1.0):
    """A smooth step of 100 mV at ORIGIN + delay, its edge slope times as long, on a held 50 mV level."""
    return 0.05 + 0.05 * (1 + np.tanh((time - ORIGIN - delay) / (20 * PS * slope)))


def run(delay=0.0, gain=1.0, step=0.5 * PS, slope=1.0):
    time = np.arange(0.0, 2e-9, step)
    values = staircase(time, delay, slope)
    return time, values[0] + gain * (values - values[0])


@pytest.mark.parametrize("delay, gain", [(3 * PS, 0.9), (-2 * PS, 1.1)])
def test_fit_finds_a_known_move_and_scale(delay, gain):
    # The step's pulse moved by delay and scaled by gain, on a different time grid, fits exactly.
    print(f"a pulse moved {delay / PS:+.0f} ps and scaled by {gain} is found within 0.1 ps and 0.1 %")
    found = wire.fit_pulse(run(), run(delay, gain, step=0.7 * PS), ORIGIN)
    assert found[0] == pytest.approx(delay, abs=0.1 * PS)
    assert found[1] == pytest.approx(gain, rel=1e-3)
    assert found[2] < 1e-4


@pytest.mark.parametrize("delay", [0.23 * PS, -0.37 * PS])
def test_fit_resolves_a_move_between_grid_points(delay):
    # The doubled loads move the pulses by hundredths of a ps, so the fit must resolve well below its grid.
    print(f"a move of {delay / PS:+.2f} ps is found within 0.01 ps")
    assert wire.fit_pulse(run(), run(delay), ORIGIN)[0] == pytest.approx(delay, abs=0.01 * PS)


def test_a_slower_edge_lowers_the_pulse():
    # A step with an edge twice as slow gives a pulse whose best scale is below 1 and that does not fit exactly.
    print("an edge twice as slow fits with a gain below 0.98 and leaves some of the pulse unfitted")
    delay, gain, rest = wire.fit_pulse(run(), run(slope=2.0), ORIGIN)
    assert abs(delay) < 1 * PS
    assert gain < 0.98
    assert rest > 1e-3


def test_held_level_drops_out_of_the_pulse():
    print("an offset of the held level does not move or scale the pulse")
    time, values = run(2 * PS)
    found = wire.fit_pulse(run(), (time, values + 0.02), ORIGIN)
    assert found[0] == pytest.approx(2 * PS, abs=0.1 * PS)
    assert found[1] == pytest.approx(1.0, rel=1e-3)


def test_flat_waveform_has_no_pulse():
    print("a waveform with no step fails")
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    with pytest.raises(measure.MeasurementError):
        wire.fit_pulse((time, np.full(time.size, 0.1)), run(), ORIGIN)


def test_move_beyond_the_search_fails():
    print("a move of 30 ps is beyond the search and fails rather than giving the end of the search")
    with pytest.raises(measure.MeasurementError, match="end of"):
        wire.fit_pulse(run(), run(30 * PS), ORIGIN)


def test_window_outside_the_run_fails():
    print("a window past the end of the run fails")
    time, values = run()
    with pytest.raises(measure.MeasurementError, match="outside"):
        wire.fit_pulse((time, values), (time, values), time[-1] - UI)


def test_nan_in_a_run_fails():
    print("a NaN in a run fails")
    time, values = run()
    values[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        wire.fit_pulse(run(), (time, values), ORIGIN)


def sine_clock(time, rise=0.0, fall=0.0):
    """A 4 GHz sine whose rising zero crossings are moved by rise and its falling ones by fall."""
    angle = lambda shift: 2 * np.pi * (time - 20 * PS - shift) / (2 * UI)
    return np.where(np.cos(angle(0.0)) > 0, np.sin(angle(rise)), np.sin(angle(fall)))


@pytest.mark.parametrize("rise, fall", [(1 * PS, 3 * PS), (3 * PS, -1 * PS)])
def test_clock_moves_of_each_edge(rise, fall):
    # Each crossing moves by its own amount, and the sampling instants by their mean.
    print(f"crossings moved {rise / PS:+.0f} ps rising and {fall / PS:+.0f} ps falling are found apart")
    time, other = np.arange(0.0, 3e-9, 0.25 * PS), np.arange(0.0, 3e-9, 0.3 * PS)
    found = wire.clock_moves((time, sine_clock(time)), (other, sine_clock(other, rise, fall)), 1e-9)
    assert found == pytest.approx((rise, fall), abs=0.1 * PS)
    shift = wire.WireShift({}, {}, *found)
    assert shift.clock == pytest.approx((rise + fall) / 2, abs=0.1 * PS)


def test_stopped_clock_fails():
    print("a clock with no crossings after the settling time fails")
    time = np.arange(0.0, 3e-9, 0.25 * PS)
    running = (time, np.sin(2 * np.pi * time / (2 * UI)))
    stopped = (time, np.where(time < 1e-9, running[1], 0.3))
    with pytest.raises(measure.MeasurementError):
        wire.clock_moves(running, stopped, 1.2e-9)


def test_clock_moved_half_a_ui_fails():
    print("a clock that moves by half a UI cannot be matched edge by edge and fails")
    time = np.arange(0.0, 3e-9, 0.25 * PS)
    before = (time, np.sin(2 * np.pi * time / (2 * UI)))
    after = (time, np.sin(2 * np.pi * (time - 0.45 * UI) / (2 * UI)))
    with pytest.raises(measure.MeasurementError, match="moves"):
        wire.clock_moves(before, after, 1e-9)


def test_every_nodeset_from_an_operating_point(tmp_path):
    print("the operating point file gives one node set a node and leaves the devices' inner nodes out")
    names = ["vdd", "n.xa.n1#di"] + [f"xlane.node{k}" for k in range(120)]
    values = [0.7, 0.1] + [0.001 * k for k in range(120)]
    (tmp_path / "wireop.txt").write_text(" ".join(names) + "\n" + " ".join(f"{v:.6e}" for v in values) + "\n")
    text = wire.every_nodeset(tmp_path / "wireop.txt")
    assert text.count(".nodeset") == 121
    assert ".nodeset v(xlane.node7)=0.007\n" in text
    assert "#" not in text


@pytest.mark.parametrize("body", ["", "vdd iref\n0.7 nan\n", "vdd iref\n0.7 1e-4\n"])
def test_garbled_operating_point_fails(tmp_path, body):
    print(f"operating point file {body!r} must fail")
    path = tmp_path / "wireop.txt"
    path.write_text(body)
    with pytest.raises(measure.MeasurementError):
        wire.every_nodeset(path)


def test_missing_operating_point_fails(tmp_path):
    print("a missing operating point file fails")
    with pytest.raises(measure.MeasurementError):
        wire.every_nodeset(tmp_path / "wireop.txt")


def receiver_columns(delays=(0.0, 0.0, 0.0), clock_move=(0.0, 0.0), step=0.5 * PS):
    """Receiver probes of a wire run: the staircase's three steps of 100 mV, each moved by its segment's delay."""
    time = np.arange(0.0, wire.stop_time(), step)
    arrival = wire.step_time(0) + 0.9e-9
    diff = -0.15 + sum(0.05 * (1 + np.tanh((time - arrival - k * wire.STEP_SYMBOLS * UI - delays[k]) / (20 * PS)))
                       for k in range(3))
    ck = 0.4 * sine_clock(time, *clock_move)
    return {"time": time, "v(a_rxp)": 0.5 + diff / 2, "v(a_rxn)": 0.5 - diff / 2,
            "v(b_rxp)": 0.5 + diff / 2, "v(b_rxn)": 0.5 - diff / 2, "v(ckp)": 0.3 + ck / 2, "v(ckn)": 0.3 - ck / 2}


@pytest.mark.parametrize("delays", [(0.5 * PS, 1.0 * PS, 2.0 * PS), (2.0 * PS, 1.0 * PS, 0.5 * PS)])
def test_each_segment_keeps_its_own_delay(delays):
    print(f"segments moved {[round(d / PS, 1) for d in delays]} ps are found in that order, the clock 0.4 ps late")
    shift = wire.read_runs(receiver_columns(), receiver_columns(delays, (0.3 * PS, 0.5 * PS), step=0.6 * PS))
    for pair in "ab":
        assert shift.delays[pair] == pytest.approx(delays, abs=0.02 * PS)
        assert shift.gains[pair] == pytest.approx([1.0] * 3, abs=1e-3)
    assert shift.clock == pytest.approx(0.4 * PS, abs=0.05 * PS)


def test_run_without_steps_fails():
    print("a receiver that shows no staircase fails")
    flat = receiver_columns()
    for name in ("v(a_rxp)", "v(a_rxn)"):
        flat[name] = np.full(flat["time"].size, 0.5)
    with pytest.raises(measure.MeasurementError, match="pair a"):
        wire.read_runs(flat, receiver_columns())
