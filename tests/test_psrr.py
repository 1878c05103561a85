"""Supply gain"""

import numpy as np
import pytest

from measure.benches import measure_psrr
from measure.errors import MeasureError
from measure.psrr import supply_gain_db
from records import run_measure, write_wrdata

FREQUENCY = np.logspace(5, 10, 51)

# A rail voltage of neither unit size nor zero phase, so a missed division shows
VDD = 0.5 * np.exp(0.3j)


def _write_psrr(folder, name, differential, cg=0.1, cs=0.2, x=0.05):
    vectors = {"vdd": VDD * np.ones(FREQUENCY.size), "vop": VDD * (0.3 + differential / 2),
               "von": VDD * (0.3 - differential / 2), "vcg": VDD * cg * np.ones(FREQUENCY.size),
               "vcs": VDD * cs * np.ones(FREQUENCY.size), "vx": VDD * x * np.ones(FREQUENCY.size)}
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
    assert list(figures) == ["supply_gain_max_db", "supply_gain_high_max_db", "supply_gain_low_max_db",
                             "ripple_cg_high_db", "ripple_cs_high_db", "ripple_x_high_db",
                             "ripple_cg_low_db", "ripple_cs_low_db", "ripple_x_low_db"]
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
        vectors = {vector: np.full(3, 0.1 + 0j) for vector in ("vdd", "vop", "von", "vcg", "vcs", "vx")}
        vectors["von"] = np.full(3, 0.05 + 0j)
        write_wrdata(tmp_path / f"psrr_{name}.txt", "frequency", np.array([10e6, 100e6, 1e9]), vectors)
    with pytest.raises(MeasureError, match="does not cover"):
        measure_psrr(tmp_path)
