"""Two-tone IIP3 from a transient FFT"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasureError
from .spectrum import dbv, tone_amplitudes

WINDOW_SECONDS = 40e-9
TONE_HZ = 1.00e9
IM3_HZ = 0.95e9
UPPER_IM3_HZ = 1.10e9
SOURCE_OHMS = 50.0

# An IM3 bin this far below the fundamental holds only rounding, not a product.
NUMERIC_FLOOR = 1e-9


@dataclass
class TwoTone:
    pin_dbm: float
    fundamental_dbv: float
    im3_dbv: float
    iip3_dbm: float


def available_power_dbm(emf_amplitude):
    """Power that a 50 ohm source of this peak EMF delivers into a matched load."""
    if emf_amplitude <= 0:
        raise MeasureError("EMF tone at 1.00 GHz is missing from vemf")
    return 10 * np.log10(emf_amplitude**2 / (8 * SOURCE_OHMS) / 1e-3)


def two_tone(time, vod, vemf):
    """IIP3 from the lower IM3 product, which lies off the aggressor's 100 MHz comb."""
    emf_amplitude, = tone_amplitudes(time, vemf, [TONE_HZ], WINDOW_SECONDS)
    fundamental, im3 = tone_amplitudes(time, vod, [TONE_HZ, IM3_HZ], WINDOW_SECONDS)
    pin_dbm = available_power_dbm(emf_amplitude)
    fundamental_dbv, = dbv([fundamental])
    if im3 <= NUMERIC_FLOOR * fundamental:
        raise MeasureError("IM3 product at 0.95 GHz is at the numerical floor, so IIP3 is undefined")
    im3_dbv = dbv(im3)
    return TwoTone(float(pin_dbm), float(fundamental_dbv), float(im3_dbv),
                   float(pin_dbm + (fundamental_dbv - im3_dbv) / 2))


def im3_slope(upper, lower):
    """IM3 growth in dB per dB of tone power between two levels (3 for a clean cubic)."""
    step = upper.pin_dbm - lower.pin_dbm
    if abs(step) < 0.1:
        raise MeasureError(f"the two tone levels differ by only {step:.3g} dB, so the IM3 slope is undefined")
    return (upper.im3_dbv - lower.im3_dbv) / step


def floor_dbv(time, vod, frequency):
    """Output level in one bin of a tones-off record."""
    amplitude, = tone_amplitudes(time, vod, [frequency], WINDOW_SECONDS)
    return float(dbv(amplitude))
