"""Bias start-up settling time"""

import numpy as np

from .errors import MeasureError

SUPPLY_FRACTION = 0.9
SETTLE_BAND = 0.1


def _crossing(time, values, index, level):
    # Interpolate between samples index - 1 and index
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_time(time, vdd, vx):
    """Seconds from vdd first reaching 90 % of its final value until vx stays within 10 % of its own."""
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    vx = np.asarray(vx, dtype=float)
    if time.size < 2:
        raise MeasureError("start-up record has fewer than two points")

    # Find the supply reaching 90 %
    vdd_final = vdd[-1]
    if vdd_final <= 0:
        raise MeasureError("vdd ends at or below zero")
    above = np.nonzero(vdd >= SUPPLY_FRACTION * vdd_final)[0]
    first = above[0]
    if first == 0:
        raise MeasureError("vdd is already at 90 % at the first point, so the ramp is missing")
    supply_time = _crossing(time, vdd, first, SUPPLY_FRACTION * vdd_final)

    # Find the last excursion of vx from its band
    vx_final = vx[-1]
    if vx_final == 0:
        raise MeasureError("vx ends at exactly zero, so its 10 % band is empty (the bias did not start)")
    band = SETTLE_BAND * abs(vx_final)
    outside = np.nonzero(np.abs(vx - vx_final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1] + 1
    edge = vx_final + band if vx[last - 1] > vx_final else vx_final - band
    settled_time = _crossing(time, vx, last, edge)

    # Count settling before the supply ramp as none
    return max(0.0, settled_time - supply_time)


def supply_at_half(time, vdd, vx):
    """Supply voltage when vx first rises through half its final value, interpolated in time.

    V(x) is the common-gate current times Rb, so half of its final value marks half the current.
    """
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    vx = np.asarray(vx, dtype=float)
    if time.size < 2:
        raise MeasureError("start-up record has fewer than two points")
    half = vx[-1] / 2
    if half <= 0:
        raise MeasureError("vx ends at or below zero, so it has no half-way crossing (the bias did not start)")
    if vx[0] >= half:
        raise MeasureError("vx already stands at half its final value at the first point, so the ramp is missing")
    index = int(np.argmax(vx >= half))
    crossed = _crossing(time, vx, index, half)
    return float(np.interp(crossed, time, vdd))
