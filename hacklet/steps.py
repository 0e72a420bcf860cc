"""Step ratios of sampled PAM4 levels"""

import numpy as np

from hacklet import measure

LEVELS = 4
# Pearson correlation below which the pad samples are taken not to carry the sent symbols at any lag
MIN_CORRELATION = 0.9


def level_means(samples, symbols):
    """Mean of the samples of each symbol 0 to 3."""
    samples = measure._series(samples, "samples")
    symbols = measure._decided(symbols, "symbols")
    if samples.shape != symbols.shape:
        raise measure.MeasurementError(f"{samples.size} samples but {symbols.size} symbols")
    empty = [level for level in range(LEVELS) if not np.any(symbols == level)]
    if empty:
        raise measure.MeasurementError(f"no sample of symbol {empty}")
    return np.array([samples[symbols == level].mean() for level in range(LEVELS)])


def step_ratio(samples, symbols):
    """Smallest over largest of the three steps between the mean levels of the symbols."""
    steps = np.diff(level_means(samples, symbols))
    if steps.max() <= 0:
        raise measure.MeasurementError(f"mean levels fall with the symbol, steps {np.round(steps * 1e3, 2)} mV")
    return float(steps.min() / steps.max())


def worst(ratios):
    """Name and value of the smallest ratio."""
    if not ratios:
        raise measure.MeasurementError("no ratio to pick from")
    name = min(ratios, key=lambda key: ratios[key])
    return name, float(ratios[name])


def transition_phase(time, diff, origin, ui, start, stop):
    """Phase within the UI, counted from origin, at which the waveform crosses its mean between start and stop.

    Rising and falling crossings of the middle fall on both sides of the transitions' centre, so their
    mean over many symbols is the centre. The mean is taken on the circle, so a centre near the UI
    boundary does not split in two.
    """
    time, diff = measure._waveform(time, diff, "diff")
    middle = measure.mean_over(time, diff, start, stop)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasurementError(f"no points between {start:.4g} and {stop:.4g} s")
    crossings = np.concatenate([measure.crossings(time[window], diff[window], middle, edge)
                                for edge in ("rise", "fall")])
    if crossings.size < 8:
        raise measure.MeasurementError(f"{crossings.size} transitions through the middle, at least 8 needed")
    angles = 2 * np.pi * ((crossings - origin) % ui) / ui
    vector = np.mean(np.exp(1j * angles))
    if abs(vector) < 0.5:
        raise measure.MeasurementError(f"transitions spread over the whole UI (phase coherence {abs(vector):.2f})")
    return float(np.angle(vector) % (2 * np.pi) / (2 * np.pi) * ui)


def symbol_middles(time, diff, sent, origin, ui, start, count, preamble):
    """Samples in the middle of each of count UIs after start, with the sent symbol that each carries.

    Symbol m of the stream leaves its source in the slot that starts at origin + m ui. The stream is
    preamble symbols, then sent repeated, so the symbol in a UI follows from its whole-UI latency, which
    is the lag of best correlation with the sent pattern. A latency that would leave the preamble inside
    the window fails.
    """
    time, diff = measure._waveform(time, diff, "diff")
    sent = measure._decided(sent, "sent")
    count = int(count)
    if count < 1:
        raise measure.MeasurementError(f"count must be positive, got {count}")

    # place the middle of each UI after start
    stop = time[-1]
    phase = transition_phase(time, diff, origin, ui, start, stop)
    first = int(np.ceil((start - origin - phase) / ui - 1e-9))
    index = first + np.arange(count)
    middles = origin + phase + (index + 0.5) * ui
    if middles[-1] > stop:
        raise measure.MeasurementError(f"{count} symbols after {start:.4g} s run past the end at {stop:.4g} s")
    samples = measure.sample(time, diff, middles)

    # find the whole-UI latency by correlation with the sent pattern
    period = sent.size
    scores = np.array([np.corrcoef(samples, sent[(index - latency - preamble) % period])[0, 1]
                       for latency in range(period)])
    if not np.all(np.isfinite(scores)):
        raise measure.MeasurementError("samples or symbols do not vary over the window")
    latency = int(np.argmax(scores))
    if scores[latency] < MIN_CORRELATION:
        raise measure.MeasurementError(f"samples follow the sent symbols at no lag (best correlation "
                                       f"{scores[latency]:.2f} at {latency} UI)")
    if index[0] - latency < preamble:
        raise measure.MeasurementError(f"a latency of {latency} UI leaves the preamble inside the window")
    return samples, sent[(index - latency - preamble) % period], latency, phase

