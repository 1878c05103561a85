"""Noise figure"""

import numpy as np
import pytest

from measure.benches import measure_noise
from measure.errors import MeasureError
from measure.noise import noise_figure_db
from records import AC_FREQUENCY, run_measure, run_ngspice, write_wrdata

SOURCE_DENSITY = np.sqrt(4 * 1.380649e-23 * 290 * 50)


def _density(noise_factor):
    return SOURCE_DENSITY * np.sqrt(noise_factor)


def test_noiseless_amplifier_has_0_db():
    assert noise_figure_db(SOURCE_DENSITY) == pytest.approx(0.0, abs=1e-9)


def test_noise_factor_of_2_is_3_01_db():
    # A 50 ohm shunt at 290 K doubles the input-referred noise power, so density rises by sqrt(2)
    assert noise_figure_db(_density(2.0)) == pytest.approx(3.0103, abs=1e-4)


def test_source_noise_density_is_0_895_nv():
    assert SOURCE_DENSITY == pytest.approx(0.8948e-9, rel=1e-4)


def test_zero_noise_fails():
    with pytest.raises(MeasureError, match="zero or negative"):
        noise_figure_db(np.array([1e-9, 0.0]))


def _write_noise(folder, factor):
    return write_wrdata(folder / "noise.txt", "frequency", AC_FREQUENCY,
                        {"inoise_spectrum": _density(factor), "onoise_spectrum": 10 * _density(factor)})


def test_noise_figures_of_rising_noise(tmp_path):
    # F = 1 + f / 1 GHz gives 3.01 dB at 1 GHz and 5.44 dB at 2.4 GHz, the band maximum
    _write_noise(tmp_path, 1 + AC_FREQUENCY / 1e9)
    code, figures, errors = run_measure("noise", tmp_path)
    assert code == 0, errors
    assert list(figures) == ["nf_high_max_db", "nf_high_1ghz_db", "nf_high_2g4_db"]
    assert figures["nf_high_1ghz_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf_high_2g4_db"] == pytest.approx(10 * np.log10(3.4), abs=1e-4)
    assert figures["nf_high_max_db"] == pytest.approx(10 * np.log10(3.4), abs=1e-4)


@pytest.mark.parametrize("worst_hz", [0.4e9, 2.4e9])
def test_noise_maximum_at_either_band_edge(tmp_path, worst_hz):
    factor = np.full(AC_FREQUENCY.size, 2.0)
    factor[np.argmin(abs(AC_FREQUENCY - worst_hz))] = 3.0
    factor[np.argmin(abs(AC_FREQUENCY - 0.39e9))] = 10.0
    factor[np.argmin(abs(AC_FREQUENCY - 2.41e9))] = 10.0
    _write_noise(tmp_path, factor)
    assert measure_noise(tmp_path)["nf_high_max_db"] == pytest.approx(10 * np.log10(3.0), abs=1e-9)


def test_noise_of_ngspice_divider_is_3_01_db(tmp_path):
    print("running ngspice on noise_divider.sp")
    run_ngspice("noise_divider.sp", tmp_path)
    code, figures, errors = run_measure("noise", tmp_path)
    assert code == 0, errors
    for name in ("nf_high_max_db", "nf_high_1ghz_db", "nf_high_2g4_db"):
        assert figures[name] == pytest.approx(3.0103, abs=1e-3), name
