"""Frequency sweep helpers"""

import numpy as np

from .errors import MeasureError

# Band edges are matched to within this fraction, because the printed frequencies are rounded.
EDGE_TOLERANCE = 1e-6


def _check_cover(frequency, low, high):
    if frequency.size == 0:
        raise MeasureError("sweep is empty")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasureError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                           f"{low:.6g} to {high:.6g} Hz")


def in_band(frequency, low, high):
    """Mask of the sweep points from low to high, both edges included."""
    frequency = np.asarray(frequency, dtype=float)
    _check_cover(frequency, low, high)
    mask = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if not mask.any():
        raise MeasureError(f"no sweep point lies from {low:.6g} to {high:.6g} Hz")
    return mask


def band_max(frequency, values, low, high):
    return float(np.max(np.asarray(values)[in_band(frequency, low, high)]))


def band_min(frequency, values, low, high):
    return float(np.min(np.asarray(values)[in_band(frequency, low, high)]))


def band_peak(frequency, values, low, high):
    """Largest value from low to high and the sweep index where it lies (the first, if it repeats)."""
    mask = in_band(frequency, low, high)
    indices = np.flatnonzero(mask)
    index = int(indices[np.argmax(np.asarray(values)[mask])])
    return float(np.asarray(values)[index]), index


def value_at(frequency, values, target):
    """Value at one frequency, interpolated linearly between sweep points (real and imaginary apart)."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    _check_cover(frequency, target, target)
    if np.iscomplexobj(values):
        return complex(np.interp(target, frequency, values.real) + 1j * np.interp(target, frequency, values.imag))
    return float(np.interp(target, frequency, values))


def point_at(frequency, target):
    """Index of the sweep point at target, which must lie on the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise MeasureError("sweep is empty")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > EDGE_TOLERANCE * target:
        raise MeasureError(f"no sweep point at {target:.6g} Hz")
    return index
