"""Model records guide"""

import json

import pytest

from measure import blocker, modeldoc
from measure.errors import MeasureError


def _level(level_dbm):
    return {"blocker_dbm": level_dbm, "desense_0g93_db": 0.5, "desense_1g10_db": 0.25, "hole_0g93_dbv": None,
            "hole_0g93_dbm": None, "hole_1g10_dbv": -120.0, "hole_1g10_dbm": -95.0}


def _blocker_results(folder, with_tones=True):
    entry = {"corner": "tt", "range": "high", "status": "measured", "seconds": 12.0,
             "weak_gain_0g93_db": 14.0, "weak_gain_1g10_db": 13.5, "comb_1g10_dbv": -90.0,
             "desense_1db_0g93_dbm": -22.5, "desense_1db_1g10_dbm": -23.0, "im_at_weak_1g10_dbm": -30.0,
             "levels": [_level(-30), _level(-20)]}
    result = {"bench": "blocker", "command": "python3 -m measure.blocker", "date": "2026-01-01",
              "levels_dbm": [-30, -20], "weak_dbm": -80.0, "window_s": 1e-6, "step_s": 10e-12,
              "settle_s": 100e-9, "runs": [entry]}
    if with_tones:
        result.update({"blocker_hz": list(blocker.BLOCKER_HZ), "weak_hz": list(blocker.WEAK_HZ),
                       "product_order": blocker.PRODUCT_ORDER, "comb_harmonics": blocker.COMB_HARMONICS})
    folder.mkdir()
    (folder / "results.json").write_text(json.dumps(result))
    return folder


def test_blocker_text_names_the_weak_tone_and_why(tmp_path):
    out = tmp_path / "records.rst"
    modeldoc.write(out, tmp_path / "no_linearity", _blocker_results(tmp_path / "blocker"))
    text = out.read_text()
    print(text[:400])
    assert "a weak tone of -80 dBm in each of\nthe spectrum holes at 0.93 and 1.10 GHz" in text
    assert "not at the blockers' midpoint (0.95 GHz)" in text
    assert "up to order 7" in text
    assert "1 dB desense 0.93 GHz (dBm)" in text
    assert "-22.5" in text
    assert "0.95 and 1.10 GHz" not in text


def test_results_from_before_the_move_fail(tmp_path):
    with pytest.raises(MeasureError, match="lack blocker_hz, weak_hz"):
        modeldoc.write(tmp_path / "records.rst", tmp_path / "no_linearity",
                       _blocker_results(tmp_path / "blocker", with_tones=False))


def test_garbled_results_fail(tmp_path):
    folder = _blocker_results(tmp_path / "blocker")
    (folder / "results.json").write_text("{\"bench\": ")
    with pytest.raises(MeasureError, match="is not valid JSON"):
        modeldoc.write(tmp_path / "records.rst", tmp_path / "no_linearity", folder)
