"""PRBS7 and the Gray PAM4 map"""

import numpy as np

PERIOD = 127


def _binary(values, name):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    if not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def _levels(values, name="levels"):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind not in "biuf":
        raise ValueError(f"{name} must be numeric, got {array.dtype}")
    if not np.all(np.isin(array, (0, 1, 2, 3))):
        raise ValueError(f"{name} must hold only the levels 0 to 3")
    return array.astype(int)


def _same_shape(*arrays):
    shapes = {array.shape for array in arrays}
    if len(shapes) != 1:
        raise ValueError(f"shapes differ: {sorted(shapes)}")


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, each being the bit shifted into the register."""
    if int(count) != count or count < 0:
        raise ValueError(f"count must be a whole number >= 0, got {count}")
    if int(seed) != seed or not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be 1 to 0x7F, got {seed!r}")

    # shift in the XOR of taps 7 and 6
    state = int(seed)
    bits = np.empty(int(count), dtype=int)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def levels_from_bits(msb, lsb):
    """Gray map: 00, 01, 11, 10 give levels 0, 1, 2, 3."""
    msb = _binary(msb, "msb")
    lsb = _binary(lsb, "lsb")
    _same_shape(msb, lsb)
    return 2 * msb + (msb ^ lsb)


def bits_from_levels(levels):
    """Gray bits (msb, lsb) of each level."""
    levels = _levels(levels)
    msb = (levels >= 2).astype(int)
    lsb = ((levels == 1) | (levels == 2)).astype(int)
    return msb, lsb


def thermometer(levels):
    """Slicer outputs (t1, t2, t3) that a level gives."""
    levels = _levels(levels)
    return tuple((levels >= step).astype(int) for step in (1, 2, 3))


def levels_from_thermometer(t1, t2, t3):
    """Level decided from three slicer outputs, taken as their sum."""
    codes = [_binary(bits, name) for bits, name in ((t1, "t1"), (t2, "t2"), (t3, "t3"))]
    _same_shape(*codes)
    return codes[0] + codes[1] + codes[2]


def pattern(symbols=PERIOD, offset=0):
    """Symbol k takes PRBS7 bits 2k (msb) and 2k+1 (lsb), rotated by offset symbols."""
    if int(symbols) != symbols or symbols < 1:
        raise ValueError(f"symbols must be a whole number >= 1, got {symbols}")
    if int(offset) != offset:
        raise ValueError(f"offset must be a whole number, got {offset}")

    # build one period of symbols from two periods of bits
    bits = prbs7(2 * PERIOD)
    period = levels_from_bits(bits[0::2], bits[1::2])

    # rotate and repeat
    index = (np.arange(int(symbols)) + int(offset)) % PERIOD
    return period[index]
