"""Input match, gain and phase"""

import numpy as np
import pytest

from measure import sparam
from measure.benches import measure_sparam
from measure.errors import MeasureError
from measure.sweep import band_max, band_min, value_at
from records import (AC_FREQUENCY, NODE_FREQUENCY, one_pole, run_measure, run_ngspice, write_sparam,
                     write_sparam_node)

FIGURES = ["s11_high_max_db", "s11_low_max_db", "gain_high_min_db", "gain_low_min_db", "range_step_db",
           "phase_error_max_deg", "phase_error_high_deg", "phase_error_low_deg",
           "s11_high_0g4_db", "s11_high_2g4_db", "s11_low_0g4_db", "s11_low_2g4_db",
           "rin_1ghz_ohm", "c_rfin_apparent_ff", "cx_node_ff", "pole_cg_ghz", "pole_cs_ghz",
           "gain_cg_high_db", "gain_cs_high_db", "gain_cg_low_db", "gain_cs_low_db",
           "balance_high_db", "balance_low_db", "range_step_cg_db", "range_step_cs_db",
           "range_step_mismatch_db", "pole_d1_ghz", "pole_d2_ghz"]


def _input(frequency, capacitance=580e-15, conductance=20e-3, block=15.1e-12, bottom=257e-15):
    """vin at rfin for a 1 V EMF behind 50 ohm, with the block in series with x and its bottom plate on rfin."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    admittance = 1j * omega * bottom + 1 / (1 / (1j * omega * block) + 1 / (conductance + 1j * omega * capacitance))
    return 1 / (1 + 50 * admittance), admittance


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
    write_sparam_node(tmp_path)
    figures = measure_sparam(tmp_path)
    assert figures["phase_error_high_deg"] == pytest.approx(high_deg, abs=1e-9)
    assert figures["phase_error_low_deg"] == pytest.approx(low_deg, abs=1e-9)
    assert figures["phase_error_max_deg"] == pytest.approx(7.0, abs=1e-9)


def test_sparam_figures_of_known_ranges(tmp_path):
    # Give the high range a 75 ohm input, outputs of 2 and -2, cg 3 and cs 2.5
    # Give the low range a 30 ohm input, outputs of 1 and -1, cg 1.2 and cs 1.5
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 30 / 80, 1.0, -1.0, 1.2, 1.5)
    write_sparam_node(tmp_path)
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
    assert figures["c_rfin_apparent_ff"] == pytest.approx(0, abs=1e-3)
    assert figures["rin_1ghz_ohm"] == pytest.approx(75.0, abs=1e-6)
    assert figures["s11_low_0g4_db"] == pytest.approx(20 * np.log10(20 / 80), abs=1e-4)
    assert figures["cx_node_ff"] == pytest.approx(600.0, abs=1e-6)


@pytest.mark.parametrize("worse", ["high", "low"])
def test_s11_figures_stay_with_their_range(tmp_path, worse):
    better = "low" if worse == "high" else "high"
    write_sparam(tmp_path, worse, 0.6, 2.0, -2.0, 1.0, 1.0)
    write_sparam(tmp_path, better, 65 / 115, 2.0, -2.0, 1.0, 1.0)
    write_sparam_node(tmp_path)
    figures = measure_sparam(tmp_path)
    assert figures[f"s11_{worse}_max_db"] == pytest.approx(-13.9794, abs=1e-4)
    assert figures[f"s11_{better}_max_db"] == pytest.approx(20 * np.log10(15 / 115), abs=1e-4)


def test_sparam_of_ngspice_rc_deck(tmp_path):
    print("running ngspice on sparam_rc.sp")
    run_ngspice("sparam_rc.sp", tmp_path)
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code == 0, errors

    # Compare with 20 mS and 580 fF at x behind 15.1 pF, 257 fF on rfin, and the 10 ps lag on outn
    vin_2g4, admittance_2g4 = _input(2.4e9)
    vin_0g4, _ = _input(0.4e9)
    _, admittance_1ghz = _input(1e9)
    omega = 2 * np.pi * 2.4e9
    assert figures["s11_high_2g4_db"] == pytest.approx(20 * np.log10(abs(2 * vin_2g4 - 1)), abs=1e-4)
    assert figures["s11_low_0g4_db"] == pytest.approx(20 * np.log10(abs(2 * vin_0g4 - 1)), abs=1e-4)
    assert figures["rin_1ghz_ohm"] == pytest.approx(np.real(1 / admittance_1ghz), abs=1e-3)
    assert figures["c_rfin_apparent_ff"] == pytest.approx(np.imag(admittance_2g4) / omega * 1e15, abs=0.01)
    assert figures["cx_node_ff"] == pytest.approx(580, abs=0.01)
    assert figures["pole_cg_ghz"] == pytest.approx(1 / (2 * np.pi * 1e3 * 50e-15) / 1e9, rel=1e-3)
    assert figures["pole_cs_ghz"] == pytest.approx(1 / (2 * np.pi * 1e3 * 40e-15) / 1e9, rel=1e-3)
    assert figures["phase_error_high_deg"] == pytest.approx(np.degrees(np.arctan(omega * 10e-12)), abs=1e-3)
    assert figures["range_step_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["pole_d1_ghz"] == pytest.approx(1 / (2 * np.pi * 1e3 * 20e-15) / 1e9, rel=1e-3)
    assert figures["pole_d2_ghz"] == pytest.approx(1 / (2 * np.pi * 1e3 * 13.33333333e-15) / 1e9, rel=1e-3)


def test_input_resistance_of_rc_input():
    impedance = 1 / (1 / 58 + 2j * np.pi * 1e9 * 500e-15)
    vin = impedance / (impedance + 50)
    assert sparam.input_resistance_ohm(vin) == pytest.approx(np.real(impedance), abs=1e-9)


def test_node_capacitance_is_not_apparent_capacitance():
    # The block in series makes rfin look larger than x, and the bottom plate adds to it
    vin, admittance = _input(2.4e9)
    omega = 2 * np.pi * 2.4e9
    vx = 1 / (20e-3 + 1j * omega * (580e-15 + 15.1e-12))
    ibranch = vx * 1j * omega * 15.1e-12
    assert sparam.node_capacitance_ff(2.4e9, vx, ibranch) == pytest.approx(580, abs=1e-6)
    assert sparam.input_capacitance_ff(2.4e9, vin) == pytest.approx(np.imag(admittance) / omega * 1e15, abs=1e-6)
    assert sparam.input_capacitance_ff(2.4e9, vin) > 900


def test_branch_current_sign_matters():
    omega = 2 * np.pi * 2.4e9
    vx = 1 / (20e-3 + 1j * omega * (580e-15 + 15.1e-12))
    ibranch = vx * 1j * omega * 15.1e-12
    assert sparam.node_capacitance_ff(2.4e9, vx, -ibranch) > 2 * 15100


def test_one_pole_gives_its_pole():
    assert sparam.pole_hz(NODE_FREQUENCY, one_pole(NODE_FREQUENCY, 6.5, 3.5e9)) == pytest.approx(3.5e9, rel=2e-3)
    assert sparam.pole_hz(NODE_FREQUENCY, one_pole(NODE_FREQUENCY, -0.2, 1.1e9)) == pytest.approx(1.1e9, rel=2e-3)


def test_pole_is_taken_against_the_plateau():
    # A high-pass corner at 1.6 MHz leaves the plateau untouched, and peaking before the fall is allowed
    transfer = one_pole(NODE_FREQUENCY, 6.0, 3e9) * (1j * NODE_FREQUENCY / 1.6e6) / (1 + 1j * NODE_FREQUENCY / 1.6e6)
    assert sparam.pole_hz(NODE_FREQUENCY, transfer) == pytest.approx(3e9, rel=2e-3)


@pytest.mark.parametrize("cg_hz, cs_hz", [(3e9, 4.2e9), (4.2e9, 3e9)])
def test_poles_stay_with_their_node(tmp_path, cg_hz, cs_hz):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path, poles=(cg_hz, cs_hz))
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code == 0, errors
    assert figures["pole_cg_ghz"] == pytest.approx(cg_hz / 1e9, rel=2e-3)
    assert figures["pole_cs_ghz"] == pytest.approx(cs_hz / 1e9, rel=2e-3)


def test_transfer_without_plateau_fails():
    with pytest.raises(MeasureError, match="no plateau"):
        sparam.pole_hz(NODE_FREQUENCY, one_pole(NODE_FREQUENCY, 6.0, 30e6))


def test_transfer_that_never_falls_fails():
    with pytest.raises(MeasureError, match="stays within 3 dB"):
        sparam.pole_hz(NODE_FREQUENCY, one_pole(NODE_FREQUENCY, 6.0, 40e9))


def test_rfin_left_on_50_ohm_fails(tmp_path):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path, hold_ohms=50)
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code != 0 and not figures
    assert "sparam_node.txt: rfin moved" in errors


def test_missing_node_record_fails(tmp_path):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code != 0 and not figures
    assert "sparam_node.txt: file not found" in errors


@pytest.mark.parametrize("edge_hz", [0.4e9, 2.4e9])
def test_s11_at_each_band_edge_is_its_own(tmp_path, edge_hz):
    # The input resistance steps from 75 to 30 ohm at one edge only
    vin = np.where(np.isclose(AC_FREQUENCY, edge_hz, rtol=1e-6), 30 / 80, 0.6)
    write_sparam(tmp_path, "high", vin, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path)
    figures = measure_sparam(tmp_path)
    other = "2g4" if edge_hz == 0.4e9 else "0g4"
    here = "0g4" if edge_hz == 0.4e9 else "2g4"
    assert figures[f"s11_high_{here}_db"] == pytest.approx(20 * np.log10(20 / 80), abs=1e-4)
    assert figures[f"s11_high_{other}_db"] == pytest.approx(20 * np.log10(25 / 125), abs=1e-4)


@pytest.mark.parametrize("cg, cs", [((3.0, 1.2), (2.5, 1.5)), ((2.5, 1.5), (3.0, 1.2))])
def test_stage_range_steps_in_both_orders(tmp_path, cg, cs):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, cg[0], cs[0])
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, cg[1], cs[1])
    write_sparam_node(tmp_path)
    figures = measure_sparam(tmp_path)
    step_cg = 20 * np.log10(cg[0] / cg[1])
    step_cs = 20 * np.log10(cs[0] / cs[1])
    assert figures["range_step_cg_db"] == pytest.approx(step_cg, abs=1e-6)
    assert figures["range_step_cs_db"] == pytest.approx(step_cs, abs=1e-6)
    assert figures["range_step_mismatch_db"] == pytest.approx(step_cg - step_cs, abs=1e-6)
    assert abs(figures["range_step_mismatch_db"]) == pytest.approx(20 * np.log10(1.5), abs=1e-6)


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
@pytest.mark.parametrize("d1_hz, d2_hz", [(7e9, 15e9), (15e9, 7e9)])
def test_cascode_poles_stay_with_their_node(tmp_path, netlist, d1_hz, d2_hz):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path, cascode_poles=(d1_hz, d2_hz), netlist=netlist)
    figures = measure_sparam(tmp_path)
    assert figures["pole_d1_ghz"] == pytest.approx(d1_hz / 1e9, rel=2e-3)
    assert figures["pole_d2_ghz"] == pytest.approx(d2_hz / 1e9, rel=2e-3)


def test_cascode_node_under_neither_name_fails(tmp_path):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path)
    path = tmp_path / "sparam_node_nets.raw"
    path.write_text(path.read_text().replace("v(xdut.xcore.xcs_d2)", "v(xdut.xcore.xcs_d2r)"))
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code != 0 and not figures
    assert "sparam_node_nets.raw: none of the names xdut.xcore.xcs.d2, xdut.xcore.xcs_d2 was saved" in errors


def test_missing_cascode_record_fails(tmp_path):
    write_sparam(tmp_path, "high", 0.6, 2.0, -2.0, 3.0, 2.5)
    write_sparam(tmp_path, "low", 0.6, 1.0, -1.0, 1.5, 1.25)
    write_sparam_node(tmp_path)
    (tmp_path / "sparam_node_nets.raw").unlink()
    code, figures, errors = run_measure("sparam", tmp_path)
    assert code != 0 and not figures
    assert "sparam_node_nets.raw: file not found" in errors
