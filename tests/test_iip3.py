"""Two-tone IIP3"""

import numpy as np
import pytest

from measure import iip3
from measure.errors import MeasureError
from measure.spectrum import tone_amplitudes, uniform_step
from records import (aggressor_pair, clock_ripple, cubic_iip3_dbm, run_measure, run_ngspice, tone_power_amplitude,
                     two_tone, write_tran)

# y = 4 x - 42.164 x^3 has a small-signal IIP3 of -5 dBm, and 2 x - 6.6667 x^3 one of 0 dBm
HIGH = (4.0, -42.164)
LOW = (2.0, -6.6667)

FIGURES = ["iip3_high_dbm", "iip3_low_dbm", "im3_slope_high", "im3_slope_low", "floor_0g95_dbv",
           "floor_1g10_dbv", "im3_margin_high_db", "im3_margin_low_db", "sideband_high_db", "sideband_low_db"]


def test_available_power_of_6_32_mv_emf_is_minus_40_dbm():
    assert iip3.available_power_dbm(6.3246e-3) == pytest.approx(-40.0, abs=1e-4)


def test_tone_amplitude_is_peak_volts():
    time = np.arange(4000) * 10e-12
    values = 0.3 * np.sin(2 * np.pi * 1e9 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 0.95e9 * time)
    np.testing.assert_allclose(tone_amplitudes(time, values, [1e9, 0.95e9, 1.1e9], 40e-9), [0.3, 0.1, 0],
                               atol=1e-12)


def test_cubic_iip3_matches_hand_value():
    amplitude = tone_power_amplitude(-40)
    result = iip3.two_tone(*two_tone(amplitude, *HIGH))
    assert result.pin_dbm == pytest.approx(-40.0, abs=1e-9)
    assert result.iip3_dbm == pytest.approx(cubic_iip3_dbm(amplitude, *HIGH), abs=0.01)
    assert result.iip3_dbm == pytest.approx(-5.0, abs=0.05)


def test_expansive_cubic_gives_same_iip3():
    amplitude = tone_power_amplitude(-40)
    result = iip3.two_tone(*two_tone(amplitude, HIGH[0], -HIGH[1]))
    assert result.iip3_dbm == pytest.approx(cubic_iip3_dbm(amplitude, HIGH[0], -HIGH[1]), abs=0.01)


def test_iip3_within_0_2_db_beside_100_mhz_comb():
    # Spurs at every 100 MHz harmonic, each 1.5 times the IM3 product, so the 1.10 GHz bin is useless
    amplitude = tone_power_amplitude(-40)
    im3 = 3 / 4 * abs(HIGH[1]) * amplitude**3
    phases = np.random.default_rng(8).uniform(0, 2 * np.pi, 30)

    def comb(time):
        return sum(1.5 * im3 * np.cos(2 * np.pi * 100e6 * harmonic * time + phases[harmonic - 1])
                   for harmonic in range(1, 31))

    time, vod, vemf = two_tone(amplitude, *HIGH, extra=comb)
    result = iip3.two_tone(time, vod, vemf)
    assert result.iip3_dbm == pytest.approx(cubic_iip3_dbm(amplitude, *HIGH), abs=0.2)

    # Show that the upper product would have read more than 1 dB wrong
    fundamental, upper = tone_amplitudes(time, vod, [1.05e9, 1.10e9], 40e-9)
    upper_iip3 = result.pin_dbm + 10 * np.log10(fundamental / upper)
    assert abs(upper_iip3 - cubic_iip3_dbm(amplitude, *HIGH)) > 1.0


def test_settling_before_window_is_ignored():
    # A strong 0.95 GHz burst in the first 60 ns would swamp IM3 if the window sat at the start
    amplitude = tone_power_amplitude(-40)
    time, vod, vemf = two_tone(amplitude, *HIGH,
                               extra=lambda t: np.where(t < 59e-9, 1e-2 * np.cos(2 * np.pi * 0.95e9 * t), 0))
    assert iip3.two_tone(time, vod, vemf).iip3_dbm == pytest.approx(cubic_iip3_dbm(amplitude, *HIGH), abs=0.01)


def test_im3_slope_of_cubic_is_3():
    upper = iip3.two_tone(*two_tone(tone_power_amplitude(-34), *HIGH))
    lower = iip3.two_tone(*two_tone(tone_power_amplitude(-40), *HIGH))
    assert iip3.im3_slope(upper, lower) == pytest.approx(3.0, abs=1e-6)
    assert iip3.im3_slope(lower, upper) == pytest.approx(3.0, abs=1e-6)


def test_equal_levels_fail_slope():
    level = iip3.two_tone(*two_tone(tone_power_amplitude(-40), *HIGH))
    with pytest.raises(MeasureError, match="slope is undefined"):
        iip3.im3_slope(level, level)


def test_non_uniform_step_fails():
    time, vod, vemf = two_tone(tone_power_amplitude(-40), *HIGH)
    time = time.copy()
    time[5000] += 3e-12
    with pytest.raises(MeasureError, match="not uniform"):
        iip3.two_tone(time, vod, vemf)


def test_window_not_whole_steps_fails():
    time, vod, vemf = two_tone(tone_power_amplitude(-40), *HIGH, step=7e-12)
    with pytest.raises(MeasureError, match="whole number"):
        iip3.two_tone(time, vod, vemf)


def test_record_shorter_than_window_fails():
    time, vod, vemf = two_tone(tone_power_amplitude(-40), *HIGH, stop=30e-9)
    with pytest.raises(MeasureError, match="shorter than"):
        iip3.two_tone(time, vod, vemf)


def test_tone_off_bin_fails():
    time = np.arange(10001) * 10e-12
    with pytest.raises(MeasureError, match="does not fall on an FFT bin"):
        tone_amplitudes(time, np.zeros(time.size), [1.01e9], 40e-9)


def test_missing_tones_fail():
    time, vod, vemf = two_tone(tone_power_amplitude(-40), *HIGH)
    with pytest.raises(MeasureError, match="missing"):
        iip3.two_tone(time, vod, 0 * vemf)
    with pytest.raises(MeasureError, match="numerical floor"):
        iip3.two_tone(time, 4 * vemf, vemf)
    with pytest.raises(MeasureError, match="exactly zero"):
        iip3.two_tone(time, 0 * vemf, vemf)


def test_step_tolerates_nine_digit_time():
    time = np.array([float(f"{value:.8e}") for value in np.arange(100001) * 10e-12])
    assert uniform_step(time) == pytest.approx(10e-12, rel=1e-9)


def _sideband_mixing(amplitude, a3, ratio):
    """Gain modulation whose 0.95 GHz sideband is ratio times the IM3 product at this amplitude."""
    return ratio * 3 / 4 * abs(a3) * amplitude**3 / (amplitude / np.pi)


def _write_level(folder, name, amplitude, coefficients, mixing):
    placed, delayed = aggressor_pair(amplitude, *coefficients, mixing)
    for suffix, (time, vod, vemf, vrail) in (("", placed), ("_delayed", delayed)):
        write_tran(folder / f"{name}{suffix}.txt", time, vod=vod, vemf=vemf, vrail=vrail)


def _write_iip3(folder, high=HIGH, low=LOW, levels=(-34, -40), floor=(1e-6, 10e-6), sideband=2.0):
    # Every record carries an aggressor sideband of sideband times IM3 at the lower level
    for name, coefficients in (("high", high), ("low", low)):
        mixing = _sideband_mixing(tone_power_amplitude(min(levels)), coefficients[1], sideband)
        for index, level in enumerate(levels, start=1):
            _write_level(folder, f"iip3_{name}_{index}", tone_power_amplitude(level), coefficients, mixing)
    time = np.arange(10001) * 10e-12
    vod = floor[0] * np.sin(2 * np.pi * 0.95e9 * time) + floor[1] * np.cos(2 * np.pi * 1.10e9 * time)
    write_tran(folder / "iip3_off.txt", time, vod=vod, vemf=0 * time, vrail=1.8 + 0 * time)


def test_iip3_figures_of_known_cubics(tmp_path):
    _write_iip3(tmp_path)
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code == 0, errors
    assert list(figures) == FIGURES
    amplitude = tone_power_amplitude(-40)
    assert figures["iip3_high_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, *HIGH), abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, *LOW), abs=0.01)
    assert figures["im3_slope_high"] == pytest.approx(3.0, abs=1e-3)
    assert figures["im3_slope_low"] == pytest.approx(3.0, abs=1e-3)
    assert figures["floor_0g95_dbv"] == pytest.approx(-120.0, abs=1e-3)
    assert figures["floor_1g10_dbv"] == pytest.approx(-100.0, abs=1e-3)
    im3_dbv = 20 * np.log10(3 / 4 * abs(HIGH[1]) * amplitude**3)
    assert figures["im3_margin_high_db"] == pytest.approx(im3_dbv + 120.0, abs=1e-3)
    assert figures["sideband_high_db"] == pytest.approx(20 * np.log10(2.0), abs=0.01)


def test_delayed_record_removes_known_sideband():
    # A sideband twice the IM3 product moves a single record's IIP3 by more than 1 dB
    amplitude = tone_power_amplitude(-40)
    placed, delayed = aggressor_pair(amplitude, *HIGH, _sideband_mixing(amplitude, HIGH[1], 2.0))
    expected = cubic_iip3_dbm(amplitude, *HIGH)
    combined = iip3.two_tone(*placed[:3], delayed[1])
    assert combined.iip3_dbm == pytest.approx(expected, abs=0.2)
    assert combined.sideband_dbv == pytest.approx(20 * np.log10(2 * 3 / 4 * abs(HIGH[1]) * amplitude**3), abs=0.01)
    for record in (placed, delayed):
        assert abs(iip3.two_tone(*record[:3]).iip3_dbm - expected) > 1.0


def test_sideband_would_bend_the_slope():
    # Without the delayed record the same levels give a slope far from 3
    amplitude = tone_power_amplitude(-40)
    mixing = _sideband_mixing(amplitude, HIGH[1], 2.0)
    upper = iip3.two_tone(*aggressor_pair(2 * amplitude, *HIGH, mixing)[0][:3])
    lower = iip3.two_tone(*aggressor_pair(amplitude, *HIGH, mixing)[0][:3])
    assert abs(iip3.im3_slope(upper, lower) - 3) > 0.3


def test_slope_of_2_fails(tmp_path):
    # A 0.95 GHz product that grows with the square of the tones is not third order
    _write_iip3(tmp_path)
    for index, level in enumerate((-34, -40), start=1):
        amplitude = tone_power_amplitude(level)
        time, vod, vemf = two_tone(amplitude, 4.0, 0.0,
                                   extra=lambda t, a=amplitude: 50 * a**2 * np.cos(2 * np.pi * 0.95e9 * t))
        for suffix, delay in (("", 1e-9), ("_delayed", 6e-9)):
            write_tran(tmp_path / f"iip3_low_{index}{suffix}.txt", time, vod=vod, vemf=vemf,
                       vrail=1.8 + 0.01 * clock_ripple(time, delay))
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "low range: IM3 slope is 2.00 dB/dB, outside 3 +/- 0.5" in errors


def test_slope_of_2_fails_in_extrapolation():
    levels = [iip3.TwoTone(pin, 0.0, 2 * pin, 0.0) for pin in (-34.0, -40.0)]
    assert iip3.im3_slope(*levels) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(MeasureError, match="outside 3"):
        iip3.extrapolate(*levels)


@pytest.mark.parametrize("slope", [2.45, 3.55])
def test_slope_just_outside_fails(slope):
    levels = [iip3.TwoTone(pin, 0.0, slope * pin, 0.0) for pin in (-34.0, -40.0)]
    with pytest.raises(MeasureError, match="IIP3 is not extrapolated"):
        iip3.extrapolate(*levels)


def test_slope_is_fitted_over_every_level():
    levels = [iip3.TwoTone(pin, 0.0, 3 * pin + offset, 0.0) for pin, offset in ((-28.0, 0.1), (-34.0, -0.2), (-40.0, 0.1))]
    assert iip3.im3_slope(*levels) == pytest.approx(3.0, abs=1e-9)


def test_iip3_is_taken_from_lower_level(tmp_path):
    # Strong compression makes the two levels disagree, so the figure shows which one was used
    _write_iip3(tmp_path, high=(4.0, -400.0), low=(4.0, -400.0))
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code == 0, errors
    lower = cubic_iip3_dbm(tone_power_amplitude(-40), 4.0, -400.0)
    upper = cubic_iip3_dbm(tone_power_amplitude(-34), 4.0, -400.0)
    assert abs(upper - lower) > 0.1
    assert figures["iip3_high_dbm"] == pytest.approx(lower, abs=0.01)


@pytest.mark.parametrize("high, low", [(HIGH, LOW), (LOW, HIGH)])
def test_iip3_figures_stay_with_their_range(tmp_path, high, low):
    _write_iip3(tmp_path, high=high, low=low)
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code == 0, errors
    amplitude = tone_power_amplitude(-40)
    assert figures["iip3_high_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, *high), abs=0.01)
    assert figures["iip3_low_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, *low), abs=0.01)


def test_swapped_levels_fail(tmp_path):
    _write_iip3(tmp_path, levels=(-40, -34))
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "must hold the higher tone level" in errors


def test_missing_delayed_record_fails(tmp_path):
    _write_iip3(tmp_path)
    (tmp_path / "iip3_high_2_delayed.txt").unlink()
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "iip3_high_2_delayed.txt: file not found" in errors


def test_delayed_record_with_clock_in_place_fails(tmp_path):
    _write_iip3(tmp_path)
    (tmp_path / "iip3_low_1_delayed.txt").write_text((tmp_path / "iip3_low_1.txt").read_text())
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "iip3_low_1_delayed.txt: the delayed record's 100 MHz rail ripple is 1.000" in errors
    assert "not half a period later" in errors


def test_records_of_different_levels_fail(tmp_path):
    _write_iip3(tmp_path)
    (tmp_path / "iip3_high_1_delayed.txt").write_text((tmp_path / "iip3_high_2_delayed.txt").read_text())
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "iip3_high_1_delayed.txt: the placed and delayed records hold different source tones" in errors


def test_delayed_record_on_other_time_points_fails(tmp_path):
    _write_iip3(tmp_path)
    placed, delayed = aggressor_pair(tone_power_amplitude(-34), *HIGH, 1e-3, step=5e-12)
    time, vod, vemf, vrail = delayed
    write_tran(tmp_path / "iip3_high_1_delayed.txt", time, vod=vod, vemf=vemf, vrail=vrail)
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code != 0 and not figures
    assert "iip3_high_1.txt and iip3_high_1_delayed.txt are not on the same time points" in errors


def test_rail_without_clock_ripple_fails():
    time = np.arange(6001) * 10e-12
    with pytest.raises(MeasureError, match="no 100 MHz ripple"):
        iip3.check_half_period(time, np.full(time.size, 1.8), np.full(time.size, 1.8))


def test_iip3_of_ngspice_cubic_deck(tmp_path):
    print("running ngspice on iip3_cubic.sp")
    run_ngspice("iip3_cubic.sp", tmp_path)
    code, figures, errors = run_measure("iip3", tmp_path)
    assert code == 0, errors

    # Allow 0.05 dB for linearize, which interpolates between the solver's own time points
    amplitude = 6.3246e-3
    assert figures["iip3_high_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, 4, -42.164), abs=0.05)
    assert figures["iip3_low_dbm"] == pytest.approx(cubic_iip3_dbm(amplitude, 2, -6.6667), abs=0.05)
    assert figures["im3_slope_high"] == pytest.approx(3.0, abs=0.01)
    assert figures["sideband_high_db"] == pytest.approx(20 * np.log10(2.0), abs=0.2)
    assert figures["floor_0g95_dbv"] == pytest.approx(-120.0, abs=0.01)
    assert figures["floor_1g10_dbv"] == pytest.approx(-100.0, abs=0.01)


def test_emf_amplitude_inverts_available_power():
    assert iip3.emf_amplitude(-30) == pytest.approx(np.sqrt(8 * 50 * 1e-6), rel=1e-12)
    for dbm in (-80.0, -30.0, 0.0):
        assert iip3.available_power_dbm(iip3.emf_amplitude(dbm)) == pytest.approx(dbm, abs=1e-9)
