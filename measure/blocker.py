"""Weak tones in spectrum holes beside two blockers, on the fitted model"""

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fitted
from .errors import MeasureError
from .iip3 import available_power_dbm, emf_amplitude
from .spectrum import tone_bins
from .wrdata import read_wrdata

DECK = fitted.ROOT / "benches" / "blocker.sp"
TAG = "blocker"
BLOCKER_HZ = (0.90e9, 1.00e9)
WEAK_HZ = (0.93e9, 1.10e9)
TONES_HZ = BLOCKER_HZ + WEAK_HZ
WEAK_DBM = -80.0

# The first weak tone sits off the blockers' midpoint, because there 0.90 + 1.00 - 0.95 GHz lands on
# the tone itself and the loss depends on the tones' starting phases. No product of the blockers, the
# other weak tone and the aggressor comb up to this order may land within two bins of it.
COMB_HZ = 100e6
COMB_HARMONICS = 30
PRODUCT_ORDER = 7
GUARD_BINS = 2
LEVELS_DBM = (-40, -35, -30, -25, -20, -15, -10)

# A 1 us window gives 1 MHz bins, and every tone and the 100 MHz comb fall on one.
STEP_SECONDS = 10e-12
SETTLE_SECONDS = 100e-9
WINDOW_SECONDS = 1e-6
WINDOW = "hann"

# Source tones must read within this of the set EMF (linearize costs a few 1e-4 at 1 GHz).
SOURCE_TOLERANCE = 0.02
ABSENT_FRACTION = 0.1


def products_on(weak_hz, others_hz, order=PRODUCT_ORDER, guard_hz=None):
    """Mixing products that land within guard_hz of the weak tone, as (weak coefficient, rest in Hz) pairs.

    A product holds the weak tone n times (n may be negative) and at most order - abs(n) other tones
    with either sign. Those that hold the weak tone once and whose other tones sum to zero only scale
    the weak tone's own gain, which is the loss that the record measures, so they are left out.
    """
    if guard_hz is None:
        guard_hz = GUARD_BINS / WINDOW_SECONDS
    weak = int(round(weak_hz))
    others = sorted({int(round(frequency)) for frequency in others_hz})
    if weak <= 0 or not others or any(frequency <= 0 for frequency in others):
        raise MeasureError("the product check needs a positive weak tone and at least one other positive tone")

    # Collect the sums of m other tones, m from 0 to order
    reach = [{0}]
    for _ in range(order):
        reach.append({total + sign * frequency for total in reach[-1] for frequency in others for sign in (1, -1)})

    found = set()
    for count in range(-order, order + 1):
        for rest in set().union(*reach[:order - abs(count) + 1]):
            if abs(count) == 1 and rest == 0:
                continue
            if abs(abs(count * weak + rest) - weak) < guard_hz:
                found.add((count, rest))
    return sorted(found, key=lambda product: (abs(product[0]), abs(product[1])))


def check_weak_tone():
    """Fail when a product of the other tones lands on the first weak tone."""
    comb = [COMB_HZ * harmonic for harmonic in range(1, COMB_HARMONICS + 1)]
    products = products_on(WEAK_HZ[0], BLOCKER_HZ + WEAK_HZ[1:] + tuple(comb))
    if products:
        shown = ", ".join(f"{count} x {WEAK_HZ[0] / 1e9:g} GHz + {rest / 1e9:g} GHz" for count, rest in products[:3])
        raise MeasureError(f"{len(products)} mixing products land on the weak tone at {WEAK_HZ[0] / 1e9:g} GHz "
                           f"({shown})")


def level_db(amplitude):
    """Level in dBV, or minus infinity for an empty bin."""
    amplitude = float(abs(amplitude))
    return 20 * math.log10(amplitude) if amplitude > 0 else float("-inf")


@dataclass
class Bins:
    """Complex output and EMF bins at the blockers (0.90, 1.00 GHz) and weak tones (0.93, 1.10 GHz)."""
    name: str
    vod: np.ndarray
    vemf: np.ndarray


def read_bins(path):
    record = read_wrdata(path)
    time = record.expect_scale("time")
    if time[-1] - time[0] < WINDOW_SECONDS * (1 - 1e-6):
        raise MeasureError(f"{Path(path).name}: record of {time[-1] - time[0]:.4g} s is shorter than the "
                           f"{WINDOW_SECONDS:g} s window")
    return Bins(Path(path).stem, tone_bins(time, record.vector("vod", "real"), TONES_HZ, WINDOW_SECONDS, WINDOW),
                tone_bins(time, record.vector("vemf", "real"), TONES_HZ, WINDOW_SECONDS, WINDOW))


def check_source(bins, blocker, weak):
    """Fail unless the record's EMF holds the blockers and weak tones that it is named for."""
    for index, expected in enumerate([blocker, blocker, weak, weak]):
        found = abs(bins.vemf[index])
        frequency = TONES_HZ[index] / 1e9
        if expected == 0:
            if found > ABSENT_FRACTION * emf_amplitude(WEAK_DBM):
                raise MeasureError(f"{bins.name}: the EMF holds {found:.4g} V at {frequency:.2f} GHz, "
                                   "where no tone was set")
        elif abs(found / expected - 1) > SOURCE_TOLERANCE:
            raise MeasureError(f"{bins.name}: the EMF holds {found:.4g} V at {frequency:.2f} GHz, "
                               f"not the {expected:.4g} V that was set")


def weak_gain(without, with_weak):
    """Complex gain of each weak tone, EMF to output, from a record pair that differs only by the weak tones."""
    emf = with_weak.vemf[2:] - without.vemf[2:]
    if np.any(np.abs(emf) == 0):
        raise MeasureError(f"{with_weak.name} and {without.name} hold the same weak tones")
    return (with_weak.vod[2:] - without.vod[2:]) / emf


def desensitization_db(alone, beside):
    """Loss of weak-tone gain beside the blockers, in dB (positive when the gain drops)."""
    alone = np.abs(np.asarray(alone))
    beside = np.abs(np.asarray(beside))
    if np.any(alone == 0) or np.any(beside == 0):
        raise MeasureError("a weak tone has no output, so its desensitization is undefined")
    return 20 * np.log10(alone / beside)


def hole_levels(floor, blockers, gain_alone):
    """Output that the blockers alone put into each hole, in dBV and referred to the input in dBm."""
    output = np.abs(blockers.vod[2:] - floor.vod[2:])
    output_dbv = [level_db(value) for value in output]
    input_dbm = [available_power_dbm(value / abs(gain)) if value > 0 else float("-inf")
                 for value, gain in zip(output, gain_alone)]
    return output_dbv, input_dbm


def crossing(levels, values, target):
    """Blocker level at which values first reach target, interpolated, or None within the sweep."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.size != values.size or levels.size < 2:
        raise MeasureError("a crossing needs at least two levels, each with a value")
    order = np.argsort(levels)
    levels, values = levels[order], values[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the blocker sweep holds the same level twice")
    above = np.nonzero(values >= target)[0]
    if above.size == 0 or above[0] == 0:
        return None
    index = above[0]
    fraction = (target - values[index - 1]) / (values[index] - values[index - 1])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def measure_range(folder, prefix, levels=LEVELS_DBM):
    """Figures of one corner and range from its records."""
    weak = emf_amplitude(WEAK_DBM)
    floor = read_bins(folder / f"{prefix}_floor.txt")
    alone = read_bins(folder / f"{prefix}_weak.txt")
    check_source(floor, 0, 0)
    check_source(alone, 0, weak)
    gain_alone = weak_gain(floor, alone)
    comb = [level_db(value) for value in floor.vod]
    rows = []
    for level in levels:
        blockers = read_bins(folder / f"{prefix}_blockers_{level}.txt")
        both = read_bins(folder / f"{prefix}_both_{level}.txt")
        check_source(blockers, emf_amplitude(level), 0)
        check_source(both, emf_amplitude(level), weak)
        if np.any(np.abs(both.vemf[:2] - blockers.vemf[:2]) > 1e-6 * np.abs(blockers.vemf[:2])):
            raise MeasureError(f"{both.name} and {blockers.name} hold different blockers")
        desense = desensitization_db(gain_alone, weak_gain(blockers, both))
        output_dbv, input_dbm = hole_levels(floor, blockers, gain_alone)
        rows.append({
            "blocker_dbm": float(available_power_dbm(abs(blockers.vemf[1]))),
            "desense_0g93_db": float(desense[0]),
            "desense_1g10_db": float(desense[1]),
            "hole_0g93_dbv": output_dbv[0],
            "hole_1g10_dbv": output_dbv[1],
            "hole_0g93_dbm": input_dbm[0],
            "hole_1g10_dbm": input_dbm[1],
        })
    blocker_dbm = [row["blocker_dbm"] for row in rows]

    def limit(key, target):
        return crossing(blocker_dbm, [row[key] for row in rows], target) if len(rows) > 1 else None

    return {
        "desense_1db_0g93_dbm": limit("desense_0g93_db", 1.0),
        "desense_1db_1g10_dbm": limit("desense_1g10_db", 1.0),
        "im_at_weak_1g10_dbm": limit("hole_1g10_dbm", WEAK_DBM),
        "weak_gain_0g93_db": level_db(gain_alone[0]),
        "weak_gain_1g10_db": level_db(gain_alone[1]),
        "comb_0g90_dbv": comb[0], "comb_1g00_dbv": comb[1], "comb_0g93_dbv": comb[2], "comb_1g10_dbv": comb[3],
        "levels": rows,
    }


def stop_seconds():
    return SETTLE_SECONDS + WINDOW_SECONDS


def deck_fills(levels):
    return {
        "blocker_1": f"{BLOCKER_HZ[0] / 1e9:.6g}g",
        "blocker_2": f"{BLOCKER_HZ[1] / 1e9:.6g}g",
        "weak_1": f"{WEAK_HZ[0] / 1e9:.6g}g",
        "weak_2": f"{WEAK_HZ[1] / 1e9:.6g}g",
        "weak_emf": f"{emf_amplitude(WEAK_DBM):.9g}",
        "levels": " ".join(str(level) for level in levels),
        "step": f"{STEP_SECONDS:g}",
        "stop": f"{stop_seconds():g}",
        "start": f"{SETTLE_SECONDS - STEP_SECONDS:g}",
    }


def run(arguments):
    levels = tuple(int(level) for level in arguments.levels.split(","))
    check_weak_tone()
    summary = {"bench": "blocker", "levels_dbm": list(levels), "weak_dbm": WEAK_DBM, "window_s": WINDOW_SECONDS,
               "step_s": STEP_SECONDS, "settle_s": SETTLE_SECONDS, "blocker_hz": list(BLOCKER_HZ),
               "weak_hz": list(WEAK_HZ), "product_order": PRODUCT_ORDER, "comb_harmonics": COMB_HARMONICS}
    return fitted.run_corners(TAG, DECK, "blocker", arguments, deck_fills(levels),
                              lambda folder, prefix: measure_range(folder, prefix, levels), summary)


def remeasure(out, levels):
    """Measure the records of an earlier run again, keeping its command, date and run times."""
    path = Path(out) / "results.json"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so there is no earlier run to measure again")
    summary = json.loads(path.read_text())
    for entry in summary["runs"]:
        if entry.get("seconds") is None:
            continue
        fitted.progress(TAG, f"measuring {entry['corner']} {entry['range']} again")
        for key in [key for key in entry if key not in ("corner", "range", "seconds")]:
            del entry[key]
        try:
            entry.update(measure_range(Path(out) / entry["corner"] / entry["range"], "blocker", levels))
            entry["status"] = "measured"
        except MeasureError as error:
            entry.update({"status": "failed", "error": str(error)})
    path.write_text(json.dumps(fitted.clean(summary), indent=1) + "\n")
    return summary


def main(argv=None):
    arguments = fitted.parser("python3 -m measure.blocker",
                       "Run the fitted model beside two blockers and measure the weak tones in the holes.")
    arguments.add_argument("--levels", default=",".join(str(level) for level in LEVELS_DBM),
                           help="blocker levels per tone in dBm, with commas between them")
    arguments.add_argument("--remeasure", action="store_true",
                           help="measure the records of the last run in --out again, without simulating")
    arguments = arguments.parse_args(argv)
    arguments.command = "python3 -m measure.blocker " + " ".join(sys.argv[1:] if argv is None else argv)
    if arguments.remeasure:
        try:
            summary = remeasure(arguments.out, tuple(int(level) for level in arguments.levels.split(",")))
        except MeasureError as error:
            print(f"blocker: error: {error}", file=sys.stderr)
            return 1
    else:
        try:
            summary = run(arguments)
        except MeasureError as error:
            print(f"blocker: error: {error}", file=sys.stderr)
            return 1
    failed = [entry for entry in summary["runs"] if entry["status"] != "measured"]
    for entry in failed:
        print(f"blocker: error: {entry['corner']} {entry['range']}: {entry['error']}", file=sys.stderr)
    return 1 if failed or not summary["runs"] else 0


if __name__ == "__main__":
    sys.exit(main())
