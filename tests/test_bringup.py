"""Bring-up bench's pair models and steps"""

import numpy as np
import pytest

from hacklet import bringup, link, measure, training
from hacklet import pulses as transistor

STEPS_MV = np.array([70.0, 85.0, 71.0])


def trim_ratio():
    """A ratio of 1 at mid-scale whose slope differs by segment: 0.5, 1 and 1.5 % a code."""
    codes = np.arange(link.CODES)
    return np.array([1 + (codes - 32) * slope for slope in (0.005, 0.010, 0.015)])


def write_settled(folder, slicer_levels, value=None):
    """Settled files of levels 0 to 3 with both pairs at the given slicer levels (V)."""
    names = transistor.SLICE_PROBES + transistor.PAD_PROBES
    for level, held in enumerate(slicer_levels):
        run = transistor.settled_folder(folder, level)
        run.mkdir(parents=True)
        columns = {name: 0.4 for name in names}
        for pair in ("a", "b"):
            columns[f"v({pair}_slicep)"] = 0.4 + held / 2
            columns[f"v({pair}_slicen)"] = 0.4 - held / 2
            columns[f"v({pair}_padp)"] = 0.5 + held / 2
            columns[f"v({pair}_padn)"] = 0.5 - held / 2
        row = " ".join(value if value and level == 2 else f"{columns[name]:.6f}" for name in names)
        (run / "settled.txt").write_text(f"time v(level) {' '.join(names)}\n0 {level} {row}\n")


def test_pair_models_at_known_codes():
    print("settled steps 70, 85 and 71 mV times the trim ratio give exact steps at codes 0, 32 and 63")
    models = bringup.pair_models(STEPS_MV, trim_ratio())
    assert len(models) == training.PAIRS
    steps = models[0].steps_mv
    assert steps.shape == (3, 64)
    np.testing.assert_allclose(steps[:, 0], [58.8, 57.8, 36.92], rtol=1e-9)
    np.testing.assert_allclose(steps[:, 32], [70.0, 85.0, 71.0], rtol=1e-9)
    np.testing.assert_allclose(steps[:, 63], [80.85, 111.35, 104.015], rtol=1e-9)


def test_pair_models_share_the_nominal_timing():
    print("every pair carries the nominal cursors at offset 0, main tap 2 and the nominal timing")
    models = bringup.pair_models(STEPS_MV, trim_ratio())
    timing = link.nominal_timing()
    for model in models:
        np.testing.assert_allclose(model.cursors, timing.cursors_at(0.0))
        assert model.main == 2
        np.testing.assert_allclose(model.timing.cursors, timing.cursors)
        np.testing.assert_allclose(model.timing.phase_ps, timing.phase_ps)
        assert model.timing.clock_ps == timing.clock_ps
        np.testing.assert_allclose(model.steps_mv, models[0].steps_mv)


@pytest.mark.parametrize("steps", [(60.0, 80.0, 70.0), (70.0, 80.0, 60.0), (80.0, 60.0, 80.0)])
def test_step_ratio_is_smallest_over_largest(steps):
    print(f"steps {steps} mV give a ratio of 0.75 whatever their order")
    assert bringup.step_ratio(steps) == pytest.approx(0.75, abs=1e-12)


@pytest.mark.parametrize("steps, ratio", [
    ((70.0, np.nan, 70.0), trim_ratio()),
    ((70.0, 85.0), trim_ratio()),
    ((70.0, -85.0, 70.0), trim_ratio()),
    (STEPS_MV, trim_ratio()[:, :32]),
    (STEPS_MV, trim_ratio().T),
    (STEPS_MV, np.where(np.arange(64) == 10, np.nan, trim_ratio())),
    (STEPS_MV, trim_ratio() * 2),
])
def test_garbled_inputs_fail(steps, ratio):
    print("a NaN, a negative step, a wrong shape or a ratio that is not 1 at mid-scale is refused")
    with pytest.raises(ValueError):
        bringup.pair_models(steps, ratio)


def test_settled_steps_from_the_run_folder(tmp_path):
    print("held levels -120, -50, 35 and 105 mV read back as steps of 70, 85 and 70 mV")
    write_settled(tmp_path, [-0.120, -0.050, 0.035, 0.105])
    np.testing.assert_allclose(bringup.slicer_steps_mv(tmp_path), [70.0, 85.0, 70.0], atol=1e-6)


def test_missing_settled_level_fails(tmp_path):
    print("a settled run without level 3's file gives no steps")
    write_settled(tmp_path, [-0.120, -0.050, 0.035])
    with pytest.raises(measure.MeasurementError):
        bringup.slicer_steps_mv(tmp_path)


def test_settled_nan_fails(tmp_path):
    print("a settled file with NaN at level 2 gives no steps")
    write_settled(tmp_path, [-0.120, -0.050, 0.035, 0.105], value="nan")
    with pytest.raises(measure.MeasurementError):
        bringup.slicer_steps_mv(tmp_path)


def test_conditions_follow_signoff_at(tmp_path, monkeypatch):
    print("under signoff the supply and temperature come from its at values and must match the header")
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold\n.temp 105\n.param vdd=0.665\n.param rfactor=0.85\n")
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert bringup.conditions("ff_cold", header) == (0.665, 105.0)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(ValueError):
        bringup.conditions("ff_cold", header)


def test_conditions_of_a_crossed_corner(tmp_path, monkeypatch):
    print("outside signoff the crossed corner's own entry gives 0.665 V and 105 C")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ff_hot_lv\n.temp 105\n.param vdd=0.665\n")
    assert bringup.conditions("ff_hot_lv", header) == (0.665, 105.0)
    header.write_text("* ff_hot_lv\n.temp 105\n")
    with pytest.raises(measure.MeasurementError):
        bringup.conditions("ff_hot_lv", header)
