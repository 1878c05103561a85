"""Whole-circuit gain and power from the function transient"""

import numpy as np

from .errors import MeasureError
from .spectrum import last_window, tone_amplitudes

WINDOW_SECONDS = 200e-9
TONE_HZ = 1.00e9


def gain_db(time, vod, vemf):
    """Differential output over source EMF at 1 GHz, from an FFT of the last 200 ns."""
    output, = tone_amplitudes(time, vod, [TONE_HZ], WINDOW_SECONDS)
    source, = tone_amplitudes(time, vemf, [TONE_HZ], WINDOW_SECONDS)
    if source == 0:
        raise MeasureError("EMF tone at 1.00 GHz is missing from vemf")
    if output == 0:
        raise MeasureError("output tone at 1.00 GHz is exactly zero")
    return float(20 * np.log10(output / source))


def power_mw(time, vdd, idd):
    """Mean power into the vdd pin over the last 200 ns, in mW."""
    voltage, _ = last_window(time, vdd, WINDOW_SECONDS)
    current, _ = last_window(time, idd, WINDOW_SECONDS)
    power = float(np.mean(voltage * current)) * 1e3
    if power < 0:
        raise MeasureError(f"mean power is {power:.4g} mW, negative, so idd is not the current into the vdd pin")
    return power
