"""Input match, gain and phase from .ac"""

import numpy as np

from .errors import MeasureError

SOURCE_OHMS = 50.0


def _nonzero(values, what):
    values = np.asarray(values)
    if np.any(values == 0):
        raise MeasureError(f"{what} is exactly zero, so its ratio or decibel value is undefined")
    return values


def db(values):
    return 20 * np.log10(np.abs(_nonzero(values, "voltage")))


def s11(vin):
    """Input reflection from the rfin voltage, with a 1 V EMF behind 50 ohm."""
    return 2 * np.asarray(vin) - 1


def s11_db(vin):
    return db(s11(vin))


def gain_db(vop, von):
    """Differential gain from the EMF to outp minus outn."""
    return db(np.asarray(vop) - np.asarray(von))


def phase_error_deg(vop, von):
    """Departure of the output phase difference from antiphase."""
    ratio = np.asarray(vop) / _nonzero(von, "von")
    return np.abs(180 - np.abs(np.degrees(np.angle(ratio))))


def input_admittance(vin):
    vin = _nonzero(vin, "vin")
    return (1 - vin) / SOURCE_OHMS / vin


def input_capacitance_ff(frequency, vin):
    """Shunt capacitance seen at rfin, Im(Yin)/omega in fF."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.imag(input_admittance(vin)) / omega * 1e15
