"""Decks on the fitted model"""

import argparse
import datetime
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError
from .ngspice import fill_template, run_batch

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "senbal.osdi"
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
RANGES = {"high": 1, "low": 0}
MAX_WORKERS = 3


def progress(tag, message):
    print(f"{tag}: {message}", file=sys.stderr, flush=True)


@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    cells: Path
    card: Path
    spiceinit: Path


def corner(fit_root, name):
    """The kit header, cells and fitted card that the model bench left for one corner."""
    fit_root = Path(fit_root).resolve()
    folder = fit_root / "spec" / "model" / name
    found = Corner(name, folder, folder / "header.spice", folder / "cells.spice", folder / "model.spice",
                   fit_root / "spice" / ".spiceinit")
    for path in (found.header, found.cells, found.card, found.spiceinit):
        if not path.is_file():
            raise MeasureError(f"{path} is missing; run the model bench at {name} first (make fit)")
    return found


def write_deck(template, folder, prefix, found, range_name, fills):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    folder.mkdir(parents=True, exist_ok=True)

    # Copy the kit's ngspice settings, because the SKY130 models need its compatibility mode
    shutil.copyfile(found.spiceinit, folder / ".spiceinit")
    values = {
        "header": found.header,
        "cells": found.cells,
        "benches": ROOT / "benches",
        "card": found.card,
        "osdi": OSDI,
        "prefix": prefix,
        "range_high": RANGES[range_name],
    }
    values.update(fills)
    path = folder / f"{prefix}.sp"
    path.write_text(fill_template(template, values))
    return path


def run_ngspice(tag, deck):
    """Run one deck in batch in its own folder and fail on any ngspice error."""
    where = f"{deck.parent.parent.name}/{deck.parent.name}/{deck.name}"
    progress(tag, f"running {where}")
    start = time.monotonic()
    run_batch(deck)
    seconds = time.monotonic() - start
    progress(tag, f"{where} done in {seconds:.0f} s")
    return seconds


def run_all(tag, jobs, workers=MAX_WORKERS):
    """Run (key, deck) jobs at most workers at once; a failed deck is returned as its error."""
    workers = max(1, min(workers, MAX_WORKERS))

    def one(job):
        key, deck = job
        try:
            return key, run_ngspice(tag, deck), None
        except MeasureError as error:
            progress(tag, f"error: {error}")
            return key, None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def parser(prog, about):
    arguments = argparse.ArgumentParser(prog=prog, description=about)
    arguments.add_argument("--fit", default="build/model_fit", help="output folder of the model bench's signoff sim")
    arguments.add_argument("--corner", default=",".join(CORNERS))
    arguments.add_argument("--out", required=True)
    arguments.add_argument("-j", "--jobs", type=int, default=MAX_WORKERS)
    return arguments


def clean(result):
    """Write minus infinity as null, because JSON has no infinity."""
    if isinstance(result, dict):
        return {key: clean(value) for key, value in result.items()}
    if isinstance(result, list):
        return [clean(value) for value in result]
    if isinstance(result, float):
        return result if math.isfinite(result) else None
    return result


def run_corners(tag, template, prefix, arguments, fills, measure, summary):
    """Run one deck for each corner and range, measure it, and write results.json into the summary's run list."""
    out = Path(arguments.out)
    corners = arguments.corner.split(",")
    started = datetime.datetime.now(datetime.timezone.utc)
    summary.update({"command": arguments.command, "date": started.strftime("%Y-%m-%d"), "runs": []})

    # Write one deck for each corner and range
    jobs = []
    for name in corners:
        try:
            found = corner(arguments.fit, name)
        except MeasureError as error:
            progress(tag, f"error: {error}")
            summary["runs"] += [{"corner": name, "range": range_name, "status": "failed", "error": str(error)}
                                for range_name in RANGES]
            continue
        for range_name in RANGES:
            deck = write_deck(template, out / name / range_name, prefix, found, range_name, fills)
            jobs.append(((name, range_name), deck))

    # Run the decks and measure each
    for (name, range_name), seconds, error in run_all(tag, jobs, arguments.jobs):
        entry = {"corner": name, "range": range_name, "seconds": seconds}
        if error is None:
            try:
                entry.update(measure(out / name / range_name, prefix))
                entry["status"] = "measured"
            except MeasureError as measure_error:
                error = str(measure_error)
        if error is not None:
            entry.update({"status": "failed", "error": error})
        summary["runs"].append(entry)
    summary["runs"].sort(key=lambda entry: (corners.index(entry["corner"]), entry["range"] != "high"))
    summary["wall_s"] = (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds()
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.json").write_text(json.dumps(clean(summary), indent=1) + "\n")
    progress(tag, f"results in {out / 'results.json'}")
    return summary

