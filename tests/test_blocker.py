"""Blocker desensitization and hole levels"""

import numpy as np
import pytest

from measure import blocker, iip3
from measure.errors import MeasureError
from records import edit_line, write_tran

# The cubic y = 5 x - 166.67 x^3 is the tanh limiter of 0.1 V limit, scaled by 5
A1 = 5.0
A3 = -5.0 / (3 * 0.1**2)
STEP = 50e-12
STOP = 1.1e-6
WEAK = iip3.emf_amplitude(blocker.WEAK_DBM)


def emf(time, blocker_amplitude, weak_amplitude):
    return sum(amplitude * np.sin(2 * np.pi * frequency * time) for amplitude, frequency in
               zip([blocker_amplitude] * 2 + [weak_amplitude] * 2, blocker.TONES_HZ))


def comb_of(time):
    """Every 100 MHz harmonic up to 1.2 GHz, so 0.90, 1.00 and 1.10 GHz each carry one."""
    return sum(np.cos(2 * np.pi * 100e6 * harmonic * time + harmonic) / harmonic for harmonic in range(1, 13))


def write_record(folder, name, blocker_amplitude, weak_amplitude, comb=1e-4):
    time = np.arange(int(round(STOP / STEP)) + 1) * STEP
    vemf = emf(time, blocker_amplitude, weak_amplitude)
    vod = A1 * vemf + A3 * vemf**3 + comb * comb_of(time)
    return write_tran(folder / f"{name}.txt", time, vod=vod, vemf=vemf)


def write_set(folder, level=-30, both_weak=WEAK):
    write_record(folder, "blocker_floor", 0, 0)
    write_record(folder, "blocker_weak", 0, WEAK)
    write_record(folder, f"blocker_blockers_{level}", iip3.emf_amplitude(level), 0)
    write_record(folder, f"blocker_both_{level}", iip3.emf_amplitude(level), both_weak)


def test_emf_of_minus_80_dbm_is_63_uv():
    assert WEAK == pytest.approx(63.246e-6, rel=1e-4)


def test_cubic_desensitization_and_im3_match_hand_values(tmp_path):
    write_set(tmp_path, level=-30)
    amplitude = iip3.emf_amplitude(-30)
    result = blocker.measure_range(tmp_path, "blocker", levels=(-30,))
    row, = result["levels"]

    # The conjugate product 0.90 + 1.00 - 0.95 GHz adds in phase to the 0.95 GHz weak tone
    ratio = A3 / A1 * amplitude**2
    assert row["desense_0g95_db"] == pytest.approx(-20 * np.log10(1 + 4.5 * ratio), abs=1e-3)
    assert row["desense_1g10_db"] == pytest.approx(-20 * np.log10(1 + 3 * ratio), abs=1e-3)

    # The blockers' 2 x 1.00 - 0.90 GHz product, at the output and at the input
    im3 = 0.75 * abs(A3) * amplitude**3
    assert row["hole_1g10_dbv"] == pytest.approx(20 * np.log10(im3), abs=0.01)
    assert row["hole_1g10_dbm"] == pytest.approx(10 * np.log10((im3 / A1)**2 / (8 * 50) / 1e-3), abs=0.01)
    assert row["hole_0g95_dbv"] < -200
    assert row["blocker_dbm"] == pytest.approx(-30, abs=1e-6)
    assert result["weak_gain_1g10_db"] == pytest.approx(20 * np.log10(A1), abs=1e-4)


def test_comb_cancels_in_the_differences(tmp_path):
    write_set(tmp_path)
    quiet = tmp_path / "quiet"
    quiet.mkdir()
    for name, blocker_amplitude, weak_amplitude in (("blocker_floor", 0, 0), ("blocker_weak", 0, WEAK),
                                                    ("blocker_blockers_-30", iip3.emf_amplitude(-30), 0),
                                                    ("blocker_both_-30", iip3.emf_amplitude(-30), WEAK)):
        write_record(quiet, name, blocker_amplitude, weak_amplitude, comb=0)
    noisy, = blocker.measure_range(tmp_path, "blocker", (-30,))["levels"]
    clean, = blocker.measure_range(quiet, "blocker", (-30,))["levels"]
    for key in ("desense_0g95_db", "desense_1g10_db", "hole_1g10_dbv"):
        assert noisy[key] == pytest.approx(clean[key], abs=1e-6)
    comb = blocker.measure_range(tmp_path, "blocker", (-30,))["comb_1g10_dbv"]
    assert comb == pytest.approx(20 * np.log10(1e-4 / 11), abs=0.01)


def test_desensitization_sign_follows_the_order():
    assert blocker.desensitization_db([2.0], [1.0])[0] == pytest.approx(6.0206, abs=1e-4)
    assert blocker.desensitization_db([1.0], [2.0])[0] == pytest.approx(-6.0206, abs=1e-4)


def test_crossing_in_both_orders():
    levels = [-40, -30, -20, -10]
    values = [0.01, 0.1, 1.5, 8.0]
    assert blocker.crossing(levels, values, 1.0) == pytest.approx(-30 + 10 * 0.9 / 1.4, abs=1e-9)
    assert blocker.crossing(levels[::-1], values[::-1], 1.0) == pytest.approx(-30 + 10 * 0.9 / 1.4, abs=1e-9)


def test_crossing_outside_the_sweep_is_none():
    assert blocker.crossing([-40, -30], [0.01, 0.1], 1.0) is None
    assert blocker.crossing([-40, -30], [2.0, 3.0], 1.0) is None


def test_crossing_of_a_repeated_level_fails():
    with pytest.raises(MeasureError, match="same level twice"):
        blocker.crossing([-40, -40, -30], [0.1, 0.2, 2.0], 1.0)


def test_weak_gain_is_the_same_in_both_orders(tmp_path):
    write_set(tmp_path)
    floor = blocker.read_bins(tmp_path / "blocker_floor.txt")
    weak = blocker.read_bins(tmp_path / "blocker_weak.txt")
    np.testing.assert_allclose(blocker.weak_gain(floor, weak), blocker.weak_gain(weak, floor), rtol=1e-12)


def test_weak_gain_of_equal_records_fails(tmp_path):
    write_set(tmp_path)
    floor = blocker.read_bins(tmp_path / "blocker_floor.txt")
    with pytest.raises(MeasureError, match="same weak tones"):
        blocker.weak_gain(floor, floor)


def test_record_without_its_weak_tones_fails(tmp_path):
    write_set(tmp_path, both_weak=0)
    with pytest.raises(MeasureError, match="not the .* V that was set"):
        blocker.measure_range(tmp_path, "blocker", (-30,))


def test_garbled_record_fails(tmp_path):
    write_set(tmp_path)
    edit_line(tmp_path / "blocker_both_-30.txt", 500, " 2.5e-08 0.1 garbled")
    with pytest.raises(MeasureError, match="line 500"):
        blocker.measure_range(tmp_path, "blocker", (-30,))


def test_short_record_fails(tmp_path):
    time = np.arange(1000) * STEP
    write_tran(tmp_path / "short.txt", time, vod=np.sin(time), vemf=np.sin(time))
    with pytest.raises(MeasureError, match="shorter than"):
        blocker.read_bins(tmp_path / "short.txt")


def test_missing_record_fails(tmp_path):
    write_set(tmp_path)
    (tmp_path / "blocker_blockers_-30.txt").unlink()
    with pytest.raises(MeasureError, match="not found"):
        blocker.measure_range(tmp_path, "blocker", (-30,))
