"""Bias start-up settling"""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.startup import settle_time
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


def test_settle_figure_is_in_microseconds(tmp_path):
    write_tran(tmp_path / "startup.txt", TIME, vdd=VDD, vx=_ramp([(0, 0), (10e-6, 0), (14e-6, 0.4), (30e-6, 0.4)]))
    code, figures, errors = run_measure("startup", tmp_path)
    assert code == 0, errors
    assert figures == {"settle_us": pytest.approx(4.6, abs=1e-4)}


def test_startup_of_ngspice_rc_deck(tmp_path):
    print("running ngspice on startup_rc.sp")
    run_ngspice("startup_rc.sp", tmp_path)
    code, figures, errors = run_measure("startup", tmp_path)
    assert code == 0, errors

    # vx steps 0.5 ns into its 1 ns edge at 10 us and takes tau ln 10 to come within 10 %
    assert figures["settle_us"] == pytest.approx(10.0005 + np.log(10) - 9, abs=2e-3)
