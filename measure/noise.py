"""Noise figure from .noise"""

import numpy as np

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0


def noise_figure_db(inoise):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) with the source at 290 K."""
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise <= 0):
        raise MeasureError("input noise density is zero or negative")
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    return 10 * np.log10(inoise**2 / source)
