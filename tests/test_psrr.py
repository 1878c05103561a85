"""Supply gain"""

import numpy as np
import pytest

from measure.benches import measure_psrr
from measure.errors import MeasureError
from measure.sweep import band_peak
from measure.psrr import mismatch_pct, output_resistance_ratio, ripple_fraction, supply_gain_db
from records import drop_vector, run_measure, write_nets, write_wrdata

FREQUENCY = np.logspace(5, 10, 51)

# A rail voltage of neither unit size nor zero phase, so a missed division shows
VDD = 0.5 * np.exp(0.3j)

FIGURES = ["supply_gain_max_db", "supply_gain_high_max_db", "supply_gain_low_max_db",
           "ripple_cg_high_db", "ripple_cs_high_db", "ripple_x_high_db",
           "ripple_cg_low_db", "ripple_cs_low_db", "ripple_x_low_db",
           "ripple_cg_1mhz", "ripple_cs_1mhz", "ripple_mismatch_pct", "rout2_r2_1mhz",
           "ripple_cg_low_1mhz", "ripple_cs_low_1mhz", "ripple_mismatch_low_pct", "rout2_r2_low_1mhz",
           "gate2_ripple_max_db",
           "supply_gain_high_peak_mhz", "ripple_cg_peak", "ripple_cs_peak", "ripple_mismatch_peak_pct",
           "rout1_r1_1mhz", "rout1_r1_peak", "rout2_r2_peak",
           "supply_gain_low_peak_mhz", "ripple_cg_low_peak", "ripple_cs_low_peak", "ripple_mismatch_low_peak_pct",
           "rout1_r1_low_1mhz", "rout1_r1_low_peak", "rout2_r2_low_peak",
           "ics_ripple_max_db", "ics_ripple_high_max_db", "ics_ripple_low_max_db",
           "gate2_ripple_high_max_db", "gate2_ripple_low_max_db",
           "vcas_cs_ripple_max_db", "vcas_cs_ripple_high_max_db", "vcas_cs_ripple_low_max_db"]

GATE2 = {"schematic": "xdut.xcore.xcs.g2", "extracted": "xdut.xcore.xcs_g2"}


def _write_psrr(folder, name, differential, cg=0.1, cs=0.2, x=0.05, gate=1e-3, ics=2e-3, vcas=3e-3,
                netlist="extracted"):
    ones = np.ones(FREQUENCY.size)
    vectors = {"vdd": VDD * ones, "vop": VDD * (0.3 + differential / 2),
               "von": VDD * (0.3 - differential / 2), "vcg": VDD * cg * ones,
               "vcs": VDD * cs * ones, "vx": VDD * x * ones}
    nets = {"vdd_rail": VDD * ones, "xdut.ics": VDD * ics * ones, "xdut.vcas_cs": VDD * vcas * ones,
            GATE2[netlist]: VDD * gate * ones}
    write_nets(folder / f"psrr_{name}_nets.raw", FREQUENCY, nets)
    return write_wrdata(folder / f"psrr_{name}.txt", "frequency", FREQUENCY, vectors)


def _flat(gain_db, worst_hz=None, worst_db=None):
    differential = np.full(FREQUENCY.size, 10 ** (gain_db / 20), dtype=complex)
    if worst_hz is not None:
        differential[np.argmin(abs(FREQUENCY - worst_hz))] = 10 ** (worst_db / 20)
    return differential


def test_supply_gain_is_referred_to_vdd_pin():
    assert supply_gain_db(VDD, VDD * 0.01) == pytest.approx(-40.0, abs=1e-9)
    assert supply_gain_db(2.0, 0.02) == pytest.approx(-40.0, abs=1e-9)


def test_zero_rail_fails():
    with pytest.raises(MeasureError, match="vdd pin voltage is exactly zero"):
        supply_gain_db(np.array([1.0, 0.0]), np.array([0.01, 0.01]))


def test_common_mode_ripple_does_not_count(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    figures = measure_psrr(tmp_path)
    assert figures["supply_gain_high_max_db"] == pytest.approx(-40.0, abs=1e-9)
    assert figures["ripple_cg_high_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["ripple_cs_low_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-9)
    assert figures["ripple_x_low_db"] == pytest.approx(20 * np.log10(0.05), abs=1e-9)


@pytest.mark.parametrize("high_db, low_db", [(-30.0, -35.0), (-35.0, -30.0)])
def test_supply_gain_max_takes_worse_range(tmp_path, high_db, low_db):
    _write_psrr(tmp_path, "high", _flat(high_db))
    _write_psrr(tmp_path, "low", _flat(low_db))
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code == 0, errors
    assert list(figures) == FIGURES
    assert figures["supply_gain_max_db"] == pytest.approx(-30.0, abs=1e-4)
    assert figures["supply_gain_high_max_db"] == pytest.approx(high_db, abs=1e-4)
    assert figures["supply_gain_low_max_db"] == pytest.approx(low_db, abs=1e-4)


@pytest.mark.parametrize("worst_hz", [1e6, 1e9])
def test_supply_gain_peak_at_either_band_edge(tmp_path, worst_hz):
    differential = _flat(-40, worst_hz, -28)
    differential[np.argmin(abs(FREQUENCY - 0.5e6))] = 1.0
    differential[np.argmin(abs(FREQUENCY - 2e9))] = 1.0
    _write_psrr(tmp_path, "high", differential)
    _write_psrr(tmp_path, "low", _flat(-40))
    assert measure_psrr(tmp_path)["supply_gain_max_db"] == pytest.approx(-28.0, abs=1e-9)


def test_sweep_starting_above_1_mhz_fails(tmp_path):
    frequency = np.array([10e6, 100e6, 1e9])
    for name in ("high", "low"):
        vectors = {vector: np.full(3, 0.1 + 0j) for vector in ("vdd", "vop", "von", "vcg", "vcs", "vx")}
        vectors["von"] = np.full(3, 0.05 + 0j)
        write_wrdata(tmp_path / f"psrr_{name}.txt", "frequency", frequency, vectors)
        write_nets(tmp_path / f"psrr_{name}_nets.raw", frequency,
                   {"xdut.ics": 0.01, "xdut.vcas_cs": 0.01, GATE2["schematic"]: 0.01})
    with pytest.raises(MeasureError, match="does not cover"):
        measure_psrr(tmp_path)


def test_ripple_fraction_is_referred_to_vdd_pin():
    assert ripple_fraction(VDD, VDD * 0.938) == pytest.approx(0.938, abs=1e-12)
    assert ripple_fraction(VDD, -VDD * 0.938) == pytest.approx(0.938, abs=1e-12)


def test_first_cut_fractions_give_minus_4_7_pct():
    assert mismatch_pct(0.984, 0.938) == pytest.approx(-4.6748, abs=1e-4)
    assert mismatch_pct(0.938, 0.984) == pytest.approx(4.9041, abs=1e-4)


def test_rout_of_21_r_gives_fraction_21_over_22():
    assert output_resistance_ratio(21 / 22) == pytest.approx(21.0, abs=1e-9)
    assert output_resistance_ratio(0.5) == pytest.approx(1.0, abs=1e-12)
    assert output_resistance_ratio(1.02) is None


def _sloped(value_at_1mhz):
    # Rises tenfold a decade, so only the 1 MHz point gives the value
    return value_at_1mhz * FREQUENCY / 1e6


@pytest.mark.parametrize("cg, cs", [(0.984, 0.938), (0.938, 0.984)])
def test_fractions_at_1_mhz_in_both_orders(tmp_path, cg, cs):
    _write_psrr(tmp_path, "high", _flat(-40), cg=_sloped(cg), cs=_sloped(cs))
    _write_psrr(tmp_path, "low", _flat(-40), cg=0.5, cs=21 / 22)
    figures = measure_psrr(tmp_path)
    assert figures["ripple_cg_1mhz"] == pytest.approx(cg, rel=1e-9)
    assert figures["ripple_cs_1mhz"] == pytest.approx(cs, rel=1e-9)
    assert figures["ripple_mismatch_pct"] == pytest.approx(100 * (cs / cg - 1), rel=1e-9)
    assert figures["rout2_r2_1mhz"] == pytest.approx(cs / (1 - cs), rel=1e-9)
    assert figures["ripple_cg_low_1mhz"] == pytest.approx(0.5, rel=1e-9)
    assert figures["ripple_mismatch_low_pct"] == pytest.approx(100 * (21 / 22 / 0.5 - 1), rel=1e-9)
    assert figures["rout2_r2_low_1mhz"] == pytest.approx(21.0, rel=1e-9)


def test_cs_fraction_above_1_leaves_out_rout(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40), cg=0.98, cs=1.03)
    _write_psrr(tmp_path, "low", _flat(-40), cg=0.5, cs=0.9)
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code == 0, errors
    assert "rout2_r2_1mhz" not in figures
    assert figures["rout2_r2_low_1mhz"] == pytest.approx(9.0, rel=1e-9)
    assert "rout2_r2_1mhz is left out" in errors


@pytest.mark.parametrize("worst_hz, worst_range", [(1e6, "high"), (1e9, "low")])
def test_gate_ripple_peak_at_either_band_edge_and_range(tmp_path, worst_hz, worst_range):
    gate = np.full(FREQUENCY.size, 10 ** (-60 / 20))
    gate[np.argmin(abs(FREQUENCY - worst_hz))] = 10 ** (-47 / 20)
    gate[np.argmin(abs(FREQUENCY - 0.5e6))] = 1.0
    gate[np.argmin(abs(FREQUENCY - 2e9))] = 1.0
    other = "low" if worst_range == "high" else "high"
    _write_psrr(tmp_path, worst_range, _flat(-40), gate=gate)
    _write_psrr(tmp_path, other, _flat(-40), gate=10 ** (-55 / 20))
    assert measure_psrr(tmp_path)["gate2_ripple_max_db"] == pytest.approx(-47.0, abs=1e-9)


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_gate_of_m2_under_either_name(tmp_path, netlist):
    _write_psrr(tmp_path, "high", _flat(-40), gate=10 ** (-47 / 20), netlist=netlist)
    _write_psrr(tmp_path, "low", _flat(-40), gate=10 ** (-52 / 20), netlist=netlist)
    figures = measure_psrr(tmp_path)
    assert figures["gate2_ripple_high_max_db"] == pytest.approx(-47.0, abs=1e-9)
    assert figures["gate2_ripple_low_max_db"] == pytest.approx(-52.0, abs=1e-9)


def test_gate_of_m2_under_neither_name_fails(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    path = tmp_path / "psrr_low_nets.raw"
    path.write_text(path.read_text().replace("v(xdut.xcore.xcs_g2)", "v(xdut.xcore.xcs_g3)"))
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code != 0 and not figures
    assert "psrr_low_nets.raw: none of the names xdut.xcore.xcs.g2, xdut.xcore.xcs_g2 was saved" in errors


def test_missing_nets_file_fails(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    (tmp_path / "psrr_high_nets.raw").unlink()
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code != 0 and not figures
    assert "psrr_high_nets.raw: file not found" in errors


def test_missing_bias_line_fails(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    path = tmp_path / "psrr_high_nets.raw"
    path.write_text(path.read_text().replace("v(xdut.vcas_cs)", "v(xdut.vcas_cg)"))
    with pytest.raises(MeasureError, match="none of the names xdut.vcas_cs was saved"):
        measure_psrr(tmp_path)


def test_nets_on_another_sweep_fail(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    write_nets(tmp_path / "psrr_low_nets.raw", FREQUENCY * 1.01,
               {"xdut.ics": 0.01, "xdut.vcas_cs": 0.01, GATE2["schematic"]: 0.01})
    with pytest.raises(MeasureError, match="psrr_low_nets.raw: scale differs"):
        measure_psrr(tmp_path)


def _peaked(peak_hz, base_db=-40.0, peak_db=-28.0):
    differential = _flat(base_db)
    differential[np.argmin(abs(FREQUENCY - peak_hz))] = 10 ** (peak_db / 20)
    return differential


@pytest.mark.parametrize("high_hz, low_hz", [(1e7, 1e8), (1e8, 1e7)])
def test_peak_frequency_of_each_range(tmp_path, high_hz, low_hz):
    _write_psrr(tmp_path, "high", _peaked(high_hz))
    _write_psrr(tmp_path, "low", _peaked(low_hz, peak_db=-31.0))
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code == 0, errors
    assert list(figures) == FIGURES
    assert figures["supply_gain_high_peak_mhz"] == pytest.approx(high_hz / 1e6, rel=1e-5)
    assert figures["supply_gain_low_peak_mhz"] == pytest.approx(low_hz / 1e6, rel=1e-5)
    assert figures["supply_gain_max_db"] == pytest.approx(-28.0, abs=1e-4)


@pytest.mark.parametrize("cg, cs", [(0.984, 0.938), (0.938, 0.984)])
def test_fractions_at_the_peak_in_both_orders(tmp_path, cg, cs):
    # The fractions halve each decade from 1 MHz, so the 10 MHz peak reads half the 1 MHz values
    slope = (FREQUENCY / 1e6) ** np.log10(0.5)
    _write_psrr(tmp_path, "high", _peaked(10e6), cg=cg * slope, cs=cs * slope)
    _write_psrr(tmp_path, "low", _peaked(100e6), cg=0.5, cs=21 / 22)
    figures = measure_psrr(tmp_path)
    assert figures["ripple_cg_peak"] == pytest.approx(cg / 2, rel=1e-6)
    assert figures["ripple_cs_peak"] == pytest.approx(cs / 2, rel=1e-6)
    assert figures["ripple_mismatch_peak_pct"] == pytest.approx(100 * (cs / cg - 1), rel=1e-6)
    assert figures["rout1_r1_peak"] == pytest.approx((cg / 2) / (1 - cg / 2), rel=1e-6)
    assert figures["rout2_r2_peak"] == pytest.approx((cs / 2) / (1 - cs / 2), rel=1e-6)
    assert figures["rout1_r1_1mhz"] == pytest.approx(cg / (1 - cg), rel=1e-6)
    assert figures["rout1_r1_low_peak"] == pytest.approx(1.0, rel=1e-9)
    assert figures["rout2_r2_low_peak"] == pytest.approx(21.0, rel=1e-9)


def test_cg_fraction_above_1_leaves_out_rout1(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40), cg=1.03, cs=0.9)
    _write_psrr(tmp_path, "low", _flat(-40), cg=0.5, cs=0.9)
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code == 0, errors
    assert "rout1_r1_1mhz" not in figures and "rout1_r1_peak" not in figures
    assert figures["rout1_r1_low_1mhz"] == pytest.approx(1.0, rel=1e-9)
    assert "rout1_r1_1mhz is left out: the cg_out ripple fraction is 1.0300" in errors


def test_rout_of_a_quiet_node_fails():
    with pytest.raises(MeasureError, match="cg_out carries no ripple"):
        output_resistance_ratio(0.0, "cg_out")


@pytest.mark.parametrize("high_db, low_db", [(-26.0, -31.0), (-31.0, -26.0)])
def test_bias_line_ripple_takes_worse_range(tmp_path, high_db, low_db):
    _write_psrr(tmp_path, "high", _flat(-40), ics=10 ** (high_db / 20), vcas=10 ** ((high_db - 9) / 20))
    _write_psrr(tmp_path, "low", _flat(-40), ics=10 ** (low_db / 20), vcas=10 ** ((low_db - 9) / 20))
    figures = measure_psrr(tmp_path)
    assert figures["ics_ripple_max_db"] == pytest.approx(-26.0, abs=1e-9)
    assert figures["ics_ripple_high_max_db"] == pytest.approx(high_db, abs=1e-9)
    assert figures["ics_ripple_low_max_db"] == pytest.approx(low_db, abs=1e-9)
    assert figures["vcas_cs_ripple_max_db"] == pytest.approx(-35.0, abs=1e-9)
    assert figures["vcas_cs_ripple_low_max_db"] == pytest.approx(low_db - 9, abs=1e-9)


@pytest.mark.parametrize("values, peak_hz", [([1.0, 5.0, 2.0, 7.0, 3.0, 9.0], 3.0),
                                             ([9.0, 3.0, 7.0, 2.0, 5.0, 1.0], 2.0)])
def test_band_peak_gives_value_and_index_within_band(values, peak_hz):
    frequency = np.array([0.5, 1.0, 2.0, 3.0, 4.0, 5.0])
    value, index = band_peak(frequency, np.array(values), 1.0, 4.0)
    assert value == 7.0
    assert frequency[index] == peak_hz
