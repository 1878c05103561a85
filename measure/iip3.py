"""Two-tone IIP3 from a transient FFT"""

from dataclasses import dataclass

import numpy as np
from scipy.stats import linregress

from .errors import MeasureError
from .spectrum import dbv, tone_amplitudes, tone_bins

# A Hann window of 40 ns puts the 25 MHz bins of 0.95, 1.00 and 1.05 GHz two apart, so
# no tone leaks into another, and it damps the settling that a rectangular window passes.
WINDOW_SECONDS = 40e-9
WINDOW = "hann"
TONE_HZ = 1.00e9
UPPER_TONE_HZ = 1.05e9
IM3_HZ = 0.95e9
UPPER_IM3_HZ = 1.10e9
CLOCK_HZ = 100e6
SOURCE_OHMS = 50.0

# An IM3 bin this far below the fundamental holds only rounding, not a product.
NUMERIC_FLOOR = 1e-9

# The delayed record must carry the clock ripple of the rail in antiphase to this accuracy.
ANTIPHASE_TOLERANCE = 0.05

SLOPE = 3.0
SLOPE_TOLERANCE = 0.5


@dataclass
class TwoTone:
    pin_dbm: float
    fundamental_dbv: float
    im3_dbv: float
    iip3_dbm: float
    sideband_dbv: float = float("-inf")


def available_power_dbm(emf_amplitude):
    """Power that a 50 ohm source of this peak EMF delivers into a matched load."""
    if emf_amplitude <= 0:
        raise MeasureError("EMF tone at 1.00 GHz is missing from vemf")
    return 10 * np.log10(emf_amplitude**2 / (8 * SOURCE_OHMS) / 1e-3)


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source that delivers dbm into a matched load."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10)))


def check_same_tones(time, vemf, delayed_vemf):
    """Fail unless both records hold the same source tones, in amplitude and phase."""
    placed = tone_bins(time, vemf, [TONE_HZ, UPPER_TONE_HZ], WINDOW_SECONDS, WINDOW)
    delayed = tone_bins(time, delayed_vemf, [TONE_HZ, UPPER_TONE_HZ], WINDOW_SECONDS, WINDOW)
    if np.any(np.abs(delayed - placed) > 1e-6 * np.abs(placed).max()):
        raise MeasureError("the placed and delayed records hold different source tones")


def check_half_period(time, rail, delayed_rail):
    """Fail unless the rail's 100 MHz ripple in the delayed record is the placed one in antiphase."""
    placed, = tone_bins(time, rail, [CLOCK_HZ], WINDOW_SECONDS, WINDOW)
    delayed, = tone_bins(time, delayed_rail, [CLOCK_HZ], WINDOW_SECONDS, WINDOW)
    if abs(placed) <= NUMERIC_FLOOR * np.max(np.abs(rail)):
        raise MeasureError("the rail carries no 100 MHz ripple, so the clock delay cannot be checked")
    ratio = delayed / placed
    if abs(ratio + 1) > ANTIPHASE_TOLERANCE:
        raise MeasureError(f"the delayed record's 100 MHz rail ripple is {ratio.real:.3f}{ratio.imag:+.3f}j times "
                           "the placed one, not -1, so its clock is not half a period later")


def two_tone(time, vod, vemf, delayed_vod=None):
    """IIP3 from the lower IM3 product, which lies off the aggressor's 100 MHz comb.

    With a second record whose aggressor clock runs half a period later, the complex bins
    of both are averaged. The aggressor's first-order sideband of the 1.05 GHz tone, which
    also falls on 0.95 GHz, is in antiphase between the two and cancels.
    """
    emf_amplitude, = tone_amplitudes(time, vemf, [TONE_HZ], WINDOW_SECONDS, WINDOW)
    placed = tone_bins(time, vod, [TONE_HZ, IM3_HZ], WINDOW_SECONDS, WINDOW)
    if delayed_vod is None:
        fundamental, im3 = np.abs(placed)
        sideband = 0.0
    else:
        delayed = tone_bins(time, delayed_vod, [TONE_HZ, IM3_HZ], WINDOW_SECONDS, WINDOW)
        fundamental, im3 = np.abs((placed + delayed) / 2)
        sideband = abs(placed[1] - delayed[1]) / 2
    pin_dbm = available_power_dbm(emf_amplitude)
    fundamental_dbv, = dbv([fundamental])
    if im3 <= NUMERIC_FLOOR * fundamental:
        raise MeasureError("IM3 product at 0.95 GHz is at the numerical floor, so IIP3 is undefined")
    im3_dbv = float(dbv(im3))
    sideband_dbv = float(dbv(sideband)) if sideband > 0 else float("-inf")
    return TwoTone(float(pin_dbm), float(fundamental_dbv), im3_dbv,
                   float(pin_dbm + (fundamental_dbv - im3_dbv) / 2), sideband_dbv)


def im3_slope(*levels):
    """IM3 growth in dB per dB of tone power, fitted over the levels (3 for a clean cubic)."""
    pins = np.array([level.pin_dbm for level in levels])
    if len(levels) < 2 or np.ptp(pins) < 0.1:
        raise MeasureError(f"the tone levels span only {np.ptp(pins):.3g} dB, so the IM3 slope is undefined")
    return float(linregress(pins, [level.im3_dbv for level in levels]).slope)


def extrapolate(*levels):
    """IIP3 from the lowest level and the fitted IM3 slope, refused when the slope is not cubic."""
    slope = im3_slope(*levels)
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise MeasureError(f"IM3 slope is {slope:.2f} dB/dB, outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g}, so the "
                           "0.95 GHz product is not third order and IIP3 is not extrapolated")
    lowest = min(levels, key=lambda level: level.pin_dbm)
    return lowest.iip3_dbm, slope


def floor_dbv(time, vod, frequency):
    """Output level in one bin of a tones-off record."""
    amplitude, = tone_amplitudes(time, vod, [frequency], WINDOW_SECONDS, WINDOW)
    return float(dbv(amplitude))
