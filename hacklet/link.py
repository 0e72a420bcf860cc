"""Pair model for training"""

from dataclasses import dataclass

import numpy as np

STEPS = 3
CODES = 64
LEVELS = 4


def _codes(codes):
    array = np.asarray(codes)
    if array.shape != (STEPS,):
        raise ValueError(f"codes must have shape (3,), got {array.shape}")
    if array.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {array.dtype}")
    if np.any(array < 0) or np.any(array >= CODES):
        raise ValueError(f"codes must be 0 to 63, got {array.tolist()}")
    return array.astype(int)


@dataclass
class PairModel:
    steps_mv: np.ndarray
    cursors: np.ndarray
    main: int

    def __post_init__(self):
        self.steps_mv = np.asarray(self.steps_mv, dtype=float)
        self.cursors = np.asarray(self.cursors, dtype=float)
        if self.steps_mv.shape != (STEPS, CODES):
            raise ValueError(f"steps_mv must have shape (3, 64), got {self.steps_mv.shape}")
        if not np.all(np.isfinite(self.steps_mv)):
            raise ValueError("steps_mv holds a value that is not finite")
        if self.cursors.ndim != 1 or self.cursors.size == 0:
            raise ValueError("cursors must be a non-empty vector")
        if not np.all(np.isfinite(self.cursors)):
            raise ValueError("cursors holds a value that is not finite")
        if abs(self.cursors.sum() - 1.0) > 1e-6:
            raise ValueError(f"cursors must sum to 1, got {self.cursors.sum():.6f}")
        if int(self.main) != self.main or not 0 <= self.main < self.cursors.size:
            raise ValueError(f"main must index cursors, got {self.main!r}")
        self.main = int(self.main)

    def levels_mv(self, codes):
        codes = _codes(codes)
        steps = self.steps_mv[np.arange(STEPS), codes]
        levels = np.concatenate(([0.0], np.cumsum(steps)))
        return levels - steps.sum() / 2

    def sampled_mv(self, symbols, codes):
        symbols = np.asarray(symbols)
        if symbols.ndim != 1 or symbols.size == 0:
            raise ValueError("symbols must be a non-empty vector")
        if symbols.dtype.kind not in "iu" or np.any((symbols < 0) | (symbols >= LEVELS)):
            raise ValueError("symbols must hold only the levels 0 to 3")
        held = self.levels_mv(codes)[symbols.astype(int)]

        # Pad the stream with its first and last symbols so that the ends see held levels, not zero.
        pre = self.main
        post = self.cursors.size - 1 - self.main
        padded = np.concatenate((np.full(post, held[0]), held, np.full(pre, held[-1])))
        full = np.convolve(padded, self.cursors, mode="full")
        return full[post + pre: post + pre + held.size]

    @classmethod
    def nominal(cls, scale=1.0, segment_scale=(1.0, 1.0, 1.0)):
        code = np.arange(CODES)
        gain = (0.84 + 0.005 * code) / 1.0
        steps = np.array([75.0 * scale * factor * gain for factor in segment_scale])
        cursors = np.array([-0.04, 0.86, 0.16, 0.02])
        return cls(steps, cursors / cursors.sum(), 1)
