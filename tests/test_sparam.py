"""Input match, gain and phase"""

import numpy as np
import pytest

from measure import sparam
from measure.benches import measure_sparam
from measure.errors import MeasureError
from measure.sweep import band_max, band_min, value_at
from records import AC_FREQUENCY, run_measure, run_ngspice, write_sparam

FIGURES = ["s11_high_max_db", "s11_low_max_db", "gain_high_min_db", "gain_low_min_db", "range_step_db",
           "phase_error_max_deg", "phase_error_high_deg", "phase_error_low_deg", "s11_high_2g4_db",
           "cx_high_ff", "gain_cg_high_db", "gain_cs_high_db", "gain_cg_low_db", "gain_cs_low_db",
           "balance_high_db", "balance_low_db"]


def test_s11_of_75_ohm_input_is_minus_13_98_db():
    # vin = 75 / (75 + 50) and S11 = (75 - 50) / (75 + 50) = 0.2
    assert sparam.s11_db(0.6) == pytest.approx(-13.9794, abs=1e-4)


def test_s11_of_25_ohm_input_keeps_its_sign():
    assert sparam.s11(25 / 75) == pytest.approx(-1 / 3, abs=1e-12)


def test_s11_and_input_capacitance_of_rc_input():
    frequency = 2.4e9
    impedance = 1 / (1 / 50 + 2j * np.pi * frequency * 400e-15)
    vin = impedance / (impedance + 50)
    expected = abs((impedance - 50) / (impedance + 50))
    assert sparam.s11_db(vin) == pytest.approx(20 * np.log10(expected), abs=1e-9)
    assert sparam.input_capacitance_ff(frequency, vin) == pytest.approx(400, abs=1e-6)


def test_input_inductance_gives_negative_capacitance():
    frequency = 1e9
    impedance = 50 + 2j * np.pi * frequency * 1e-9
    vin = impedance / (impedance + 50)
    assert sparam.input_capacitance_ff(frequency, vin) < 0


def test_gain_takes_differential_output():
    # Outputs of 2 and -2 give a gain of 4 (12.04 dB), never 2 or 0
    assert sparam.gain_db(2.0, -2.0) == pytest.approx(12.0412, abs=1e-4)
    assert sparam.gain_db(2.0, 2.0 * np.exp(1j * np.radians(179.0))) == pytest.approx(12.0410, abs=1e-3)


def test_one_pole_gain_minimum_is_at_top_of_band():
    vop = 2 / (1 + 1j * AC_FREQUENCY / 3e9)
    gain_db = sparam.gain_db(vop, -vop)
    assert band_min(AC_FREQUENCY, gain_db, 0.4e9, 2.4e9) == pytest.approx(
        20 * np.log10(4 / np.sqrt(1 + 0.8**2)), abs=1e-9)


@pytest.mark.parametrize("lag_deg", [7.0, -7.0, 353.0, -353.0])
def test_phase_error_is_departure_from_antiphase(lag_deg):
    vop = 1.0
    von = -np.exp(1j * np.radians(lag_deg))
    assert sparam.phase_error_deg(vop, von) == pytest.approx(7.0, abs=1e-9)


def test_phase_error_of_in_phase_outputs_is_180():
    assert sparam.phase_error_deg(1.0, 1.0) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("worst_hz", [0.4e9, 2.4e9])
def test_band_maximum_includes_both_edges(worst_hz):
    values = np.full(AC_FREQUENCY.size, -20.0)
    values[np.argmin(abs(AC_FREQUENCY - worst_hz))] = -9.0
    assert band_max(AC_FREQUENCY, values, 0.4e9, 2.4e9) == -9.0
    assert band_min(AC_FREQUENCY, -values, 0.4e9, 2.4e9) == 9.0


@pytest.mark.parametrize("outside_hz", [0.39e9, 2.41e9])
def test_band_maximum_ignores_points_outside(outside_hz):
    values = np.full(AC_FREQUENCY.size, -20.0)
    values[np.argmin(abs(AC_FREQUENCY - outside_hz))] = -3.0
    assert band_max(AC_FREQUENCY, values, 0.4e9, 2.4e9) == -20.0


def test_value_between_sweep_points_is_interpolated():
    assert value_at([1e9, 2e9], [1 + 1j, 3 - 1j], 1.5e9) == pytest.approx(2 + 0j)


def test_sweep_short_of_band_fails():
    frequency = np.linspace(10e6, 2e9, 200)
    with pytest.raises(MeasureError, match="does not cover"):
        band_max(frequency, np.zeros(200), 0.4e9, 2.4e9)
    with pytest.raises(MeasureError, match="does not cover"):
        value_at(frequency, np.zeros(200), 2.4e9)


def test_zero_output_fails_instead_of_minus_infinity():
    with pytest.raises(MeasureError, match="exactly zero"):
        sparam.gain_db(np.array([1.0, 0.5]), np.array([1.0, -0.5]))


def _phase_pair(error_deg, gain):
    return gain, -gain * np.exp(1j * np.radians(error_deg))


@pytest.mark.parametrize("high_deg, low_deg", [(7.0, 3.0), (3.0, 7.0)])
def test_phase_error_max_takes_worse_range(tmp_path, high_deg, low_deg):
    write_sparam(tmp_path, "high", 0.6, *_phase_pair(high_deg, 2.0), 2.0, 2.0)
    write_sparam(tmp_path, "low", 0.6, *_phase_pair(low_deg, 1.0), 1.0, 1.0)
    figures = measure_sparam(tmp_path)
    assert figures["phase_error_high_deg"] == pytest.approx(high_deg, abs=1e-9)
    assert figures["phase_error_low_deg"] == pytest.approx(low_deg, abs=1e-9)
    assert figures["phase_error_max_deg"] == pytest.approx(7.0, abs=1e-9)


def test_sparam_figures_of_known_ranges(tmp_path):
    # Give the high range a 75 ohm input, outputs of 2 and -2, cg 3 and cs 2.5
    # Give the low range a 30 ohm input, outputs of 1 and -1, cg 1.2 and cs 1.5
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 30 / 80, 1.0, -1.0, 1.2, 1.5)
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code == 0, errors
    assert list(figures) == FIGURES
    assert figures["s11_high_max_db"] == pytest.approx(20 * np.log10(25 / 125), abs=1e-4)
    assert figures["s11_low_max_db"] == pytest.approx(20 * np.log10(20 / 80), abs=1e-4)
    assert figures["gain_high_min_db"] == pytest.approx(20 * np.log10(4), abs=1e-4)
    assert figures["gain_low_min_db"] == pytest.approx(20 * np.log10(2), abs=1e-4)
    assert figures["range_step_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["gain_cg_high_db"] == pytest.approx(20 * np.log10(3), abs=1e-4)
    assert figures["balance_high_db"] == pytest.approx(20 * np.log10(3 / 2.5), abs=1e-4)
    assert figures["balance_low_db"] == pytest.approx(20 * np.log10(1.2 / 1.5), abs=1e-4)
    assert figures["cx_high_ff"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_s11_figures_stay_with_their_range(tmp_path, worse):
    better = "low" if worse == "high" else "high"
    write_sparam(tmp_path, worse, 0.6, 2.0, -2.0, 1.0, 1.0)
    write_sparam(tmp_path, better, 65 / 115, 2.0, -2.0, 1.0, 1.0)
    figures = measure_sparam(tmp_path)
    assert figures[f"s11_{worse}_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert figures[f"s11_{better}_max_db"] == pytest.approx(20 * np.log10(15 / 115), abs=1e-4)


def test_sparam_of_ngspice_rc_deck(tmp_path):
    print("running ngspice on sparam_rc.sp")
    run_ngspice("sparam_rc.sp", tmp_path)
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code == 0, errors

    # Compare with the 50 ohm, 400 fF input and the 10 ps lag on outn
    omega = 2 * np.pi * 2.4e9
    impedance = 1 / (1 / 50 + 1j * omega * 400e-15)
    assert figures["s11_high_2g4_db"] == pytest.approx(20 * np.log10(abs((impedance - 50) / (impedance + 50))),
                                                       abs=1e-3)
    assert figures["cx_high_ff"] == pytest.approx(400, abs=0.01)
    assert figures["phase_error_high_deg"] == pytest.approx(np.degrees(np.arctan(omega * 10e-12)), abs=1e-3)
    assert figures["range_step_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["balance_high_db"] == pytest.approx(20 * np.log10(1.2), abs=1e-4)
