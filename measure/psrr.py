"""Supply gain from .ac on the supply"""

import numpy as np

from .errors import MeasureError


def supply_gain_db(vdd, node):
    """Gain from the vdd pin to a node (or to the differential output), in dB."""
    vdd = np.asarray(vdd)
    node = np.asarray(node)
    if np.any(vdd == 0):
        raise MeasureError("vdd pin voltage is exactly zero, so supply gain is undefined")
    if np.any(node == 0):
        raise MeasureError("node ripple is exactly zero, so its decibel value is undefined")
    return 20 * np.log10(np.abs(node / vdd))
