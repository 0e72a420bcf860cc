"""Timing span of a pair's eyes"""

import numpy as np
import pytest

from hacklet import lane, measure, model, prbs, span
from test_lane import SENT, VDD, synthetic_run
from test_model import PEAK, fake_runs, triangle

PS = 1e-12
UI = span.UI
GRID = 0.5 * PS
LEVELS = np.array([-0.15, -0.05, 0.05, 0.15])
SYMBOLS = prbs.pattern()
CLOCKS = "rf" * 63 + "r"
FIRST = 1e-9


def return_to_zero(rising, falling, ckb_offset=0.12):
    """Each symbol a triangle about its own instant, (centre, half width) by edge, on a 0.5 ps grid.

    A sample at offset x from its instant is its level times the triangle there, so every eye of an
    edge is open exactly where that edge's triangle is. The ckb samples sit 120 mV higher, which
    closes the eyes if the two edges' samples are ever mixed.
    """
    instants = FIRST + np.arange(SYMBOLS.size) * UI
    time = np.arange(FIRST - 2 * UI, instants[-1] + 2 * UI, GRID)
    diff = np.zeros(time.size)
    for instant, symbol, edge in zip(instants, SYMBOLS, CLOCKS):
        centre, half = rising if edge == "r" else falling
        value = LEVELS[symbol] + (ckb_offset if edge == "f" else 0.0)
        diff += value * np.clip(1 - np.abs(time - instant - centre) / half, 0, None)
    return time, diff, instants


def test_known_span_from_both_edges():
    # ck eyes open from -10 to 70 ps and ckb eyes from -24 to 64 ps, so the pair is open from -10 to 64 ps.
    print("ck eyes -10 to 70 ps, ckb eyes -24 to 64 ps: the pair's span is -10 to 64 ps")
    time, diff, instants = return_to_zero((30 * PS, 40 * PS), (20 * PS, 44 * PS))
    found = span.lane_span(time, diff, instants, SYMBOLS, CLOCKS)
    assert found.left == pytest.approx(-10 * PS, abs=0.1 * PS)
    assert found.right == pytest.approx(64 * PS, abs=0.1 * PS)
    assert found.width == pytest.approx(74 * PS, abs=0.2 * PS)
    assert found.centre == pytest.approx(27 * PS, abs=0.1 * PS)


def test_span_that_misses_zero():
    print("eyes open from 20 to 90 ps only: the span is taken there, not around 0")
    time, diff, instants = return_to_zero((60 * PS, 40 * PS), (50 * PS, 40 * PS))
    found = span.lane_span(time, diff, instants, SYMBOLS, CLOCKS)
    assert found.left == pytest.approx(20 * PS, abs=0.1 * PS)
    assert found.right == pytest.approx(90 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("mirror", [False, True])
def test_nearest_stretch_is_taken(mirror):
    # Stretches from -50 to -30 ps and from 20 to 60 ps: the second is nearer 0, on either side.
    print(f"two open stretches, {'mirrored' if mirror else 'as drawn'}: the one 20 ps from 0 is taken")
    offsets = span.OFFSETS
    worst = np.where(((offsets > -50 * PS) & (offsets < -30 * PS)) | ((offsets > 20 * PS) & (offsets < 60 * PS)),
                     0.05, -0.05)
    if mirror:
        worst = worst[::-1]
    found = span.open_span(offsets, worst)
    expected = np.array([20, 60]) * PS
    assert [found.left, found.right] == pytest.approx(-expected[::-1] if mirror else expected, abs=1.1 * PS)


def test_span_at_the_end_of_the_scan_fails():
    print("a stretch open to either end of the scan, or a scan short of one UI, must fail")
    offsets = span.OFFSETS
    with pytest.raises(measure.MeasurementError, match="end of the scan"):
        span.open_span(offsets, np.where(offsets > 60 * PS, 0.05, -0.05))
    with pytest.raises(measure.MeasurementError, match="end of the scan"):
        span.open_span(offsets, np.where(offsets < -60 * PS, 0.05, -0.05))
    short = offsets[np.abs(offsets) <= 100 * PS]
    with pytest.raises(measure.MeasurementError, match="one UI"):
        span.open_span(short, np.where(np.abs(short) < 40 * PS, 0.05, -0.05))


def test_every_offset_closed_fails():
    print("eyes closed at every offset must fail, not give a span of zero")
    with pytest.raises(measure.MeasurementError, match="no offset"):
        span.open_span(span.OFFSETS, np.zeros(span.OFFSETS.size))


@pytest.mark.parametrize("offsets, worst", [
    (span.OFFSETS, np.full(span.OFFSETS.size - 1, 0.05)),
    (span.OFFSETS, np.where(np.arange(span.OFFSETS.size) == 64, np.nan, 0.05)),
    (np.sort(np.append(span.OFFSETS[:-1], 1 * PS)), np.full(span.OFFSETS.size, 0.05)),
])
def test_garbled_scan_fails(offsets, worst):
    print("heights of another length, a NaN height or uneven offsets must fail")
    with pytest.raises(measure.MeasurementError):
        span.open_span(offsets, worst)


def test_garbled_waveform_or_edges_fail():
    print("a NaN on the slicer input, a clock string of another length or letter, or a missing level must fail")
    time, diff, instants = return_to_zero((30 * PS, 40 * PS), (20 * PS, 44 * PS))
    broken = diff.copy()
    broken[1000] = np.nan
    with pytest.raises(measure.MeasurementError):
        span.lane_span(time, broken, instants, SYMBOLS, CLOCKS)
    with pytest.raises(measure.MeasurementError, match="clock edges"):
        span.lane_span(time, diff, instants, SYMBOLS, CLOCKS[:-1])
    with pytest.raises(measure.MeasurementError, match="clock edges"):
        span.lane_span(time, diff, instants, SYMBOLS, CLOCKS[:-1] + "x")
    without_three = np.where((SYMBOLS == 3) & (np.array(list(CLOCKS)) == "f"), 2, SYMBOLS)
    with pytest.raises(measure.MeasurementError, match="edge f"):
        span.lane_span(time, diff, instants, without_three, CLOCKS)
    with pytest.raises(measure.MeasurementError):
        span.lane_span(time[:50], diff[:50], instants, SYMBOLS, CLOCKS)


@pytest.mark.parametrize("worse", ["a", "b"])
def test_agreement_takes_the_worse_pair(worse):
    # Against a lane span from -20 to 80 ps, the worse pair is 8 ps and 6 % off, the other 1 ps and 4 %.
    print(f"pair {worse} further from the model: errors of 8 ps and 6 % in either order")
    lane_spans = {p: span.Span(-20 * PS, 80 * PS) for p in "ab"}
    model_spans = {p: span.Span(-15 * PS, 91 * PS) if p == worse else span.Span(-21 * PS, 83 * PS) for p in "ab"}
    found = span.agreement(lane_spans, model_spans)
    assert found["span_centre_error_ps"] == pytest.approx(8.0, abs=1e-9)
    assert found["span_width_error_pct"] == pytest.approx(6.0, abs=1e-9)


def test_agreement_needs_both_pairs():
    print("a pair without a lane span must fail the comparison")
    spans = {p: span.Span(-20 * PS, 80 * PS) for p in "ab"}
    with pytest.raises(measure.MeasurementError, match="pairs"):
        span.agreement({"a": spans["a"]}, spans)


def test_figures_are_named_by_pair():
    print("figures in ps with the model's prefix")
    found = span.figures({"b": span.Span(-10 * PS, 64 * PS)}, "model_")
    assert found == pytest.approx({"model_span_b_left_ps": -10, "model_span_b_right_ps": 64,
                                   "model_span_b_width_ps": 74, "model_span_b_centre_ps": 27,
                                   "model_span_reach_ui": 0.08})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_reach_takes_the_nearer_end_of_the_worse_pair(order):
    print("reach is the instant's distance to the nearer end of either pair's span, whichever pair comes first")
    spans = {"a": span.Span(-40 * PS, 60 * PS), "b": span.Span(-70 * PS, 25 * PS)}
    spans = {pair: spans[pair] for pair in order}
    assert span.reach(spans) == pytest.approx(25 * PS)
    assert span.figures(spans)["span_reach_ui"] == pytest.approx(0.2)


def test_reach_outside_the_span_is_negative():
    print("an instant 5 ps past the span's left end gives a reach of -5 ps")
    assert span.reach({"a": span.Span(5 * PS, 80 * PS)}) == pytest.approx(-5 * PS)


def test_reach_without_spans_fails():
    print("no span, no reach")
    with pytest.raises(measure.MeasurementError):
        span.reach({})


def test_model_span_of_the_triangle():
    # The triangle's eyes over the stream are 100 (1 - 4 u) mV, open within 31.25 ps of the peak at 300 ps.
    # With ck at the peak and ckb 10 ps before it, the pair is open from -21.25 to 31.25 ps.
    print("triangle pulses, ck at the peak and ckb 10 ps early: the model's span is -21.25 to 31.25 ps")
    runs = fake_runs(triangle())
    runs.clock.falling = runs.clock.falling - 10 * PS
    codes = {p: [32, 32, 32] for p in "ab"}
    clocks = {p: CLOCKS for p in "ab"}
    found = model.lane_spans(runs, model.pair_models(runs), codes, model.streams(), clocks)
    for pair in "ab":
        assert found[pair].left == pytest.approx(-21.25 * PS, abs=0.1 * PS)
        assert found[pair].right == pytest.approx(31.25 * PS, abs=0.1 * PS)


def test_model_span_needs_an_edge_for_every_symbol():
    print("a clock string shorter than the symbols fails the model's span")
    runs = fake_runs(triangle())
    with pytest.raises(measure.MeasurementError, match="clock edges"):
        model.lane_spans(runs, model.pair_models(runs), {p: [32] * 3 for p in "ab"}, model.streams(),
                         {p: "rf" * 10 for p in "ab"})


def test_lane_reports_each_pair_span():
    # The synthetic slicer input holds each symbol for the UI around its edge and changes over one 1 ps
    # sample half a UI away, so each pair is open over about 123 ps centred on its edges.
    print("held symbols: each pair open from about -61.5 to 61.5 ps about its edges")
    results = lane.evaluate(synthetic_run(SENT, lag=17), SENT, VDD)
    for pair in lane.PAIRS:
        assert results["span_figures"][f"span_{pair}_left_ps"] == pytest.approx(-61.5, abs=1.0)
        assert results["span_figures"][f"span_{pair}_right_ps"] == pytest.approx(61.5, abs=1.0)
        assert results["span_figures"][f"span_{pair}_centre_ps"] == pytest.approx(0, abs=0.5)


def test_lane_leaves_out_a_span_it_cannot_find():
    print("pair a's inner eye shut at every offset: its span figures are left out, pair b's kept")
    results = lane.evaluate(synthetic_run(SENT, eye_scale=(0.0, 1.0)), SENT, VDD)
    assert "span_a_width_ps" not in results["span_figures"]
    assert results["span_figures"]["span_b_width_ps"] == pytest.approx(123, abs=2)
