"""Whole-circuit gain and power"""

import numpy as np
import pytest

from measure import function
from measure.errors import MeasureError
from records import run_measure, write_tran

STEP = 10e-12
TIME = np.arange(100001) * STEP


def _signals(gain=3.5, settle_gain=10.0):
    # Change the gain at 790 ns, just before the last 200 ns
    vemf = 20e-3 * np.cos(2 * np.pi * 1e9 * TIME)

    # Add a 100 MHz comb, leaving out the 10th harmonic because it shares the 1 GHz bin
    comb = sum(1e-3 / harmonic * np.sin(2 * np.pi * 100e6 * harmonic * TIME) for harmonic in range(1, 20)
               if harmonic != 10)
    vod = np.where(TIME < 790e-9, settle_gain, gain) * 20e-3 * np.cos(2 * np.pi * 1e9 * TIME + 0.7) + comb
    return vod, vemf


def _supply():
    # Draw 12 mA with 2 mA of 100 MHz ripple in phase with 10 mV on 1.8 V (21.61 mW), and 5 times more before 790 ns
    ripple = np.sin(2 * np.pi * 100e6 * TIME)
    vdd = 1.8 + 0.01 * ripple
    idd = np.where(TIME < 790e-9, 5.0, 1.0) * (0.012 + 0.002 * ripple)
    return vdd, idd


def test_gain_of_3_5_is_10_88_db():
    vod, vemf = _signals()
    assert function.gain_db(TIME, vod, vemf) == pytest.approx(20 * np.log10(3.5), abs=1e-6)


def test_power_is_mean_over_last_200_ns():
    vdd, idd = _supply()
    assert function.power_mw(TIME, vdd, idd) == pytest.approx(21.61, abs=1e-6)


def test_reversed_current_fails():
    vdd, idd = _supply()
    with pytest.raises(MeasureError, match="negative"):
        function.power_mw(TIME, vdd, -idd)


def test_non_uniform_step_fails():
    vod, vemf = _signals()
    time = TIME.copy()
    time[-100:] += 1e-12
    with pytest.raises(MeasureError, match="not uniform"):
        function.gain_db(time, vod, vemf)


def test_function_figures(tmp_path):
    vod, vemf = _signals()
    vdd, idd = _supply()
    write_tran(tmp_path / "function.txt", TIME, vod=vod, vemf=vemf, vdd=vdd, idd=idd)
    code, figures, errors = run_measure("function", tmp_path)
    assert code == 0, errors
    assert figures == {"gain_high_db": pytest.approx(10.8814, abs=1e-4),
                       "power_high_mw": pytest.approx(21.61, abs=1e-4)}
