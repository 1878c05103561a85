"""Supply gain and ripple fractions from .ac on the supply"""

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


def ripple_fraction(vdd, node):
    """Magnitude of a node's ripple as a fraction of the vdd-pin ripple."""
    vdd = np.asarray(vdd)
    if np.any(vdd == 0):
        raise MeasureError("vdd pin voltage is exactly zero, so the ripple fraction is undefined")
    return np.abs(np.asarray(node) / vdd)


def mismatch_pct(cg, cs):
    """Relative difference of the cs_out fraction from the cg_out fraction, in %."""
    if cg <= 0:
        raise MeasureError("cg_out carries no ripple, so the ripple mismatch is undefined")
    return 100 * (cs / cg - 1)


def output_resistance_ratio(fraction, node="cs_out"):
    """Rout/R of a cascoded stage whose drain ripple is Rout/(R + Rout) of the supply ripple.

    None when the fraction is 1 or more, which the load divider alone cannot give.
    """
    if fraction <= 0:
        raise MeasureError(f"{node} carries no ripple, so its Rout/R is undefined")
    if fraction >= 1:
        return None
    return fraction / (1 - fraction)
