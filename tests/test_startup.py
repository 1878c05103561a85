"""Bias start-up settling"""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.startup import settle_time, supply_at_half
from records import run_measure, run_ngspice, write_tran

TIME = np.linspace(0, 30e-6, 30001)

# vdd ramps to 1.8 V over 10 us, so it reaches 90 % at 9 us
VDD = np.clip(TIME / 10e-6, 0, 1) * 1.8


def _ramp(points):
    """Piecewise-linear vx through (time, volts) points."""
    times, volts = zip(*points)
    return np.interp(TIME, times, volts)


def test_rising_settle_counts_from_supply_at_90_percent():
    # vx rises from 0 at 10 us to 0.4 V at 14 us and enters its band (0.36 V) at 13.6 us
    vx = _ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)])
    assert settle_time(TIME, VDD, vx) == pytest.approx(4.6e-6, abs=1e-9)


def test_overshoot_settles_at_upper_band_edge():
    # vx peaks at 0.5 V at 12 us, falls to 0.4 V at 14 us and enters its band (0.44 V) at 13.2 us
    vx = _ramp([(0, 0), (10e-6, 0), (12e-6, 0.5), (14e-6, 0.4), (30e-6, 0.4)])
    assert settle_time(TIME, VDD, vx) == pytest.approx(4.2e-6, abs=1e-9)


@pytest.mark.parametrize("large_first", [True, False])
def test_last_excursion_sets_settling(large_first):
    # Place a large early dip and a small late one, then swap them, because the later one sets the time
    early, late = (0.1, 0.3) if large_first else (0.3, 0.1)
    vx = _ramp([(0, 0), (10e-6, 0), (11e-6, 0.4), (12e-6, 0.4), (12.5e-6, early), (13e-6, 0.4),
                (16e-6, 0.4), (16.5e-6, late), (17e-6, 0.4), (30e-6, 0.4)])
    assert settle_time(TIME, VDD, vx) == pytest.approx(17e-6 - (0.04 / (0.4 - late)) * 0.5e-6 - 9e-6, abs=1e-9)


def test_supply_droop_after_first_90_percent_is_ignored():
    vdd = VDD.copy()
    vdd[(TIME > 12e-6) & (TIME < 13e-6)] = 1.5
    vx = _ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)])
    assert settle_time(TIME, vdd, vx) == pytest.approx(4.6e-6, abs=1e-9)


def test_bias_settled_before_supply_counts_as_zero():
    vx = _ramp([(0, 0), (5e-6, 0.4), (30e-6, 0.4)])
    assert settle_time(TIME, VDD, vx) == 0.0


def test_bias_that_never_starts_fails():
    with pytest.raises(MeasureError, match="did not start"):
        settle_time(TIME, VDD, np.zeros(TIME.size))


def test_missing_supply_ramp_fails():
    with pytest.raises(MeasureError, match="ramp is missing"):
        settle_time(TIME, np.full(TIME.size, 1.8), np.full(TIME.size, 0.4))


FAST_TIME = np.linspace(0, 6.09e-6, 6091)

# vdd ramps to 1.8 V over 100 ns, so it reaches 90 % at 90 ns
FAST_VDD = np.clip(FAST_TIME / 100e-9, 0, 1) * 1.8


def _write_both(folder, vx=None, fast_vx=None):
    vx = _ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)]) if vx is None else vx
    fast_vx = np.interp(FAST_TIME, [0, 20e-9, 50e-9, 1e-6, 2e-6, 6.09e-6], [0, 0, 0.3, 0.3, 0.4, 0.4]) \
        if fast_vx is None else fast_vx
    write_tran(folder / "startup.txt", TIME, vdd=VDD, vx=vx)
    write_tran(folder / "startup_fast.txt", FAST_TIME, vdd=FAST_VDD, vx=fast_vx)


def test_settle_figures_are_in_microseconds(tmp_path):
    _write_both(tmp_path)
    code, figures, errors = run_measure("startup", tmp_path)
    assert code == 0, errors

    # The fast record enters its band (0.36 V) at 1.6 us, 1.51 us after vdd reaches 90 %
    assert figures == {"settle_us": pytest.approx(4.6, abs=1e-4), "vdd_half_v": pytest.approx(1.8, abs=1e-6),
                       "settle_fast_us": pytest.approx(1.51, abs=1e-4),
                       "vdd_half_fast_v": pytest.approx(0.72, abs=1e-4)}


def test_supply_at_half_of_rising_vx():
    # vx crosses 0.2 V at 12 us on the 10 us ramp (held at 1.8 V), and at 40 ns on the fast one (0.72 V)
    vx = _ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)])
    assert supply_at_half(TIME, VDD, vx) == pytest.approx(1.8, abs=1e-9)
    fast_vx = np.interp(FAST_TIME, [0, 20e-9, 60e-9, 6.09e-6], [0, 0, 0.4, 0.4])
    assert supply_at_half(FAST_TIME, FAST_VDD, fast_vx) == pytest.approx(0.72, abs=1e-6)


def test_supply_at_half_takes_the_first_crossing():
    # vx reaches 0.3 V at 5 us (0.9 V), dips and comes back, so only the first crossing at 0.2 V counts
    vx = _ramp([(0, 0), (2e-6, 0), (5e-6, 0.3), (6e-6, 0.05), (8e-6, 0.4), (30e-6, 0.4)])
    assert supply_at_half(TIME, VDD, vx) == pytest.approx(1.8 * 4e-6 / 10e-6, abs=1e-6)


def test_supply_at_half_of_bias_that_never_starts_fails():
    with pytest.raises(MeasureError, match="no half-way crossing"):
        supply_at_half(TIME, VDD, np.zeros(TIME.size))


def test_supply_at_half_without_ramp_fails():
    with pytest.raises(MeasureError, match="ramp is missing"):
        supply_at_half(TIME, VDD, np.full(TIME.size, 0.4))


@pytest.mark.parametrize("slow_first", [True, False])
def test_records_keep_their_own_figures(tmp_path, slow_first):
    # Swap which record settles late, so neither figure can be taken from the other record
    late = _ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)])
    early = _ramp([(0, 0), (10e-6, 0), (10.5e-6, 0.4), (30e-6, 0.4)])
    slow = late if slow_first else early
    fast = np.interp(FAST_TIME, [0, 20e-9, 60e-9, 4e-6, 6.09e-6], [0, 0, 0.3, 0.4, 0.4]) if slow_first else \
        np.interp(FAST_TIME, [0, 20e-9, 60e-9, 6.09e-6], [0, 0, 0.4, 0.4])
    _write_both(tmp_path, vx=slow, fast_vx=fast)
    code, figures, errors = run_measure("startup", tmp_path)
    assert code == 0, errors
    if slow_first:
        assert figures["settle_us"] == pytest.approx(4.6, abs=1e-4)
        # The fast record enters 0.36 V 0.6 of the way from 60 ns to 4 us
        assert figures["settle_fast_us"] == pytest.approx(0.06 + 0.6 * 3.94 - 0.09, abs=1e-4)
    else:
        assert figures["settle_us"] == pytest.approx(10.45 - 9, abs=1e-4)
        assert figures["settle_fast_us"] == 0.0


def test_missing_fast_record_fails(tmp_path):
    _write_both(tmp_path)
    (tmp_path / "startup_fast.txt").unlink()
    code, figures, errors = run_measure("startup", tmp_path)
    assert code != 0 and not figures
    assert "startup_fast.txt: file not found" in errors


def test_garbled_fast_record_fails(tmp_path):
    _write_both(tmp_path)
    path = tmp_path / "startup_fast.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_measure("startup", tmp_path)
    assert code != 0 and not figures
    assert "startup_fast.txt: line 41 holds a non-numeric value" in errors


def test_startup_of_ngspice_rc_deck(tmp_path):
    print("running ngspice on startup_rc.sp")
    run_ngspice("startup_rc.sp", tmp_path)
    code, figures, errors = run_measure("startup", tmp_path)
    assert code == 0, errors

    # vx steps 0.5 ns into its 1 ns edge at 10 us and takes tau ln 10 to come within 10 %
    assert figures["settle_us"] == pytest.approx(10.0005 + np.log(10) - 9, abs=2e-3)
    assert figures["vdd_half_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["settle_fast_us"] == pytest.approx(1.51, abs=2e-3)
    assert figures["vdd_half_fast_v"] == pytest.approx(0.72, abs=2e-3)
