"""PRBS7 and Gray map tests"""

import numpy as np
import pytest

from hacklet import prbs

# Published x^7 + x^6 + 1 sequence after the all-ones seed
FIRST_BITS = "0000001000001100001010001111001000101100111010100111110100001110"


def test_prbs7_first_bits():
    print("checking the first 64 bits from seed 0x7F")
    bits = prbs.prbs7(len(FIRST_BITS))
    assert "".join(str(bit) for bit in bits) == FIRST_BITS


def test_prbs7_period_and_balance():
    print("checking period 127 and 64 ones a period")
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64

    # every nonzero 7-bit window appears once, so no shorter period exists
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_prbs7_seed_rotates_sequence():
    print("checking that another seed gives the same sequence, shifted")
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, seed=0x01)
    shifts = [lag for lag in range(127) if np.array_equal(reference[lag:lag + 127], other)]
    assert len(shifts) == 1


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_prbs7_bad_seed(seed):
    print(f"checking that seed {seed!r} is refused")
    with pytest.raises(ValueError, match="seed"):
        prbs.prbs7(10, seed=seed)


def test_gray_map_table():
    print("checking 00, 01, 11, 10 map to levels 0, 1, 2, 3 and back")
    msb = np.array([0, 0, 1, 1])
    lsb = np.array([0, 1, 1, 0])
    assert prbs.levels_from_bits(msb, lsb).tolist() == [0, 1, 2, 3]
    back_msb, back_lsb = prbs.bits_from_levels([0, 1, 2, 3])
    assert back_msb.tolist() == [0, 0, 1, 1]
    assert back_lsb.tolist() == [0, 1, 1, 0]


def test_gray_neighbours_differ_by_one_bit():
    print("checking that adjacent levels differ in exactly one bit")
    msb, lsb = prbs.bits_from_levels([0, 1, 2, 3])
    changes = np.abs(np.diff(msb)) + np.abs(np.diff(lsb))
    assert changes.tolist() == [1, 1, 1]


def test_gray_round_trip():
    print("checking bits -> levels -> bits and levels -> bits -> levels on PRBS7")
    bits = prbs.prbs7(254)
    levels = prbs.levels_from_bits(bits[0::2], bits[1::2])
    msb, lsb = prbs.bits_from_levels(levels)
    assert np.array_equal(msb, bits[0::2]) and np.array_equal(lsb, bits[1::2])
    assert np.array_equal(prbs.levels_from_bits(*prbs.bits_from_levels(levels)), levels)


def test_thermometer():
    print("checking the thermometer code and its Gray-bit identities")
    levels = np.array([0, 1, 2, 3, 2, 0])
    t1, t2, t3 = prbs.thermometer(levels)
    assert t1.tolist() == [0, 1, 1, 1, 1, 0]
    assert t2.tolist() == [0, 0, 1, 1, 1, 0]
    assert t3.tolist() == [0, 0, 0, 1, 0, 0]
    msb, lsb = prbs.bits_from_levels(levels)
    assert np.array_equal(t1, msb | lsb)
    assert np.array_equal(t2, msb)
    assert np.array_equal(t3, msb & (1 - lsb))
    assert np.array_equal(prbs.levels_from_thermometer(t1, t2, t3), levels)


def test_thermometer_bubble_is_summed():
    print("checking that a bubble code decodes to the sum of the slicers")
    assert prbs.levels_from_thermometer([0, 1], [0, 0], [1, 1]).tolist() == [1, 2]


def test_pattern():
    print("checking the symbol pattern, its period and rotation")
    bits = prbs.prbs7(254)
    first = prbs.pattern()
    assert first.size == 127
    assert first[0] == prbs.levels_from_bits(bits[0:1], bits[1:2])[0]
    assert first[5] == prbs.levels_from_bits(bits[10:11], bits[11:12])[0]
    assert sorted(set(first.tolist())) == [0, 1, 2, 3]

    long = prbs.pattern(300)
    assert np.array_equal(long[:127], first) and np.array_equal(long[127:254], first)

    rotated = prbs.pattern(offset=64)
    assert np.array_equal(rotated, np.roll(first, -64))
    assert rotated[0] == first[64]


@pytest.mark.parametrize("call, message", [
    (lambda: prbs.levels_from_bits([0, 1], [1]), "shapes"),
    (lambda: prbs.levels_from_bits([0, 2], [1, 1]), "only 0 and 1"),
    (lambda: prbs.levels_from_bits([], []), "empty"),
    (lambda: prbs.bits_from_levels([0, 4]), "levels"),
    (lambda: prbs.bits_from_levels([1.0, np.nan]), "levels"),
    (lambda: prbs.thermometer([-1]), "levels"),
    (lambda: prbs.levels_from_thermometer([1], [1], [np.nan]), "t3"),
    (lambda: prbs.levels_from_thermometer([1, 0], [1], [0]), "shapes"),
    (lambda: prbs.pattern(0), "symbols"),
])
def test_bad_input(call, message):
    print(f"checking that bad input is refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        call()
