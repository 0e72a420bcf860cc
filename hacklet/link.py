"""Pair model for training"""

from dataclasses import dataclass

import numpy as np
from scipy.special import erf

STEPS = 3
CODES = 64
LEVELS = 4
PHASE_CODES = 128
PERIOD_PS = 250.0
UI_PS = PERIOD_PS / 2
NOMINAL_CURSORS = (-0.04, 0.86, 0.16, 0.02)
NOMINAL_CLOCK_PS = 80.0
NOMINAL_EDGE_PS = 15.0


def _codes(codes):
    array = np.asarray(codes)
    if array.shape != (STEPS,):
        raise ValueError(f"codes must have shape (3,), got {array.shape}")
    if array.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {array.dtype}")
    if np.any(array < 0) or np.any(array >= CODES):
        raise ValueError(f"codes must be 0 to 63, got {array.tolist()}")
    return array.astype(int)


def wrap_ps(offset):
    """Offset in ps folded into one clock period, from -125 up to 125."""
    return (np.asarray(offset, dtype=float) + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


@dataclass
class PairTiming:
    """A pair's cursors against the sampling offset, and the offset that each phase code gives.

    Offsets are in ps from the instant at which the pair model's own cursors were taken. Row k of
    `cursors` holds the cursors seen at offsets_ps[k], indexed as the pair model's cursors are, so the
    main cursor of a late offset shrinks and the cursor after it grows.
    """
    offsets_ps: np.ndarray
    cursors: np.ndarray
    phase_ps: np.ndarray
    clock_ps: float = 0.0
    falling_ps: float = 0.0

    def __post_init__(self):
        self.offsets_ps = np.asarray(self.offsets_ps, dtype=float)
        self.cursors = np.asarray(self.cursors, dtype=float)
        self.phase_ps = np.asarray(self.phase_ps, dtype=float)
        self.clock_ps = float(self.clock_ps)
        self.falling_ps = float(self.falling_ps)
        if self.offsets_ps.ndim != 1 or self.offsets_ps.size < 3:
            raise ValueError("offsets_ps must be a vector of at least 3 offsets")
        steps = np.diff(self.offsets_ps)
        if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps[0]:
            raise ValueError("offsets_ps must rise in equal steps")
        if self.offsets_ps[0] > -PERIOD_PS / 2 or self.offsets_ps[-1] < PERIOD_PS / 2:
            raise ValueError(f"offsets_ps must cover -{PERIOD_PS / 2:g} to {PERIOD_PS / 2:g} ps, "
                             f"got {self.offsets_ps[0]:g} to {self.offsets_ps[-1]:g}")
        if self.cursors.ndim != 2 or self.cursors.shape[0] != self.offsets_ps.size:
            raise ValueError(f"cursors must have one row an offset, got shape {self.cursors.shape}")
        if self.phase_ps.shape != (PHASE_CODES,):
            raise ValueError(f"phase_ps must have shape ({PHASE_CODES},), got {self.phase_ps.shape}")
        for name in ("cursors", "phase_ps"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} holds a value that is not finite")
        if not (np.isfinite(self.clock_ps) and np.isfinite(self.falling_ps)):
            raise ValueError("clock_ps and falling_ps must be finite")

    def instant_ps(self, code, edge="r"):
        """Sampling offset of the ck ('r') or ckb ('f') slicers at a phase code, folded into one period."""
        code = np.asarray(code)
        if code.dtype.kind not in "iu" or np.any((code < 0) | (code >= PHASE_CODES)):
            raise ValueError(f"phase codes must be integers 0 to {PHASE_CODES - 1}")
        if edge not in ("r", "f"):
            raise ValueError(f"edge must be 'r' or 'f', got {edge!r}")
        shift = self.falling_ps if edge == "f" else 0.0
        return wrap_ps(self.clock_ps + self.phase_ps[code] + shift)

    def cursors_at(self, offset_ps):
        """Cursors at any offsets (ps), interpolated linearly between the table's rows."""
        offset = np.asarray(offset_ps, dtype=float)
        if not np.all(np.isfinite(offset)):
            raise ValueError("offsets must be finite")
        if np.any(offset < self.offsets_ps[0]) or np.any(offset > self.offsets_ps[-1]):
            raise ValueError("offset outside the table")
        step = self.offsets_ps[1] - self.offsets_ps[0]
        position = (offset - self.offsets_ps[0]) / step
        below = np.clip(np.floor(position).astype(int), 0, self.offsets_ps.size - 2)
        fraction = (position - below)[..., None]
        return self.cursors[below] * (1 - fraction) + self.cursors[below + 1] * fraction


@dataclass
class PairModel:
    steps_mv: np.ndarray
    cursors: np.ndarray
    main: int
    timing: PairTiming | None = None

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
        if self.timing is not None and self.timing.cursors.shape[1] != self.cursors.size:
            raise ValueError(f"timing cursors need {self.cursors.size} taps, got {self.timing.cursors.shape[1]}")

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
    def nominal(cls, scale=1.0, segment_scale=(1.0, 1.0, 1.0), clock_late_ps=0.0, edge_ps=NOMINAL_EDGE_PS):
        code = np.arange(CODES)
        gain = (0.84 + 0.005 * code) / 1.0
        steps = np.array([75.0 * scale * factor * gain for factor in segment_scale])
        timing = nominal_timing(clock_late_ps, edge_ps)
        return cls(steps, timing.cursors_at(0.0), 2, timing)


def edge_pulse(time_ps, cursors, main, edge_ps):
    """Pulse that holds cursor k for the UI about k UI, with Gaussian edges of edge_ps rms."""
    time_ps = np.asarray(time_ps, dtype=float)
    pulse = np.zeros_like(time_ps)
    for index, cursor in enumerate(cursors):
        centre = (index - main) * UI_PS
        rise = erf((time_ps - centre + UI_PS / 2) / (np.sqrt(2) * edge_ps))
        fall = erf((time_ps - centre - UI_PS / 2) / (np.sqrt(2) * edge_ps))
        pulse += cursor * (rise - fall) / 2
    return pulse


def nominal_timing(clock_late_ps=0.0, edge_ps=NOMINAL_EDGE_PS):
    """Timing of the nominal pair: its cursors padded by one tap each side, and an ideal phase law."""
    if not (np.isfinite(edge_ps) and edge_ps > 0):
        raise ValueError(f"edge_ps must be positive, got {edge_ps!r}")
    offsets = np.arange(-UI_PS, UI_PS + 0.5, 1.0)
    taps = np.arange(len(NOMINAL_CURSORS) + 2) - 2
    table = edge_pulse(offsets[:, None] + taps[None, :] * UI_PS, NOMINAL_CURSORS, 1, edge_ps)

    # Scale each row to sum to one, or a held level would depend on the phase. The erf tails
    # beyond the padded taps hold about 0.1 % with 35 ps edges.
    table /= table.sum(axis=1, keepdims=True)
    phase = np.arange(PHASE_CODES) * PERIOD_PS / PHASE_CODES
    return PairTiming(offsets, table, phase, NOMINAL_CLOCK_PS + clock_late_ps)
