"""ngspice in batch"""

import subprocess
from pathlib import Path

from .errors import MeasureError


def fill_template(template, fills):
    """Replace every {key} of a deck template, failing on a key that it does not hold."""
    text = Path(template).read_text()
    for key, value in fills.items():
        if "{" + key + "}" not in text:
            raise MeasureError(f"{Path(template).name} has no {{{key}}} to fill")
        text = text.replace("{" + key + "}", str(value))
    return text


def run_batch(deck):
    """Run one deck in batch in its own folder, and return its log lines or fail on any ngspice error."""
    folder = deck.parent
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)

    # Split progress lines, because an error can follow a carriage return on the same line
    lines = log.read_text(errors="replace").replace("\r", "\n").splitlines()
    errors = [line.strip() for line in lines if "error" in line.lower()]
    if result.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise MeasureError(f"{deck.name} failed: {shown} (see {log})")
    return lines
