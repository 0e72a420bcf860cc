"""Settled run on its own"""

from hacklet import settled
from hacklet import pulses as transistor


def test_fresh_points_are_counted():
    print("three gmin-stepping starts in a log count three, a log with none counts none")
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 3
    assert transistor.fresh_points(log) == 3
    assert transistor.fresh_points("No. of Data Rows : 1\n") == 0


def test_each_level_is_found_from_its_own_folders(tmp_path):
    print("level 0 and level 2 wrote a point, level 1 nothing, level 3 a garbled file")
    rows = {0: "0 0 0.4", 2: "0 2 0.42", 3: "0 3 nan-ish"}
    for level, row in rows.items():
        folder = transistor.settled_folder(tmp_path, level)
        folder.mkdir()
        (folder / "settled.txt").write_text(f"time v(level) v(a_slicep)\n{row}\n")
    assert settled.found_levels(tmp_path) == [True, False, True, False]


def test_no_run_finds_no_level(tmp_path):
    print("an empty folder holds no level")
    assert settled.found_levels(tmp_path) == [False] * 4
