"""Gain compression and IIP3 sweep"""

import numpy as np
import pytest

from measure import linearity
from measure.errors import MeasureError
from records import aggressor_pair, edit_line, tone_power_amplitude, write_tran

# y = 4 x - 42.164 x^3 has an IIP3 of -5 dBm and a P1dB of -14.64 dBm
A1 = 4.0
A3 = -42.164
P1DB_DBM = 10 * np.log10(4 * (1 - 10 ** (-1 / 20)) / (3 * abs(A3) / A1) / (8 * 50) / 1e-3)
STEP = 10e-12
STOP = 100e-9
LEVELS = tuple(range(-40, -9, 2))


def comb(time):
    return 1e-3 * np.cos(2 * np.pi * 1e9 * time + 0.3)


def write_sweep(folder, levels=LEVELS):
    time = np.arange(int(round(STOP / STEP)) + 1) * STEP
    rail = 1.8 + 0.01 * np.sin(2 * np.pi * 100e6 * time)
    write_tran(folder / "linearity_floor.txt", time, vod=comb(time), vin=0 * time, vemf=0 * time, vrail=rail)
    for level in levels:
        amplitude = tone_power_amplitude(level)
        vemf = amplitude * np.cos(2 * np.pi * 1e9 * time)
        write_tran(folder / f"linearity_single_{level}.txt", time, vod=A1 * vemf + A3 * vemf**3 + comb(time),
                   vin=vemf / 2, vemf=vemf, vrail=rail)
        for suffix, (tone_time, vod, tone_emf, tone_rail) in zip(("", "_delayed"),
                                                                 aggressor_pair(amplitude, A1, A3, 1e-4, STEP, STOP)):
            write_tran(folder / f"linearity_tones_{level}{suffix}.txt", tone_time, vod=vod, vin=tone_emf / 2,
                       vemf=tone_emf, vrail=tone_rail)


def test_p1db_of_the_cubic_by_hand():
    assert P1DB_DBM == pytest.approx(-14.64, abs=0.01)


def test_sweep_matches_hand_values(tmp_path):
    write_sweep(tmp_path)
    result = linearity.measure_range(tmp_path, "linearity", LEVELS)
    assert result["gain_db"] == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert result["im3_slope"] == pytest.approx(3.0, abs=0.02)

    # Interpolate across 2 dB steps of a curved gain, which reads about 0.1 dB low
    assert result["p1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.15)
    assert len(result["levels"]) == len(LEVELS)


def test_comb_is_taken_out_of_the_gain(tmp_path):
    write_sweep(tmp_path, levels=(-40,))
    floor = linearity.read(tmp_path / "linearity_floor.txt")
    single = linearity.read(tmp_path / "linearity_single_-40.txt")
    pin, gain = linearity.single_tone(floor, single, tone_power_amplitude(-40))
    assert pin == pytest.approx(-40, abs=1e-6)
    assert abs(gain) == pytest.approx(A1 + 0.75 * A3 * tone_power_amplitude(-40)**2, rel=1e-6)


def test_compression_point_in_both_orders():
    pins = np.arange(-40, 1, 5.0)
    gains = 10 - 0.1 * (pins + 40)
    assert linearity.compression_point(pins, gains) == pytest.approx(-30.0, abs=1e-9)
    assert linearity.compression_point(pins[::-1], gains[::-1]) == pytest.approx(-30.0, abs=1e-9)


def test_compression_beyond_the_sweep_fails():
    with pytest.raises(MeasureError, match="beyond the sweep"):
        linearity.compression_point([-40, -30, -20], [10, 9.9, 9.8])


def test_repeated_level_fails():
    with pytest.raises(MeasureError, match="same input level twice"):
        linearity.compression_point([-40, -40, -20], [10, 9.9, 8])


def test_single_tone_without_its_tone_level_fails(tmp_path):
    write_sweep(tmp_path, levels=(-40,))
    floor = linearity.read(tmp_path / "linearity_floor.txt")
    single = linearity.read(tmp_path / "linearity_single_-40.txt")
    with pytest.raises(MeasureError, match="not the .* V that was set"):
        linearity.single_tone(floor, single, tone_power_amplitude(-30))


def test_garbled_record_fails(tmp_path):
    write_sweep(tmp_path, levels=(-40, -38))
    edit_line(tmp_path / "linearity_tones_-38_delayed.txt", 40, " 1e-10 nan 0 0 0")
    with pytest.raises(MeasureError, match="line 40"):
        linearity.measure_range(tmp_path, "linearity", (-40, -38))


def test_missing_record_fails(tmp_path):
    write_sweep(tmp_path, levels=(-40, -38))
    (tmp_path / "linearity_single_-38.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        linearity.measure_range(tmp_path, "linearity", (-40, -38))
