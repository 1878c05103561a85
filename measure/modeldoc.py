"""Model records document"""

import argparse
import json
import sys
from pathlib import Path

from .errors import MeasureError

TARGETS = {"blocker": "make blocker", "linearity": "make linearity"}

# A hole level below this holds only rounding, so the table shows it as empty.
NUMERIC_FLOOR_DBV = -200.0

INTRODUCTION = """\
Model records
=============

The SENBAL behavioural model (module ``senbal_va``) is fitted to the transistors at each
corner by the model bench, which writes one ``.model senbal_fitted`` card for each corner.
The records in this guide run that fitted model, not the transistors, so every figure here
is a model figure. The model holds a single tanh limiter at the input, so its third-order
products and its compression follow from one fitted voltage (``v_limit``) for each range.
You should read the figures as what the model predicts, and confirm any figure that you
rely on against the transistor benches.

Every bench keeps the surroundings of the transistor benches: the 50 ohm source, the
supply rail, the range tie, the aggressor inverter chain switching at 100 MHz on the
shared rail, and one mixer load on each output. The aggressor's comb reaches the outputs
through the model's supply coupling, and it lands on 0.90, 1.00 and 1.10 GHz. The records
are deterministic, so each figure is taken from the complex difference of two records that
differ only by the tones being measured, and the comb cancels in it. The one exception is
IIP3, which follows the transistor bench's own method and averages two records whose
aggressor clocks are half a period apart.

Running the records
-------------------

You run the records from the project's root:

.. code-block:: sh

   make linearity
   make blocker

Both targets compile the model and, when a fitted card is missing, run the model bench at
all five corners first (``make fit``). The records are written to ``build/linearity`` and
``build/blocker``, one folder for each corner and range, and each target rewrites this
guide from the results of both. A run that fails is listed under `Failures`_ with its
error, and the target exits non-zero. At most three ngspice processes run at once, each
with one thread and the kit's fixed seed.
"""

LINEARITY = """\
Linearity
---------

The linearity bench drives the input at 1.00 GHz alone for the gain and its compression,
and at 1.00 and 1.05 GHz for the third-order intercept. The input level is the available
power of each tone, swept from {first} to {last} dBm in {spacing} dB steps. The gain is the
differential output over the source EMF at 1.00 GHz, as in the model bench, with the comb
floor's own 1.00 GHz bin taken out. The input 1 dB compression point (P1dB) is the level at
which the gain has fallen 1 dB below its value at the lowest level, interpolated between
levels. IIP3 is taken from the lower product at 0.95 GHz, which lies off the comb, at the
lowest level, and it is accepted only when the product grows at 3 dB/dB +/- 0.5 over the
lowest 10 dB. Every two-tone level is also recorded with the aggressor clock half a period
later, so the aggressor's sideband of the 1.05 GHz tone on 0.95 GHz cancels in the average.
Each record is {stop:g} ns long at a {step:g} ps step, and the last 40 ns are analysed
with a Hann window.

.. table:: Model figures from {source}, at the corner of each row

{table}
"""

BLOCKER = """\
Blockers and spectrum holes
---------------------------

The blocker bench places two primary users at {blocker_1} and {blocker_2} GHz, each swept
from {first} to {last} dBm in {spacing} dB steps, and a weak tone of {weak:g} dBm in each of
the spectrum holes at {weak_1} and {weak_2} GHz. Each record settles for {settle:g} ns and is
then analysed over {window:g} us with a Hann window, so the resolution is 1 MHz and every tone
lies on a bin. The step is {step:g} ps.

The first weak tone is placed at {weak_1} GHz and not at the blockers' midpoint (0.95 GHz),
because at the midpoint the third-order product 0.90 + 1.00 - 0.95 GHz lands on the weak tone
itself. Its phase follows the tones' starting phases, so the loss read there would depend on
them. Before it runs, the bench checks that no mixing product of the blockers, the other weak
tone and the first {harmonics} harmonics of the 100 MHz comb, up to order {order}, lands
within two bins of {weak_1} GHz. Products that hold the weak tone once while the other tones
cancel are left out of the check, because they only change the weak tone's own gain, which
is the loss being measured.

Four records are compared at each corner and range. The record with no tones holds the comb
floor. The weak tones alone, less the floor, give each weak tone's own gain. At each blocker
level the blockers alone, and the blockers with the weak tones, are recorded, so their
difference is exactly the weak tones' output beside the blockers. The desensitization is the
drop of that gain against the weak tones alone (positive when the gain falls). The blockers
alone, less the floor, give the intermodulation that falls into each hole. At {weak_2} GHz
this is the third-order product at 2 x {blocker_2} - {blocker_1} GHz, and it is also given
referred to the input through the weak tone's gain, so you can compare it directly with the
weak tone. No product of the blockers falls on {weak_1} GHz, and a level below {floor:g} dBV
is shown as "none".

The first table gives, for each corner and range, the weak tones' own gain from the EMF to
the differential output, the comb floor in the {weak_2} GHz hole, the blocker level per tone
at which each weak tone loses 1 dB, and the blocker level at which the intermodulation at
{weak_2} GHz, referred to the input, reaches the {weak:g} dBm of the weak tone. A level shown as
"none" is not reached within the sweep. The tables that follow give every blocker level.

.. table:: Model figures from {source}: weak tones, comb floor and blocker limits

{summary}

{levels}
"""

FAILURES = """\
Failures
--------

{failures}
"""

NOT_RUN = """\
What was not run
----------------

These records run the fitted model alone. The transistors were not run at these levels,
no mismatch samples were drawn, and only the five corners of the fit (tt, slow_hot,
slow_cold, fast_cold and fast_hot) were covered.
"""


def number(value, digits=2):
    if value is None:
        return "none"
    return f"{value:.{digits}f}"


def hole(value_dbv, value_dbm):
    if value_dbv is None or value_dbv < NUMERIC_FLOOR_DBV:
        return "none", "none"
    return number(value_dbv, 1), number(value_dbm, 1)


def grid(header, rows, indent="   "):
    """A reStructuredText simple table."""
    columns = [header] + rows
    widths = [max(len(str(row[index])) for row in columns) for index in range(len(header))]
    rule = indent + "  ".join("=" * width for width in widths)
    lines = [rule, indent + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append(indent + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def load(folder):
    path = Path(folder) / "results.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not valid JSON ({error})") from None


def spacing(levels):
    steps = {b - a for a, b in zip(levels, levels[1:])}
    return steps.pop() if len(steps) == 1 else "uneven"


def seconds(entry):
    return f"{entry['seconds']:.0f}" if entry.get("seconds") is not None else "none"


def linearity_section(result):
    rows = []
    for entry in result["runs"]:
        if entry["status"] != "measured":
            rows.append([entry["corner"], entry["range"], "failed", "failed", "failed", "failed", seconds(entry)])
            continue
        rows.append([entry["corner"], entry["range"], number(entry["gain_db"]), number(entry["iip3_dbm"]),
                     number(entry["im3_slope"]), number(entry["p1db_dbm"]), seconds(entry)])
    table = grid(["Corner", "Range", "Gain (dB)", "IIP3 (dBm)", "IM3 slope", "P1dB (dBm)", "Run time (s)"], rows)
    levels = result["levels_dbm"]
    source = f"``{TARGETS['linearity']}`` (``{result['command']}``), run on {result['date']}"
    return LINEARITY.format(first=min(levels), last=max(levels), spacing=spacing(levels), source=source, table=table, stop=result["stop_s"] * 1e9,
                            step=result["step_s"] * 1e12)


def gigahertz(value):
    return f"{value / 1e9:.2f}"


def blocker_section(result):
    missing = [key for key in ("blocker_hz", "weak_hz", "product_order", "comb_harmonics") if key not in result]
    if missing:
        raise MeasureError(f"the blocker results lack {', '.join(missing)}, because they come from a run before "
                           "the weak tone moved off the blockers' midpoint; run make blocker again")
    blocker_1, blocker_2 = (gigahertz(value) for value in result["blocker_hz"])
    weak_1, weak_2 = (gigahertz(value) for value in result["weak_hz"])
    summary_rows = []
    level_tables = []
    source = f"``{TARGETS['blocker']}`` (``{result['command']}``), run on {result['date']}"
    for entry in result["runs"]:
        if entry["status"] != "measured":
            summary_rows.append([entry["corner"], entry["range"]] + ["failed"] * 6 + [seconds(entry)])
            continue
        summary_rows.append([entry["corner"], entry["range"], number(entry["weak_gain_0g93_db"]),
                             number(entry["weak_gain_1g10_db"]), number(entry["comb_1g10_dbv"], 1),
                             number(entry["desense_1db_0g93_dbm"], 1), number(entry["desense_1db_1g10_dbm"], 1),
                             number(entry["im_at_weak_1g10_dbm"], 1), seconds(entry)])
        rows = []
        for level in entry["levels"]:
            low_dbv, _ = hole(level["hole_0g93_dbv"], level["hole_0g93_dbm"])
            high_dbv, high_dbm = hole(level["hole_1g10_dbv"], level["hole_1g10_dbm"])
            rows.append([number(level["blocker_dbm"], 1), number(level["desense_0g93_db"], 3),
                         number(level["desense_1g10_db"], 3), low_dbv, high_dbv, high_dbm])
        table = grid(["Blocker (dBm)", f"Desense {weak_1} GHz (dB)", f"Desense {weak_2} GHz (dB)",
                      f"Hole {weak_1} GHz (dBV)", f"Hole {weak_2} GHz (dBV)", f"Hole {weak_2} GHz at input (dBm)"],
                     rows)
        level_tables.append(f".. table:: Model figures from {source}, at {entry['corner']}, {entry['range']} range"
                            f"\n\n{table}\n")
    summary = grid(["Corner", "Range", f"Weak gain {weak_1} GHz (dB)", f"Weak gain {weak_2} GHz (dB)",
                    f"Comb {weak_2} GHz (dBV)", f"1 dB desense {weak_1} GHz (dBm)",
                    f"1 dB desense {weak_2} GHz (dBm)", "IM at weak level (dBm)", "Run time (s)"], summary_rows)
    levels = result["levels_dbm"]
    return BLOCKER.format(first=min(levels), last=max(levels), spacing=spacing(levels), weak=result["weak_dbm"],
                          blocker_1=blocker_1, blocker_2=blocker_2, weak_1=weak_1, weak_2=weak_2,
                          order=result["product_order"], harmonics=result["comb_harmonics"],
                          settle=result["settle_s"] * 1e9, window=result["window_s"] * 1e6,
                          step=result["step_s"] * 1e12, floor=NUMERIC_FLOOR_DBV, source=source,
                          summary=summary, levels="\n".join(level_tables))


def failures_section(results):
    lines = []
    for name, result in results:
        if result is None:
            lines.append(f"* The {name} records have not been run, so this guide holds none of their figures.")
            continue
        for entry in result["runs"]:
            if entry["status"] != "measured":
                lines.append(f"* ``{TARGETS[result['bench']]}`` (``{result['command']}``), run on {result['date']}, "
                             f"failed at {entry['corner']}, "
                             f"{entry['range']} range: {entry['error']}")
    return FAILURES.format(failures="\n".join(lines) if lines else "Every run of both benches was measured.")


def write(out, linearity_folder, blocker_folder):
    linearity = load(linearity_folder)
    blocker = load(blocker_folder)
    parts = [INTRODUCTION]
    if linearity is not None:
        parts.append(linearity_section(linearity))
    if blocker is not None:
        parts.append(blocker_section(blocker))
    parts.append(failures_section([("linearity", linearity), ("blocker", blocker)]))
    parts.append(NOT_RUN)
    Path(out).write_text("\n".join(parts))


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m measure.modeldoc",
                                        description="Write the model records guide from the bench results.")
    arguments.add_argument("--out", required=True)
    arguments.add_argument("blocker")
    arguments.add_argument("linearity")
    arguments = arguments.parse_args(argv)
    try:
        write(arguments.out, arguments.linearity, arguments.blocker)
    except MeasureError as error:
        print(f"modeldoc: error: {error}", file=sys.stderr)
        return 1
    print(f"modeldoc: wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
