"""Noise figure and noise factor terms from .noise"""

import re

import numpy as np

from .errors import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0

SOURCE_RESISTOR = "xsurroundings.xsource.rsource"

# Each device's contribution is split into parts named after it with one of these suffixes.
PART_SUFFIXES = {"1overf", "thermal", "id", "igb", "igd", "igs", "ig", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                 "rd", "rg", "rs", "flicker", "shot"}

# Groups in print order. A device joins the first group whose pattern matches its path.
GROUPS = (
    ("m1", r"xdut\.xcore\.xcg\.xm1\."),
    ("m2", r"xdut\.xcore\.xcs\.xm2\."),
    ("rb", r"xdut\.xcore\.xcg\.xrb[^.]*\."),
    ("r1", r"xdut\.xcore\.xload\.xr1[ab]_[^.]*\."),
    ("r2", r"xdut\.xcore\.xload\.xr2[ab]_[^.]*\."),
    ("bleed", r"xdut\.xcore\.xcs\.x(mb|mbc|rdb_[^.]*)\."),
    ("followers", r"xdut\.xfollowers\."),
    ("rest", r"xdut\."),
    ("surroundings", r"xsurroundings\."),
)

# Groups that must hold at least one device
REQUIRED = ("m1", "m2", "rb", "r1", "r2", "bleed", "followers")

CLOSURE_TOLERANCE = 1e-3

# Nets that pick out the main devices of an extracted core, whose instances Magic numbers
# and whose drain and source it may swap finger by finger. The replica bleed shares the gate
# lines of the bleed, so the bleed devices are found by the nets of their channel.
CORE_NETS = (
    ("m1", "nfet", lambda nodes: nodes[1] == "xcg_g" and "x" in (nodes[0], nodes[2])),
    ("m2", "nfet", lambda nodes: nodes[1] == "xcs_g2" and "vss" in (nodes[0], nodes[2])),
    ("rb", "res", lambda nodes: set(nodes[:2]) == {"x", "vss"}),
    ("r1", "res", lambda nodes: set(nodes[:2]) in ({"vdd", "xload_t1"}, {"xload_t1", "cg_out"})),
    ("r2", "res", lambda nodes: set(nodes[:2]) in ({"vdd", "xload_t2"}, {"xload_t2", "cs_out"})),
    ("bleed", "pfet", lambda nodes: nodes[1] == "vbleed" and "xcs_sb" in (nodes[0], nodes[2])),
    ("bleed", "pfet", lambda nodes: nodes[1] == "vbleed_cas" and "xcs_d2" in (nodes[0], nodes[2])),
    ("bleed", "res", lambda nodes: set(nodes[:2]) == {"vdd", "xcs_sb"}),
)


def core_groups(cells_text, instance="xdut.xcore"):
    """Group patterns for the devices of an extracted senbal_core, found by the nets they join."""
    body = re.search(r"^\.subckt\s+senbal_core\b.*?$(.*?)^\.ends", cells_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("cells.spice holds no senbal_core subcircuit")
    groups = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((field.lower() for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), "")
        nodes = [field.lower() for field in fields[1:fields.index(next(f for f in fields if f.lower() == model))]] \
            if model else []
        kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else "res" if "res_" in model else ""
        for name, wanted, test in CORE_NETS:
            if kind == wanted and len(nodes) >= 2 and test(nodes):
                groups.append((name, re.escape(f"{instance}.{fields[0].lower()}.")))
                break
    found = {name for name, _ in groups}
    missing = list(dict.fromkeys(name for name, _, _ in CORE_NETS if name not in found))
    if missing:
        raise MeasureError(f"the extracted core has no device on the nets of {', '.join(missing)}")
    return tuple(groups)


def noise_figure_db(inoise):
    """Noise figure from the input-referred noise density (V/sqrt(Hz)) with the source at 290 K."""
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise <= 0):
        raise MeasureError("input noise density is zero or negative")
    return 10 * np.log10(noise_factor(inoise))


def noise_factor(inoise):
    return np.asarray(inoise, dtype=float)**2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS)


def device_densities(vectors):
    """Output noise density of each device, keyed by instance path, without its parts."""
    names = set(vectors)
    devices = {}
    for name in vectors:
        match = re.fullmatch(r"onoise[._]([a-z0-9]+)\.(.+)", name)
        if not match:
            continue
        part = re.fullmatch(r"(.+)[._]([a-z0-9]+)", name)
        if part and part.group(2) in PART_SUFFIXES and part.group(1) in names:
            continue
        devices[match.group(2)] = np.asarray(vectors[name], dtype=float)
    if not devices:
        raise MeasureError("no per-device noise vector (onoise.m.*, onoise_r.*) found; "
                           "was .noise run with a points-per-summary argument?")
    return devices


def factor_terms(vectors, extracted=()):
    """Noise factor term of each group: its output noise power over the source resistor's."""
    devices = device_densities(vectors)
    groups = tuple(extracted) + GROUPS
    named = list(dict.fromkeys(name for name, _ in GROUPS))
    if SOURCE_RESISTOR not in devices:
        raise MeasureError(f"source resistor {SOURCE_RESISTOR} has no noise vector")
    source = devices.pop(SOURCE_RESISTOR)**2
    if np.any(source <= 0):
        raise MeasureError("source resistor noise is zero, so no noise factor term is defined")

    # Sort every device into its group
    terms = {name: np.zeros_like(source) for name in named}
    for path, density in devices.items():
        group = next((name for name, pattern in groups if re.match(pattern, path)), None)
        if group is None:
            raise MeasureError(f"noise source '{path}' lies outside xdut and xsurroundings")
        terms[group] = terms[group] + density**2 / source
    empty = [name for name in REQUIRED
             if not any(re.match(pattern, path) for group, pattern in groups if group == name for path in devices)]
    if empty:
        raise MeasureError(f"no device matched the group(s) {', '.join(empty)}; the device names differ from "
                           "the schematic (run the noise bench on the schematic for the terms)")

    # Check that the terms add up to the noise figure
    if "inoise_spectrum" not in vectors:
        raise MeasureError("inoise_spectrum is needed to check the terms")
    total = 1 + sum(terms.values())
    factor = noise_factor(vectors["inoise_spectrum"])
    if np.any(np.abs(total / factor - 1) > CLOSURE_TOLERANCE):
        raise MeasureError(f"device terms add up to a noise factor of {np.array2string(total, precision=4)}, "
                           f"but inoise_spectrum gives {np.array2string(factor, precision=4)}; "
                           "a device is missing or the source is not at 290 K")
    return terms
