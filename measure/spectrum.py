"""Coherent FFT of a uniform transient record"""

import numpy as np

from .errors import MeasureError

# Allowed step spread: a fraction of the step plus the rounding of the printed time values.
STEP_TOLERANCE = 1e-6
PRINT_TOLERANCE = 2e-8
BIN_TOLERANCE = 1e-6


def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("transient record has fewer than two points")
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0:
        raise MeasureError("transient record does not advance in time")
    spread = np.max(np.abs(np.diff(time) - step))
    if spread > STEP_TOLERANCE * step + PRINT_TOLERANCE * np.max(np.abs(time)):
        raise MeasureError(f"time step is not uniform (steps differ by up to {spread:.3g} s around "
                           f"{step:.3g} s); run linearize before wrdata")
    return step


def last_window(time, values, duration):
    """Samples of the last duration seconds, a whole number of steps long."""
    step = uniform_step(time)
    count = int(round(duration / step))
    if count < 2 or abs(count * step - duration) > BIN_TOLERANCE * duration:
        raise MeasureError(f"window of {duration:.6g} s is not a whole number of {step:.6g} s steps")
    if count > len(time):
        raise MeasureError(f"record of {len(time) * step:.6g} s is shorter than the {duration:.6g} s window")
    return np.asarray(values, dtype=float)[-count:], step


def tone_bins(time, values, frequencies, duration, window="rect"):
    """Complex peak amplitude of each tone from an FFT over the last duration seconds.

    With window="hann" each tone spreads into its two neighbouring bins, so tones must lie
    at least two bins apart.
    """
    samples, step = last_window(time, values, duration)
    count = len(samples)
    if window == "hann":
        weights = np.hanning(count + 1)[:-1]
    elif window == "rect":
        weights = np.ones(count)
    else:
        raise MeasureError(f"unknown window '{window}'")
    spectrum = np.fft.rfft(samples * weights)
    bins = []
    for frequency in np.atleast_1d(frequencies):
        position = frequency * count * step
        index = int(round(position))
        if abs(position - index) > BIN_TOLERANCE * max(position, 1) or index <= 0 or index >= count / 2:
            raise MeasureError(f"{frequency:.6g} Hz does not fall on an FFT bin of the "
                               f"{count * step:.6g} s window")
        bins.append(2 * spectrum[index] / np.sum(weights))
    return np.array(bins)


def tone_amplitudes(time, values, frequencies, duration, window="rect"):
    """Peak amplitude of each tone from an FFT over the last duration seconds."""
    return np.abs(tone_bins(time, values, frequencies, duration, window))


def dbv(amplitude):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise MeasureError("tone amplitude is exactly zero, so its level in dBV is undefined")
    return 20 * np.log10(amplitude)
