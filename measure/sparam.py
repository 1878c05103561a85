"""Input match, gain and phase from .ac"""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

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


def input_resistance_ohm(vin):
    """Re(Zin) at rfin."""
    return np.real(1 / input_admittance(vin))


def node_transfer(node, vx):
    return np.asarray(node) / _nonzero(vx, "vx")


def node_admittance(vx, ibranch):
    """Admittance into node x without the input branch, from 1 A injected at x.

    ibranch is the current that leaves x through the input branch into the held rfin.
    """
    vx = _nonzero(vx, "vx")
    return (1 - np.asarray(ibranch)) / vx


HELD_RFIN = 0.01


def check_rfin_held(vx, vin):
    """Fail unless rfin sat near ground while x was driven, which the branch current relies on."""
    worst = float(np.max(np.abs(np.asarray(vin) / _nonzero(vx, "vx"))))
    if worst > HELD_RFIN:
        raise MeasureError(f"rfin moved {worst:.3g} of vx while x was driven, so the source did not hold it "
                           "at ground and the input-branch current is not known")


def node_capacitance_ff(frequency, vx, ibranch):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.imag(node_admittance(vx, ibranch)) / omega * 1e15


PLATEAU_HZ = (20e6, 100e6)
PLATEAU_FLATNESS_DB = 0.5
POLE_DB = 20 * np.log10(np.sqrt(0.5))


def pole_hz(frequency, transfer):
    """First frequency above the plateau where a transfer falls 3 dB below the plateau's top."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = db(transfer)
    flat = (frequency >= PLATEAU_HZ[0]) & (frequency <= PLATEAU_HZ[1])
    if np.count_nonzero(flat) < 2:
        raise MeasureError(f"fewer than two sweep points from {PLATEAU_HZ[0]:.3g} to {PLATEAU_HZ[1]:.3g} Hz, "
                           "so the plateau is undefined")
    spread = np.ptp(magnitude[flat])
    if spread > PLATEAU_FLATNESS_DB:
        raise MeasureError(f"transfer moves {spread:.2f} dB from {PLATEAU_HZ[0]:.3g} to {PLATEAU_HZ[1]:.3g} Hz, "
                           "so it has no plateau to take the pole from")
    target = np.max(magnitude[flat]) + POLE_DB
    above = np.flatnonzero((frequency > PLATEAU_HZ[1]) & (magnitude <= target))
    if above.size == 0:
        raise MeasureError(f"transfer stays within 3 dB of its plateau up to {frequency[-1]:.4g} Hz")
    # Solve on a cubic spline of dB against log frequency, bracketed by the first point below
    index = above[0]
    window = slice(max(index - 3, 0), min(index + 3, frequency.size))
    spline = CubicSpline(np.log10(frequency[window]), magnitude[window] - target)
    log_frequency = brentq(spline, np.log10(frequency[index - 1]), np.log10(frequency[index]))
    return float(10**log_frequency)
