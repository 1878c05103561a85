"""Rollett stability of the mixed-mode two-port"""

import numpy as np
import pytest
import skrf

from measure.benches import measure_stability
from measure.errors import MeasureError
from measure.stability import mixed_mode_two_port, rollett
from records import STABILITY_FREQUENCY, run_measure, run_ngspice, write_wrdata


def three_port(s_ss, s_sd, s_ds, s_dd):
    """Single-ended S-matrices (rfin, outp, outn) of a given mixed-mode two-port, common mode matched."""
    count = np.broadcast(s_ss, s_sd, s_ds, s_dd).shape or (1,)
    matrix = np.zeros(count + (3, 3), dtype=complex)
    root = np.sqrt(2)
    matrix[..., 0, 0] = s_ss
    matrix[..., 1, 0], matrix[..., 2, 0] = s_ds / root, -s_ds / root
    matrix[..., 0, 1], matrix[..., 0, 2] = s_sd / root, -s_sd / root
    matrix[..., 1, 1] = matrix[..., 2, 2] = s_dd / 2
    matrix[..., 1, 2] = matrix[..., 2, 1] = -s_dd / 2
    return matrix


def _write_stability(path, matrix, frequency=STABILITY_FREQUENCY):
    vectors = {f"s{row + 1}{column + 1}": matrix[:, row, column] for row in range(3) for column in range(3)}
    return write_wrdata(path, "frequency", frequency, vectors)


def _matched(product, frequency=STABILITY_FREQUENCY):
    # With S11 = S22 = 0, K = (1 + p^2) / (2 p) and |delta| = p for p = |S12 S21|
    product = np.broadcast_to(product, frequency.shape)
    return three_port(0, np.sqrt(product), np.sqrt(product), 0)


def test_hand_three_port_gives_k_of_11_5():
    # Series 100 ohm from port 1 to port 2, 50 ohm shunt on port 3, 10 mS from v1 into port 3
    matrix = np.array([[[0.5, 0.5, 0], [0.5, 0.5, 0], [0.375, 0.125, 0]]], dtype=complex)
    two_port = mixed_mode_two_port([1e9], matrix)
    np.testing.assert_allclose(abs(two_port[0]), [[0.5, 0.5 / np.sqrt(2)], [0.125 / np.sqrt(2), 0.1875]],
                               atol=1e-12)
    k, delta = rollett(two_port)
    assert k[0] == pytest.approx(11.5, abs=1e-9)
    assert delta[0] == pytest.approx(1 / 16, abs=1e-12)


def test_pairing_follows_outp_and_outn():
    # Send all transmission into outp alone, so the differential port sees 1/sqrt(2) of it
    matrix = np.zeros((1, 3, 3), dtype=complex)
    matrix[0, 1, 0] = 0.8
    matrix[0, 0, 1] = 0.1
    two_port = mixed_mode_two_port([1e9], matrix)
    assert abs(two_port[0, 1, 0]) == pytest.approx(0.8 / np.sqrt(2), abs=1e-12)
    assert abs(two_port[0, 0, 1]) == pytest.approx(0.1 / np.sqrt(2), abs=1e-12)
    assert abs(two_port[0, 0, 0]) == pytest.approx(0.0, abs=1e-12)


def test_mixed_mode_round_trip_of_hand_two_port():
    two_port = mixed_mode_two_port([1e9], three_port(0.2 + 0.1j, 0.05j, -3.0 + 1j, -0.3))
    np.testing.assert_allclose(two_port[0], [[0.2 + 0.1j, 0.05j], [-3.0 + 1j, -0.3]], atol=1e-12)


def test_rollett_agrees_with_scikit_rf():
    generator = np.random.default_rng(4)
    matrices = 0.6 * (generator.normal(size=(20, 2, 2)) + 1j * generator.normal(size=(20, 2, 2)))
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.linspace(1e9, 2e9, 20), unit="hz"), s=matrices)
    k, _ = rollett(matrices)
    np.testing.assert_allclose(k, network.stability, rtol=1e-9)


@pytest.mark.parametrize("product, k", [(0.5, 1.25), (0.25, 2.125), (2.0, 1.25)])
def test_k_of_matched_two_port(product, k):
    value, delta = rollett(mixed_mode_two_port([1e9], _matched(product, np.array([1e9]))))
    assert value[0] == pytest.approx(k, abs=1e-9)
    assert delta[0] == pytest.approx(product, abs=1e-9)


def test_unilateral_two_port_fails():
    with pytest.raises(MeasureError, match="Rollett K is undefined"):
        rollett(np.array([[[0.1, 0.0], [2.0, 0.1]]]))


@pytest.mark.parametrize("worst_index", [0, -1])
def test_k_min_at_either_band_edge(tmp_path, worst_index):
    frequency = np.concatenate([[0.5e6], STABILITY_FREQUENCY, [12e9]])
    product = np.full(frequency.size, 0.25)
    product[[0, -1]] = 0.9
    product[1:-1][worst_index] = 0.5
    for name in ("high", "low"):
        _write_stability(tmp_path / f"stability_{name}.txt", _matched(product, frequency), frequency)
    figures = measure_stability(tmp_path)
    assert figures["k_min"] == pytest.approx(1.25, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("high, low", [(0.5, 0.25), (0.25, 0.5)])
def test_k_min_takes_worse_range(tmp_path, high, low):
    _write_stability(tmp_path / "stability_high.txt", _matched(high))
    _write_stability(tmp_path / "stability_low.txt", _matched(low))
    code, figures, errors = run_measure("stability", tmp_path)
    assert code == 0, errors
    assert list(figures) == ["k_min", "delta_max", "k_min_high", "k_min_low"]
    assert figures["k_min"] == pytest.approx(1.25, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.5, abs=1e-5)
    assert figures["k_min_high"] == pytest.approx((1 + high**2) / (2 * high), abs=1e-5)
    assert figures["k_min_low"] == pytest.approx((1 + low**2) / (2 * low), abs=1e-5)


def test_sweep_short_of_10_ghz_fails(tmp_path):
    frequency = np.logspace(6, 9.9, 30)
    for name in ("high", "low"):
        _write_stability(tmp_path / f"stability_{name}.txt", _matched(0.5, frequency), frequency)
    with pytest.raises(MeasureError, match="does not cover"):
        measure_stability(tmp_path)


def test_stability_of_ngspice_three_port(tmp_path):
    print("running ngspice on stability_network.sp")
    run_ngspice("stability_network.sp", tmp_path)
    code, figures, errors = run_measure("stability", tmp_path)
    assert code == 0, errors
    assert figures["k_min"] == pytest.approx(11.5, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(1 / 16, abs=1e-5)
