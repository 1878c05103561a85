"""Bench figure printer"""

import argparse
import math
import os
import sys
from pathlib import Path

from .benches import BENCHES
from .errors import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure",
                                     description="Print the figures of one SENBAL bench from its wrdata records.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder holding the records (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # Find the record folder
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: error: no record folder; set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 2
    folder = Path(folder)
    if not folder.is_dir():
        print(f"measure: error: record folder {folder} does not exist", file=sys.stderr)
        return 2

    # Compute every figure before printing any
    try:
        figures = BENCHES[arguments.bench](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite ({value})")
    except MeasureError as error:
        print(f"measure {arguments.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
