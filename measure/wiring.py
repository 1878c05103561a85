"""Wiring capacitance of the extracted core"""

import argparse
import re
import sys
from pathlib import Path

from .errors import MeasureError

# Nets by their schematic names, with the flat names that the extracted core gives them
NETS = {
    "cg_out": "cg_out",
    "cs_out": "cs_out",
    "d1": "xcg_d1",
    "d2": "xcs_d2",
    "x": "x",
    "t1": "xload_t1",
    "t2": "xload_t2",
    "g2": "xcs_g2",
}

# The nets whose wiring the bandwidth budget holds to 100 fF together
BUDGET_NETS = ("cg_out", "cs_out", "d1", "d2")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_value(text):
    """A SPICE number with its scale suffix, such as 9.31e-18 or 2.5f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def core_capacitors(text, cell="senbal_core"):
    """Parasitic capacitors (net, net, farad) of one subcircuit of a netlist."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MeasureError(f"the netlist holds no {cell} subcircuit")
    lines = re.sub(r"\n\+", " ", body.group(1)).splitlines()
    capacitors = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            capacitors.append((fields[1].lower(), fields[2].lower(), spice_value(fields[3])))
    if not capacitors:
        raise MeasureError(f"{cell} has no parasitic capacitor, so it was not extracted")
    return capacitors


def net_wiring(capacitors, nets):
    """Capacitance in fF on each net to every other net, and the total over the nets with the
    capacitance between two of them counted once."""
    known = {net for a, b, _ in capacitors for net in (a, b)}
    missing = [name for name in nets if NETS.get(name, name) not in known]
    if missing:
        raise MeasureError(f"the extracted core has no net {', '.join(missing)}")
    flat = {NETS.get(name, name): name for name in nets}
    totals = dict.fromkeys(nets, 0.0)
    together = 0.0
    for a, b, farad in capacitors:
        if a == b:
            continue
        ends = [flat[net] for net in (a, b) if net in flat]
        for name in ends:
            totals[name] += farad * 1e15
        if ends:
            together += farad * 1e15
    return totals, together


def find_netlist(path):
    """The netlist of a file, or the first cells.spice of a run folder that holds an extracted core."""
    path = Path(path)
    if path.is_file():
        return path
    if not path.is_dir():
        raise MeasureError(f"{path} is neither a netlist nor a run folder")
    for candidate in sorted(path.rglob("cells.spice")):
        if "extracted by Magic" in candidate.read_text(errors="replace")[:2000]:
            return candidate
    raise MeasureError(f"no cells.spice with an extracted core under {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring",
                                     description="Print the wiring capacitance of core nets from an extracted senbal_core.")
    parser.add_argument("run", help="run folder of a bench with the extracted core, or its cells.spice")
    parser.add_argument("--nets", nargs="+", default=list(NETS), help="nets by schematic name (default: all known)")
    arguments = parser.parse_args(argv)

    try:
        netlist = find_netlist(arguments.run)
        print(f"wiring: reading {netlist}")
        totals, _ = net_wiring(core_capacitors(netlist.read_text()), arguments.nets)
        budget = [name for name in BUDGET_NETS if name in arguments.nets]
        _, together = net_wiring(core_capacitors(netlist.read_text()), budget) if budget else ({}, 0.0)
    except MeasureError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name}_ff = {value:.1f}")
    if budget:
        print(f"{'_'.join(budget)}_together_ff = {together:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
