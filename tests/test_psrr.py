"""Supply gain"""

import numpy as np
import pytest

from measure.benches import measure_psrr
from measure.errors import MeasureError
from measure.psrr import mismatch_pct, output_resistance_ratio, ripple_fraction, supply_gain_db
from records import drop_vector, run_measure, write_wrdata

FREQUENCY = np.logspace(5, 10, 51)

# A rail voltage of neither unit size nor zero phase, so a missed division shows
VDD = 0.5 * np.exp(0.3j)

FIGURES = ["supply_gain_max_db", "supply_gain_high_max_db", "supply_gain_low_max_db",
           "ripple_cg_high_db", "ripple_cs_high_db", "ripple_x_high_db",
           "ripple_cg_low_db", "ripple_cs_low_db", "ripple_x_low_db",
           "ripple_cg_1mhz", "ripple_cs_1mhz", "ripple_mismatch_pct", "rout2_r2_1mhz",
           "ripple_cg_low_1mhz", "ripple_cs_low_1mhz", "ripple_mismatch_low_pct", "rout2_r2_low_1mhz",
           "gate2_ripple_max_db"]


def _write_psrr(folder, name, differential, cg=0.1, cs=0.2, x=0.05, gate=1e-3):
    ones = np.ones(FREQUENCY.size)
    vectors = {"vdd": VDD * ones, "vop": VDD * (0.3 + differential / 2),
               "von": VDD * (0.3 - differential / 2), "vcg": VDD * cg * ones,
               "vcs": VDD * cs * ones, "vx": VDD * x * ones, "vg2": VDD * gate * ones}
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
    for name in ("high", "low"):
        vectors = {vector: np.full(3, 0.1 + 0j) for vector in ("vdd", "vop", "von", "vcg", "vcs", "vx", "vg2")}
        vectors["von"] = np.full(3, 0.05 + 0j)
        write_wrdata(tmp_path / f"psrr_{name}.txt", "frequency", np.array([10e6, 100e6, 1e9]), vectors)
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


def test_missing_gate_vector_fails(tmp_path):
    _write_psrr(tmp_path, "high", _flat(-40))
    _write_psrr(tmp_path, "low", _flat(-40))
    drop_vector(tmp_path / "psrr_low.txt", "vg2")
    code, figures, errors = run_measure("psrr", tmp_path)
    assert code != 0 and not figures
    assert "psrr_low.txt: vector 'vg2' is missing" in errors
