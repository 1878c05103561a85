"""ngspice wrdata reader"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import MeasureError


@dataclass
class Record:
    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def vector(self, name, kind=None):
        key = name.lower()
        if key not in self.vectors:
            found = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path.name}: vector '{name}' is missing (found: {found})")
        values = self.vectors[key]
        if kind == "complex" and not np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: vector '{name}' is real, but a complex one "
                               "(two columns, real and imaginary) is needed")
        if kind == "real" and np.iscomplexobj(values):
            raise MeasureError(f"{self.path.name}: vector '{name}' is complex, but a real one is needed")
        return values

    def expect_scale(self, name):
        if self.scale_name != name.lower():
            raise MeasureError(f"{self.path.name}: scale column is '{self.scale_name}', expected '{name}'")
        return self.scale


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _group_columns(path, names):
    # Pair adjacent equal names, because wrdata writes a complex vector as two columns under one name.
    groups = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            span = (column, column + 2)
        else:
            span = (column, column + 1)
        if name in groups or name == names[0]:
            raise MeasureError(f"{path.name}: vector '{name}' appears twice in the header "
                               "(was the deck run with 'set wr_singlescale'?)")
        groups[name] = span
        column = span[1]
    return groups


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file not found in {path.parent}")

    # Split header and rows
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")
    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path.name}: line {header_number} is not a header of vector names "
                           "(was the deck run with 'set wr_vecnames'?)")
    names = [name.lower() for name in names]
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path.name}: record has a header but no data")

    # Parse every row strictly
    table = np.empty((len(rows), len(names)))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(tokens)} columns, "
                               f"the header has {len(names)}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} holds a non-numeric value: "
                               f"'{' '.join(tokens)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}: line {number} holds NaN or infinity")
        table[index] = values

    # Check scale order
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path.name}: scale '{names[0]}' is not in increasing order")

    # Assemble vectors
    record = Record(path, names[0], scale)
    for name, (first, stop) in _group_columns(path, names).items():
        if stop - first == 2:
            record.vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            record.vectors[name] = table[:, first]
    return record
