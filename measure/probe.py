"""Inner nets under their schematic or extracted names"""

import sys

import numpy as np

from .errors import MeasureError
from .rawfile import read_raw

# A saved net's scale must match the wrdata record's to this fraction.
SCALE_TOLERANCE = 1e-9


def core_net(path):
    """Schematic and extracted names of a net inside the core, from its schematic path below xdut.xcore.

    The extracted core is flat, so xcs.g2 becomes xcs_g2.
    """
    instance, dot, net = path.rpartition(".")
    if not dot or not instance or not net:
        raise MeasureError(f"core net '{path}' has no instance part")
    return (f"xdut.xcore.{path}", f"xdut.xcore.{instance.replace('.', '_')}_{net}")


def _net_of(vector):
    name = vector.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def pick(record, names):
    """The one vector of record that was saved under any of names, which are one net's names in both netlists."""
    saved = {_net_of(vector): vector for vector in record.vectors}
    found = [name for name in names if name.lower() in saved]
    if not found:
        raise MeasureError(f"{record.path.name}: none of the names {', '.join(names)} was saved, "
                           "so the net is missing from this netlist")
    if len(found) > 1:
        raise MeasureError(f"{record.path.name}: {' and '.join(found)} were both saved, "
                           "so it is not known which one is the net")
    return record.vectors[saved[found[0].lower()]]


def read_nets(path, scale, nets):
    """Vectors of the named nets from an ASCII raw file written beside a wrdata record on the same scale.

    nets maps a label to the net's names, and the result maps the label to its vector.
    """
    record = read_raw(path)
    if record.scale.shape != np.shape(scale) or \
            np.any(np.abs(record.scale - scale) > SCALE_TOLERANCE * np.abs(scale)):
        raise MeasureError(f"{record.path.name}: scale differs from the record written beside it")
    vectors = {label: pick(record, names) for label, names in nets.items()}
    print(f"read {record.path.name}: {len(record.scale)} points, nets {' '.join(vectors)}", file=sys.stderr)
    return vectors
