"""IIP3 and 1 dB compression sweep on the fitted model"""

import sys
from pathlib import Path

import numpy as np

from . import fitted, iip3
from .errors import MeasureError
from .spectrum import tone_bins
from .wrdata import read_wrdata

DECK = fitted.ROOT / "benches" / "linearity.sp"
TAG = "linearity"
LEVELS_DBM = tuple(range(-40, 1, 2))
STEP_SECONDS = 5e-12
STOP_SECONDS = 60e-9
COMPRESSION_DB = 1.0

# IIP3 is extrapolated from the levels within this span of the lowest one.
IIP3_SPAN_DB = 10.0
SOURCE_TOLERANCE = 0.02


def read(path):
    record = read_wrdata(path)
    return (record.expect_scale("time"), record.vector("vod", "real"), record.vector("vemf", "real"),
            record.vector("vrail", "real"))


def single_tone(floor, single, expected=None):
    """Available input power and complex gain, EMF to differential output, at 1.00 GHz.

    The comb floor's own 1.00 GHz bin is taken out of the output first.
    """
    floor_time, floor_vod, _, _ = floor
    time, vod, vemf, _ = single
    if len(time) != len(floor_time) or not np.allclose(time, floor_time, rtol=0, atol=1e-15):
        raise MeasureError("the single-tone and floor records are not on the same time points")
    emf, upper = tone_bins(time, vemf, [iip3.TONE_HZ, iip3.UPPER_TONE_HZ], iip3.WINDOW_SECONDS, iip3.WINDOW)
    if expected is not None and abs(abs(emf) / expected - 1) > SOURCE_TOLERANCE:
        raise MeasureError(f"the single-tone EMF is {abs(emf):.4g} V, not the {expected:.4g} V that was set")
    if abs(upper) > 1e-3 * abs(emf):
        raise MeasureError("the single-tone record also holds a 1.05 GHz tone")
    output, = tone_bins(time, vod, [iip3.TONE_HZ], iip3.WINDOW_SECONDS, iip3.WINDOW)
    floor_output, = tone_bins(time, floor_vod, [iip3.TONE_HZ], iip3.WINDOW_SECONDS, iip3.WINDOW)
    return float(iip3.available_power_dbm(abs(emf))), (output - floor_output) / emf


def compression_point(pins, gains_db, compression=COMPRESSION_DB):
    """Input power at which the gain has fallen by compression dB from the lowest level's gain."""
    pins = np.asarray(pins, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if pins.size < 2 or pins.size != gains_db.size:
        raise MeasureError("the compression sweep needs at least two levels, each with a gain")
    order = np.argsort(pins)
    pins, gains_db = pins[order], gains_db[order]
    if np.any(np.diff(pins) <= 0):
        raise MeasureError("the compression sweep holds the same input level twice")
    drop = gains_db[0] - gains_db
    beyond = np.nonzero(drop >= compression)[0]
    if beyond.size == 0:
        raise MeasureError(f"the gain falls by only {drop.max():.2f} dB up to {pins[-1]:.1f} dBm, so the "
                           f"{compression:g} dB compression point lies beyond the sweep")
    index = beyond[0]
    if index == 0:
        raise MeasureError("the gain is already compressed at the lowest level")
    fraction = (compression - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(pins[index - 1] + fraction * (pins[index] - pins[index - 1]))


def measure_range(folder, prefix, levels=LEVELS_DBM):
    floor = read(folder / f"{prefix}_floor.txt")
    rows = []
    tones = []
    for level in levels:
        pin, gain = single_tone(floor, read(folder / f"{prefix}_single_{level}.txt"), iip3.emf_amplitude(level))
        time, vod, vemf, vrail = read(folder / f"{prefix}_tones_{level}.txt")
        delayed_time, delayed_vod, delayed_vemf, delayed_rail = read(folder / f"{prefix}_tones_{level}_delayed.txt")
        if len(delayed_time) != len(time):
            raise MeasureError(f"{prefix}_tones_{level}: the placed and delayed records differ in length")
        iip3.check_same_tones(time, vemf, delayed_vemf)
        iip3.check_half_period(time, vrail, delayed_rail)
        two = iip3.two_tone(time, vod, vemf, delayed_vod)
        tones.append(two)
        rows.append({"pin_dbm": pin, "gain_db": float(20 * np.log10(abs(gain))),
                     "two_tone_pin_dbm": two.pin_dbm, "fundamental_dbv": two.fundamental_dbv,
                     "im3_dbv": two.im3_dbv, "iip3_dbm": two.iip3_dbm})
    lowest = min(row["pin_dbm"] for row in rows)
    low_levels = [two for two in tones if two.pin_dbm <= lowest + IIP3_SPAN_DB + 0.1]
    iip3_dbm, slope = iip3.extrapolate(*low_levels)
    return {
        "gain_db": min(rows, key=lambda row: row["pin_dbm"])["gain_db"],
        "iip3_dbm": iip3_dbm,
        "im3_slope": slope,
        "p1db_dbm": compression_point([row["pin_dbm"] for row in rows], [row["gain_db"] for row in rows]),
        "levels": rows,
    }


def deck_fills(levels):
    return {"levels": " ".join(str(level) for level in levels), "step": f"{STEP_SECONDS:g}",
            "stop": f"{STOP_SECONDS:g}"}


def run(arguments):
    levels = tuple(int(level) for level in arguments.levels.split(","))
    summary = {"bench": "linearity", "levels_dbm": list(levels), "step_s": STEP_SECONDS, "stop_s": STOP_SECONDS}
    return fitted.run_corners(TAG, DECK, "linearity", arguments, deck_fills(levels),
                              lambda folder, prefix: measure_range(folder, prefix, levels), summary)


def main(argv=None):
    arguments = fitted.parser("python3 -m measure.linearity",
                       "Sweep the fitted model's IIP3 and 1 dB compression against input level.")
    arguments.add_argument("--levels", default=",".join(str(level) for level in LEVELS_DBM),
                           help="input levels per tone in dBm, with commas between them")
    arguments = arguments.parse_args(argv)
    arguments.command = "python3 -m measure.linearity " + " ".join(sys.argv[1:] if argv is None else argv)
    summary = run(arguments)
    failed = [entry for entry in summary["runs"] if entry["status"] != "measured"]
    for entry in failed:
        print(f"linearity: error: {entry['corner']} {entry['range']}: {entry['error']}", file=sys.stderr)
    return 1 if failed or not summary["runs"] else 0


if __name__ == "__main__":
    sys.exit(main())
