"""Blocker desensitization and hole levels"""

import numpy as np
import pytest

from measure import blocker, iip3
from measure.errors import MeasureError
from measure.ngspice import fill_template
from records import edit_line, write_tran

# The cubic y = 5 x - 166.67 x^3 is the tanh limiter of 0.1 V limit, scaled by 5
A1 = 5.0
A3 = -5.0 / (3 * 0.1**2)
STEP = 50e-12
STOP = 1.1e-6
WEAK = iip3.emf_amplitude(blocker.WEAK_DBM)


def emf(time, blocker_amplitude, weak_amplitude, phase=0.0):
    """The four tones, the first blocker started phase radians late."""
    phases = [phase, 0.0, 0.0, 0.0]
    return sum(amplitude * np.sin(2 * np.pi * frequency * time + start) for amplitude, frequency, start in
               zip([blocker_amplitude] * 2 + [weak_amplitude] * 2, blocker.TONES_HZ, phases))


def comb_of(time):
    """Every 100 MHz harmonic up to 1.2 GHz, so 0.90, 1.00 and 1.10 GHz each carry one."""
    return sum(np.cos(2 * np.pi * 100e6 * harmonic * time + harmonic) / harmonic for harmonic in range(1, 13))


def write_record(folder, name, blocker_amplitude, weak_amplitude, comb=1e-4, phase=0.0):
    time = np.arange(int(round(STOP / STEP)) + 1) * STEP
    vemf = emf(time, blocker_amplitude, weak_amplitude, phase)
    vod = A1 * vemf + A3 * vemf**3 + comb * comb_of(time)
    return write_tran(folder / f"{name}.txt", time, vod=vod, vemf=vemf)


def write_set(folder, level=-30, both_weak=WEAK, phase=0.0):
    write_record(folder, "blocker_floor", 0, 0)
    write_record(folder, "blocker_weak", 0, WEAK)
    write_record(folder, f"blocker_blockers_{level}", iip3.emf_amplitude(level), 0, phase=phase)
    write_record(folder, f"blocker_both_{level}", iip3.emf_amplitude(level), both_weak, phase=phase)


def test_emf_of_minus_80_dbm_is_63_uv():
    assert WEAK == pytest.approx(63.246e-6, rel=1e-4)


def test_cubic_desensitization_and_im3_match_hand_values(tmp_path):
    write_set(tmp_path, level=-30)
    amplitude = iip3.emf_amplitude(-30)
    result = blocker.measure_range(tmp_path, "blocker", levels=(-30,))
    row, = result["levels"]

    # Both blockers scale each weak tone's gain by 1 + 3 (a3/a1) A^2, and no other product lands on either
    ratio = A3 / A1 * amplitude**2
    assert row["desense_0g93_db"] == pytest.approx(-20 * np.log10(1 + 3 * ratio), abs=1e-3)
    assert row["desense_1g10_db"] == pytest.approx(-20 * np.log10(1 + 3 * ratio), abs=1e-3)
    assert row["desense_0g93_db"] > 0

    # The blockers' 2 x 1.00 - 0.90 GHz product, at the output and at the input
    im3 = 0.75 * abs(A3) * amplitude**3
    assert row["hole_1g10_dbv"] == pytest.approx(20 * np.log10(im3), abs=0.01)
    assert row["hole_1g10_dbm"] == pytest.approx(10 * np.log10((im3 / A1)**2 / (8 * 50) / 1e-3), abs=0.01)
    assert row["hole_0g93_dbv"] < -200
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
    for key in ("desense_0g93_db", "desense_1g10_db", "hole_1g10_dbv"):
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


@pytest.mark.parametrize("phase", [np.pi / 2, np.pi])
def test_loss_at_0g93_does_not_follow_the_blocker_phase(tmp_path, phase):
    write_set(tmp_path)
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_set(shifted, phase=phase)
    ratio = A3 / A1 * iip3.emf_amplitude(-30) ** 2
    aligned, = blocker.measure_range(tmp_path, "blocker", (-30,))["levels"]
    moved, = blocker.measure_range(shifted, "blocker", (-30,))["levels"]
    assert moved["desense_0g93_db"] == pytest.approx(aligned["desense_0g93_db"], abs=1e-4)
    assert moved["desense_0g93_db"] == pytest.approx(-20 * np.log10(1 + 3 * ratio), abs=1e-3)


def test_loss_at_the_midpoint_follows_the_blocker_phase(tmp_path, monkeypatch):
    # At 0.95 GHz the product 0.90 + 1.00 - 0.95 GHz adds 1.5 (a3/a1) A^2 in phase, or takes it away
    # when the first blocker starts half a cycle late, which is why the weak tone left the midpoint
    monkeypatch.setattr(blocker, "TONES_HZ", (0.90e9, 1.00e9, 0.95e9, 1.10e9))
    ratio = A3 / A1 * iip3.emf_amplitude(-30) ** 2
    for phase, expected in ((0.0, 1 + 4.5 * ratio), (np.pi, 1 + 1.5 * ratio)):
        folder = tmp_path / f"phase_{phase:.2f}"
        folder.mkdir()
        write_set(folder, phase=phase)
        row, = blocker.measure_range(folder, "blocker", (-30,))["levels"]
        assert row["desense_0g93_db"] == pytest.approx(-20 * np.log10(expected), abs=1e-3)


def _others(weak_2=1.10e9):
    return list(blocker.BLOCKER_HZ) + [weak_2] + [100e6 * harmonic for harmonic in range(1, 31)]


def test_products_land_on_the_midpoint():
    products = blocker.products_on(0.95e9, _others())
    print(f"products on 0.95 GHz: {products[:4]}")
    assert (-1, 1_900_000_000) in products
    assert blocker.products_on(0.95e9, list(blocker.BLOCKER_HZ), order=3) == [(-1, 1_900_000_000),
                                                                                (1, -1_900_000_000)]


def test_no_product_lands_on_0g93():
    assert blocker.products_on(0.93e9, _others()) == []
    assert blocker.WEAK_HZ[0] == 0.93e9
    blocker.check_weak_tone()


@pytest.mark.parametrize("weak_hz, lands", [(0.901e9, True), (0.905e9, False), (1.20e9, True), (1.05e9, True)])
def test_products_within_two_bins(weak_hz, lands):
    # 0.901 GHz sits one bin from the comb's ninth harmonic, 1.20 GHz on its twelfth, and
    # 1.00 + 1.10 - 1.05 GHz lands on 1.05 GHz
    assert bool(blocker.products_on(weak_hz, _others())) == lands


def test_check_refuses_the_midpoint(monkeypatch):
    monkeypatch.setattr(blocker, "WEAK_HZ", (0.95e9, 1.10e9))
    with pytest.raises(MeasureError, match="land on the weak tone at 0.95 GHz"):
        blocker.check_weak_tone()


@pytest.mark.parametrize("weak_hz, others", [(0.93e9, []), (0.0, [0.9e9]), (0.93e9, [0.9e9, -1e8])])
def test_product_check_of_bad_tones_fails(weak_hz, others):
    with pytest.raises(MeasureError, match="needs a positive weak tone"):
        blocker.products_on(weak_hz, others)


def test_deck_takes_the_tone_frequencies():
    text = fill_template(blocker.DECK, {**blocker.deck_fills((-30, -20)), "header": "h", "cells": "c",
                                        "benches": "b", "card": "m", "osdi": "o", "prefix": "p", "range_high": 1})
    assert "vweak1 third fourth dc 0 sin(0 {weak} 0.93g)" in text
    assert "vblocker2 second third dc 0 sin(0 {blocker} 1g)" in text
    assert "0.95g" not in text
