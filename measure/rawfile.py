"""ngspice ASCII raw reader"""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError
from .wrdata import Record

HEADER_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


def _header(path, lines):
    header = {}
    for number, line in enumerate(lines, start=1):
        if line.strip() == "Variables:":
            return header, number
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()
    raise MeasureError(f"{path.name}: no 'Variables:' line (was it written with 'set filetype=ascii'?)")


def _count(path, header, key):
    if key not in header:
        raise MeasureError(f"{path.name}: header has no '{key}' line")
    try:
        count = int(header[key])
    except ValueError:
        raise MeasureError(f"{path.name}: '{key}' is not a whole number: '{header[key]}'") from None
    if count < 1:
        raise MeasureError(f"{path.name}: '{key}' is {count}")
    return count


def _value(path, token, complex_values):
    try:
        if complex_values:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            value = complex(float(real), float(imaginary))
        else:
            value = float(token)
    except ValueError:
        raise MeasureError(f"{path.name}: non-numeric value '{token}' in the Values section") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{path.name}: value '{token}' is NaN or infinity")
    return value


def read_raw(path, plotname=None):
    """The first plot of an ASCII raw file, as a Record keyed by lower-case vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: file not found in {path.parent}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path.name}: file is empty")

    # Read the header
    header, variables_line = _header(path, lines)
    if "Binary:" in lines:
        raise MeasureError(f"{path.name}: raw file is binary; set filetype=ascii before write")
    if plotname is not None and header.get("Plotname") != plotname:
        raise MeasureError(f"{path.name}: plot is '{header.get('Plotname')}', expected '{plotname}'")
    count = _count(path, header, "No. Variables")
    points = _count(path, header, "No. Points")
    complex_values = "complex" in header.get("Flags", "")

    # Read the vector names
    names = []
    for offset in range(count):
        index = variables_line + offset
        fields = lines[index].split() if index < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasureError(f"{path.name}: line {index + 1} is not variable {offset} of {count}")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: a vector name appears twice")

    # Read the values, point by point
    try:
        values_line = lines.index("Values:", variables_line + count)
    except ValueError:
        raise MeasureError(f"{path.name}: no 'Values:' line after the {count} variables") from None
    tokens = " ".join(lines[values_line + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path.name}: Values section holds {len(tokens)} entries, "
                           f"{points} points of {count} variables need {points * (count + 1)}")
    table = np.empty((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        start = point * (count + 1)
        if tokens[start] != str(point):
            raise MeasureError(f"{path.name}: point {point} is numbered '{tokens[start]}'")
        table[point] = [_value(path, token, complex_values) for token in tokens[start + 1:start + count + 1]]

    # Assemble the record
    scale = table[:, 0].real
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path.name}: scale '{names[0]}' is not in increasing order")
    record = Record(path, names[0], scale)
    for index, name in enumerate(names[1:], start=1):
        record.vectors[name] = table[:, index]
    return record
