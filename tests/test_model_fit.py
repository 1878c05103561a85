"""Model parameter fits"""

import numpy as np
import pytest

from measure import fit
from measure.errors import MeasureError
from measure.model import fit_range, worst_gain_error
from records import edit_line, write_wrdata

FREQUENCY = np.linspace(10e6, 3e9, 300)
SUPPLY_FREQUENCY = np.logspace(6, np.log10(3e9), 140)
TIME = np.arange(12001) * 5e-12
LOAD_FARADS = 0.5e-12

HIGH = {
    "c_couple": 15e-12, "g_in": 19e-3, "c_in": 0.8e-12,
    "gain": 11.0, "f_highpass_1": 9e6, "f_highpass_2": 190e6, "f_pole_1": 3.2e9, "f_pole_2": 6.7e9,
    "r_out": 43.0, "v_limit": 0.094, "v_common": 0.39, "i_supply": 15.4e-3,
    "supply": 0.004 * (1 + np.arange(16) / 4),
}
LOW = {
    "c_couple": 12e-12, "g_in": 21e-3, "c_in": 0.6e-12,
    "gain": 5.8, "f_highpass_1": 5e6, "f_highpass_2": 120e6, "f_pole_1": 5e9, "f_pole_2": 9e9,
    "r_out": 40.0, "v_limit": 0.145, "v_common": 0.40, "i_supply": 15.5e-3,
    "supply": 0.002 * (1 + np.arange(16) / 8),
}


def _write_range(folder, name, known, level_dbm):
    """Write the block records that the transistors would give for these parameters."""
    s = 2j * np.pi * FREQUENCY
    admittance = fit.input_admittance(FREQUENCY, known["c_couple"], known["g_in"], known["c_in"])
    vin = fit.source_transfer(FREQUENCY, admittance)
    load = s * LOAD_FARADS
    gain = fit.gain_response(FREQUENCY, known["gain"], known["f_highpass_1"], known["f_highpass_2"],
                             known["f_pole_1"], known["f_pole_2"])
    vod = vin * gain / (1 + known["r_out"] * load)
    write_wrdata(folder / f"blocks_ac_{name}.txt", "frequency", FREQUENCY,
                 {"vin": vin, "vop": vod / 2, "von": -vod / 2, "iin": admittance * vin})
    write_wrdata(folder / f"blocks_load_{name}.txt", "frequency", FREQUENCY,
                 {"vload": np.ones(FREQUENCY.size, complex), "iload": load})
    injected = 1 / (1 / known["r_out"] + load)
    quiet = 1e-6 * injected
    write_wrdata(folder / f"blocks_outp_{name}.txt", "frequency", FREQUENCY, {"vop": injected, "von": quiet})
    write_wrdata(folder / f"blocks_outn_{name}.txt", "frequency", FREQUENCY, {"vop": quiet, "von": injected})

    # Supply records, through the same load
    supply_s = 2j * np.pi * SUPPLY_FREQUENCY
    vdd = 0.9 * np.exp(0.2j) * np.ones(SUPPLY_FREQUENCY.size)
    supply_vod = vdd * fit.supply_response(SUPPLY_FREQUENCY, known["supply"]) / (
        1 + known["r_out"] * supply_s * LOAD_FARADS)
    write_wrdata(folder / f"blocks_supply_{name}.txt", "frequency", SUPPLY_FREQUENCY,
                 {"vdd": vdd, "vop": supply_vod / 2, "von": -supply_vod / 2})

    # Two tones through the limiter, the rail ripple in antiphase in the delayed record
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    vemf = amplitude * (np.sin(2 * np.pi * 1e9 * TIME) + np.sin(2 * np.pi * 1.05e9 * TIME))
    transfer = abs(fit.source_transfer(1e9, fit.input_admittance(1e9, known["c_couple"], known["g_in"],
                                                                 known["c_in"])))
    tones = known["gain"] * known["v_limit"] * np.tanh(transfer * vemf / known["v_limit"])
    ripple = 0.01 * np.sin(2 * np.pi * 100e6 * TIME)
    write_wrdata(folder / f"blocks_tones_{name}.txt", "time", TIME,
                 {"vod": tones, "vemf": vemf, "vrail": 1.8 + ripple})
    write_wrdata(folder / f"blocks_tones_{name}_delayed.txt", "time", TIME,
                 {"vod": tones, "vemf": vemf, "vrail": 1.8 - ripple})
    return {f"blocks_{name}_vcm_v": known["v_common"], f"blocks_{name}_idd_a": known["i_supply"]}


def _check(params, name, known):
    for key in ("c_couple", "g_in", "c_in", "gain", "f_highpass_1", "f_highpass_2", "f_pole_1", "f_pole_2",
                "r_out", "v_limit", "v_common", "i_supply"):
        assert params[f"{key}_{name}"] == pytest.approx(known[key], rel=0.01), key
    residues = [params[f"supply_{name}_{index}"] for index in range(1, 17)]
    np.testing.assert_allclose(residues, known["supply"], rtol=0.01)


@pytest.mark.parametrize("high, low", [(HIGH, LOW), (LOW, HIGH)], ids=["high above", "low above"])
def test_fit_returns_known_parameters_of_each_range(tmp_path, high, low):
    printed = _write_range(tmp_path, "high", high, -30)
    printed.update(_write_range(tmp_path, "low", low, -26))
    for name, known in (("high", high), ("low", low)):
        params, circuit = fit_range(tmp_path, name, printed)
        _check(params, name, known)
        transfer = fit.source_transfer(1e9, fit.input_admittance(1e9, known["c_couple"], known["g_in"],
                                                                 known["c_in"]))
        assert circuit["gain_db"] == pytest.approx(20 * np.log10(abs(known["gain"] * transfer)), abs=1.0)


def test_gain_fit_recovers_separated_poles():
    known = {"gain": -7.5, "f_highpass_1": 2e6, "f_highpass_2": 60e6, "f_pole_1": 1.5e9, "f_pole_2": 8e9}
    fitted = fit.fit_gain(FREQUENCY, fit.gain_response(FREQUENCY, **known))
    for key, value in known.items():
        assert fitted[key] == pytest.approx(value, rel=0.01), key


@pytest.mark.parametrize("circuit, model, worst", [
    ({"high": 14.5, "low": 9.2}, {"high": 14.4, "low": 9.9}, 0.7),
    ({"high": 14.5, "low": 9.2}, {"high": 15.2, "low": 9.3}, 0.7),
])
def test_worst_gain_error_takes_either_range(circuit, model, worst):
    assert worst_gain_error(circuit, model) == pytest.approx(worst)


def test_v_limit_gives_the_limiter_its_iip3():
    # Far below compression each tone reaches 2 v_limit at rfin at IIP3, and 0 dBm is 0.632 V of EMF
    assert fit.v_limit(0.0, -60.0, 0.5) == pytest.approx(np.sqrt(0.4) * 0.5 / 2, rel=1e-3)


def test_v_limit_refuses_im3_above_the_tones():
    with pytest.raises(MeasureError, match="cannot be set"):
        fit.v_limit(-40.0, -30.0, 0.5)


def test_missing_record_fails(tmp_path):
    printed = _write_range(tmp_path, "high", HIGH, -30)
    (tmp_path / "blocks_supply_high.txt").unlink()
    with pytest.raises(MeasureError, match="blocks_supply_high.txt"):
        fit_range(tmp_path, "high", printed)


def test_garbled_record_fails(tmp_path):
    printed = _write_range(tmp_path, "high", HIGH, -30)
    edit_line(tmp_path / "blocks_ac_high.txt", 40, " 1.0e8 0.5 zero 1 2 3 4 5 6")
    with pytest.raises(MeasureError, match="blocks_ac_high.txt"):
        fit_range(tmp_path, "high", printed)


def test_response_that_is_not_finite_fails():
    response = fit.gain_response(FREQUENCY, 10, 10e6, 100e6, 2e9, 6e9)
    response[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.fit_gain(FREQUENCY, response)


def test_gain_that_the_model_cannot_hold_fails():
    # A notch at 1 GHz is outside what two poles and two corners can follow
    response = fit.gain_response(FREQUENCY, 10, 10e6, 100e6, 2e9, 6e9) * (1 - 0.9 / (1 + ((FREQUENCY - 1e9) / 30e6) ** 2))
    with pytest.raises(MeasureError, match="gain fit misses"):
        fit.fit_gain(FREQUENCY, response)
