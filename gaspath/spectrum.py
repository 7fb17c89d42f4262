"""Coherent spectra of uniformly sampled records, for tones that sit exactly on a bin."""

import numpy as np

# time stamps in wrdata files carry 11 digits, so steps agree far better than this
STEP_TOLERANCE = 1e-3

# a tone counts as on a bin within this fraction of a bin
BIN_TOLERANCE = 1e-6


class SpectrumError(ValueError):
    pass


def window(time, values, start, stop):
    """Samples with start <= t < stop, checked to be uniform and to fill the window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise SpectrumError("time and values must be one-dimensional and of equal length")
    if not stop > start:
        raise SpectrumError(f"window from {start:g} s to {stop:g} s is empty")
    if time.size < 2:
        raise SpectrumError("record holds fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("record holds a value that is not finite")

    steps = np.diff(time)
    step = float(time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
        raise SpectrumError(f"record is not uniformly sampled (steps from {steps.min():g} s to {steps.max():g} s)")

    # half a step of slack on both edges, so rounding in the time stamps picks the intended samples
    if time[0] > start + step / 2 or time[-1] < stop - step - step / 2:
        raise SpectrumError(
            f"record from {time[0]:g} s to {time[-1]:g} s is too short for the window {start:g} s to {stop:g} s"
        )
    count = (stop - start) / step
    if abs(count - round(count)) > 0.01:
        raise SpectrumError(f"window of {stop - start:g} s is not a whole number of {step:g} s steps")
    count = int(round(count))

    first = int(np.searchsorted(time, start - step / 2))
    selected = values[first:first + count]
    if selected.size != count:
        raise SpectrumError(f"window holds {selected.size} samples where {count} are needed")
    return selected, step


def amplitude_spectrum(time, values, start, stop):
    """Bin frequencies and one-sided peak amplitudes (DC as its mean) over start <= t < stop."""
    samples, step = window(time, values, start, stop)
    count = samples.size
    amplitudes = np.abs(np.fft.rfft(samples)) / count
    if count % 2 == 0:
        amplitudes[1:-1] *= 2
    else:
        amplitudes[1:] *= 2
    frequencies = np.arange(amplitudes.size) / (count * step)
    return frequencies, amplitudes


def tone_amplitudes(time, values, frequencies, start, stop):
    """Peak amplitude in volts of each tone, every one of which must fall on a bin of the window."""
    bins, amplitudes = amplitude_spectrum(time, values, start, stop)
    resolution = bins[1]
    result = []
    for frequency in np.atleast_1d(np.asarray(frequencies, dtype=float)):
        index = frequency / resolution
        if abs(index - round(index)) > BIN_TOLERANCE * max(1.0, index):
            raise SpectrumError(
                f"{frequency:g} Hz is not a whole number of periods in {stop - start:g} s "
                f"(bins of {resolution:g} Hz)"
            )
        index = int(round(index))
        if index < 0 or index >= bins.size:
            raise SpectrumError(f"{frequency:g} Hz lies outside 0 to {bins[-1]:g} Hz")
        result.append(float(amplitudes[index]))
    return np.array(result)


def strongest(frequencies, amplitudes, low, high):
    """Frequency and amplitude of the largest bin with low <= f <= high."""
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    inside = np.flatnonzero((frequencies >= low) & (frequencies <= high))
    if inside.size == 0:
        raise SpectrumError(f"no bin between {low:g} Hz and {high:g} Hz")
    index = inside[np.argmax(amplitudes[inside])]
    return float(frequencies[index]), float(amplitudes[index])
