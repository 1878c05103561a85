"""Behavioural model parameter fits"""

import numpy as np
from scipy.optimize import brentq, least_squares

from .errors import MeasureError

SOURCE_OHMS = 50.0

# The supply coupling is a sum of first-order high-pass sections at these fixed
# frequencies, so its residues come from one linear least-squares solve.
SUPPLY_SECTION_HZ = np.geomspace(0.5e6, 10e9, 16)

# A fit that misses its record by more than this is refused.
GAIN_TOLERANCE_DB = 1.0
INPUT_TOLERANCE = 0.1
SUPPLY_TOLERANCE_DB = 1.5


def _checked(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 20:
        raise MeasureError(f"sweep holds {frequency.size} points, too few to fit")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("sweep frequencies do not rise from above zero")
    checked = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != frequency.shape:
            raise MeasureError("a response does not match its sweep in length")
        if not np.all(np.isfinite(response)):
            raise MeasureError("a response holds a value that is not finite")
        if np.any(response == 0):
            raise MeasureError("a response is exactly zero, so its relative error is undefined")
        checked.append(response)
    return frequency, checked


def _relative(model, target):
    ratio = model / target - 1
    return np.concatenate([ratio.real, ratio.imag])


def _db_error(model, target):
    return float(np.max(np.abs(20 * np.log10(np.abs(model / target)))))


# Input admittance
def input_admittance(frequency, c_couple, g_in, c_in):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / (s * c_couple) + 1 / (g_in + s * c_in))


def fit_input(frequency, admittance):
    """Coupling capacitor in series with a conductance and a capacitance."""
    frequency, (admittance,) = _checked(frequency, admittance)
    start = np.log([10e-12, np.abs(admittance.real).max(), 0.5e-12])
    solution = least_squares(lambda p: _relative(input_admittance(frequency, *np.exp(p)), admittance), start)
    c_couple, g_in, c_in = np.exp(solution.x)
    miss = np.max(np.abs(input_admittance(frequency, c_couple, g_in, c_in) / admittance - 1))
    if not solution.success or miss > INPUT_TOLERANCE:
        raise MeasureError(f"input admittance fit misses the record by {miss:.1%}")
    return {"c_couple": c_couple, "g_in": g_in, "c_in": c_in}


def source_transfer(frequency, admittance):
    """Voltage at rfin over the source EMF for this input admittance."""
    return 1 / (1 + SOURCE_OHMS * admittance)


# Signal path
def gain_response(frequency, gain, f_highpass_1, f_highpass_2, f_pole_1, f_pole_2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    highpass = s / (s + 2 * np.pi * f_highpass_1) * s / (s + 2 * np.pi * f_highpass_2)
    poles = (1 + s / (2 * np.pi * f_pole_1)) * (1 + s / (2 * np.pi * f_pole_2))
    return gain * highpass / poles


def fit_gain(frequency, response):
    """Gain with two high-pass corners and two poles, best of a few starting points."""
    frequency, (response,) = _checked(frequency, response)
    middle = response[np.argmin(np.abs(np.log(frequency / np.sqrt(frequency[0] * frequency[-1]))))]
    best = None
    for corners in ((10e6, 100e6), (1e6, 30e6), (30e6, 300e6)):
        for poles in ((2e9, 6e9), (4e9, 4e9), (1e9, 10e9)):
            start = np.concatenate([[np.sign(middle.real) * np.abs(middle)], np.log([*corners, *poles])])

            def residual(p):
                return _relative(gain_response(frequency, p[0], *np.exp(p[1:])), response)

            solution = least_squares(residual, start)
            if best is None or solution.cost < best.cost:
                best = solution
    gain = best.x[0]
    f_highpass_1, f_highpass_2 = sorted(np.exp(best.x[1:3]))
    f_pole_1, f_pole_2 = sorted(np.exp(best.x[3:5]))
    fitted = {"gain": gain, "f_highpass_1": f_highpass_1, "f_highpass_2": f_highpass_2,
              "f_pole_1": f_pole_1, "f_pole_2": f_pole_2}
    miss = _db_error(gain_response(frequency, **fitted), response)
    if miss > GAIN_TOLERANCE_DB:
        raise MeasureError(f"gain fit misses the record by {miss:.2f} dB")
    return fitted


# Supply coupling
def supply_response(frequency, residues):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    sections = s[:, None] / (s[:, None] + 2 * np.pi * SUPPLY_SECTION_HZ[None, :])
    return sections @ np.asarray(residues, dtype=float)


def fit_supply(frequency, response):
    """Residues of the fixed high-pass sections, weighted for relative error."""
    frequency, (response,) = _checked(frequency, response)
    s = 2j * np.pi * frequency
    sections = s[:, None] / (s[:, None] + 2 * np.pi * SUPPLY_SECTION_HZ[None, :])
    weight = 1 / np.abs(response)
    matrix = sections * weight[:, None]
    target = response * weight
    residues, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    miss = _db_error(supply_response(frequency, residues), response)
    if miss > SUPPLY_TOLERANCE_DB:
        raise MeasureError(f"supply coupling fit misses the record by {miss:.2f} dB")
    return residues


# Outputs
def output_resistance(frequency, injected_voltage, load_admittance, at=1e9):
    """Real part of the output's own impedance, the mixer load taken out of the injection."""
    frequency, (injected_voltage, load_admittance) = _checked(frequency, injected_voltage, load_admittance)
    index = int(np.argmin(np.abs(frequency - at)))
    own = 1 / (1 / injected_voltage[index] - load_admittance[index])
    if not own.real > 0:
        raise MeasureError(f"output impedance at {frequency[index]:.4g} Hz has no positive real part ({own:.4g})")
    return float(own.real)


def open_circuit(loaded, r_out, load_admittance):
    """Differential response before r_out and the two mixer loads divide it."""
    return loaded * (1 + r_out * load_admittance)


# Cubic term
def _limiter_ratio_db(tone, limit):
    """Fundamental over lower IM3 of two equal tones through limit * tanh(v / limit)."""
    samples = np.arange(4096) / 4096
    v = tone * (np.cos(2 * np.pi * 20 * samples) + np.cos(2 * np.pi * 21 * samples))
    spectrum = np.abs(np.fft.rfft(limit * np.tanh(v / limit)))
    return 20 * np.log10(spectrum[20] / spectrum[19])


def v_limit(iip3_dbm, pin_dbm, transfer_1ghz):
    """Limiter voltage that gives the measured IM3 at the measured tone level.

    For small tones tanh(v/v_limit) holds the cubic term -v^3/(3 v_limit^2), and IIP3 falls where
    each tone reaches 2 v_limit at rfin. The level is solved exactly, so the limiter's own
    fifth-order term does not bias the fit at the measured level.
    """
    if not (np.isfinite(iip3_dbm) and np.isfinite(pin_dbm)):
        raise MeasureError("IIP3 or the tone level is not finite")
    ratio_db = 2 * (iip3_dbm - pin_dbm)
    tone = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10)) * abs(transfer_1ghz)
    low, high = 0.3 * tone, 1e4 * tone
    if not _limiter_ratio_db(tone, low) < ratio_db < _limiter_ratio_db(tone, high):
        raise MeasureError(f"IM3 {ratio_db:.1f} dB below the tones cannot be set by the limiter")
    return float(brentq(lambda limit: _limiter_ratio_db(tone, limit) - ratio_db, low, high, xtol=1e-9 * tone))
