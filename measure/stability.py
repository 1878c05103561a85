"""Rollett stability of the mixed-mode two-port"""

import numpy as np
import skrf

from .errors import MeasureError

PORT_OHMS = 50.0


def mixed_mode_two_port(frequency, s3):
    """Two-port of the single-ended input (port 1) and the differential output (ports 2 minus 3).

    The common-mode output stays terminated in its own 25 ohm reference, which is what two
    50 ohm loads present, so dropping it leaves the two-port the bench measured.
    """
    s3 = np.asarray(s3, dtype=complex)
    if s3.ndim != 3 or s3.shape[1:] != (3, 3):
        raise MeasureError("S-matrix must hold 3 by 3 entries at every frequency")

    # Reorder to outp, outn, rfin, the pairing scikit-rf expects for one differential pair
    order = [1, 2, 0]
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="hz"),
                           s=s3[:, order][:, :, order], z0=PORT_OHMS)
    network.se2gmm(p=1)

    # Keep rfin and the differential port
    keep = [2, 0]
    return network.s[:, keep][:, :, keep]


def rollett(s2):
    """Rollett K and the magnitude of the S-matrix determinant at every frequency."""
    s2 = np.asarray(s2, dtype=complex)
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is exactly zero, so Rollett K is undefined")
    k = (1 - np.abs(s11)**2 - np.abs(s22)**2 + np.abs(delta)**2) / (2 * loop)
    return k, np.abs(delta)
