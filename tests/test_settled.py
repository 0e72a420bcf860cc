"""Settled run on its own"""

import pytest

from hacklet import measure, settled
from hacklet import pulses as transistor


def test_fresh_points_are_counted():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3
    assert transistor.fresh_points(log) == 3
    assert transistor.fresh_points("No. of Data Rows : 4\n") == 0


def test_every_level_on_its_first_try():
    starts = settled.level_starts(4, 1, False)
    print(starts)
    assert [first for _, first in starts] == [True] * 4
    assert starts[3][0] == "from the level before"


def test_every_level_from_a_fresh_operating_point():
    starts = settled.level_starts(4, 4, False)
    assert [first for _, first in starts] == [True, False, False, False]
    assert starts[2][0] == "from a fresh operating point"


def test_level_without_an_operating_point():
    starts = settled.level_starts(3, 4, True)
    assert starts[3][0] == "no operating point"
    assert [first for _, first in starts] == [True, False, False, False]


def test_one_fresh_level_is_not_known_to_be_the_last():
    starts = settled.level_starts(4, 2, False)
    assert [first for _, first in starts] == [True, False, False, False]
    assert "1 later levels" in starts[1][0]


def test_sweep_with_no_levels_fails_every_level():
    starts = settled.level_starts(0, 0, True)
    assert [how for how, _ in starts] == ["no operating point"] * 4


def test_impossible_count_fails():
    with pytest.raises(measure.MeasurementError):
        settled.level_starts(5, 1, False)


def test_missing_sweep_file_counts_no_levels(tmp_path):
    assert settled.found_levels(tmp_path) == 0
    (tmp_path / "settled.txt").write_text("v-sweep v(a_slicep)\n0 0.4\n1 0.41\n2 0.42\n")
    assert settled.found_levels(tmp_path) == 3
