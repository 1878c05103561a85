"""Model bench: block simulations, parameter fits, then the fitted model"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import fit, iip3, sparam
from .errors import MeasureError
from .ngspice import fill_template, run_batch
from .sweep import band_max, value_at
from .wrdata import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model.sp"
OSDI = ROOT / "build" / "model" / "senbal.osdi"
RANGES = ("high", "low")
SUPPLY_BAND = (1e6, 1e9)
TRANSISTOR_DUT = "xdut rfin outp outn range vdd_rail 0 senbal"
MODEL_DUT = "ndut rfin outp outn range vdd_rail 0 senbal_fitted"
MODEL_CARD = "model.spice"


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def write_deck(folder, prefix, header, netlist, model):
    """Fill the bench template for the transistors (model=False) or the fitted model."""
    text = fill_template(DECK, {
        "header": header,
        "netlist": netlist,
        "circuits": ROOT / "circuits",
        "benches": ROOT / "benches",
        "model": f".include {MODEL_CARD}" if model else "",
        "dut": MODEL_DUT if model else TRANSISTOR_DUT,
        "osdi": f"pre_osdi {OSDI}" if model else "",
        "prefix": prefix,
    })
    path = folder / f"{prefix}.sp"
    path.write_text(text)
    return path


def run_ngspice(folder, deck):
    """Run one deck in batch and return the figures that it prints."""
    progress(f"running {deck.name}")
    printed = {}
    for line in run_batch(folder / deck.name):
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            printed[name.strip()] = float(value)
    return printed


def read(folder, name, scale, *vectors):
    record = read_wrdata(folder / name)
    record.expect_scale(scale)
    return record.scale, [record.vector(vector, "complex" if scale == "frequency" else "real")
                          for vector in vectors]


def tone_iip3(folder, prefix, name):
    """IIP3 of one range from its placed and delayed two-tone records."""
    time, (vod, vemf, vrail) = read(folder, f"{prefix}_tones_{name}.txt", "time", "vod", "vemf", "vrail")
    delayed_time, (delayed_vod, delayed_vemf, delayed_rail) = read(
        folder, f"{prefix}_tones_{name}_delayed.txt", "time", "vod", "vemf", "vrail")
    if len(delayed_time) != len(time):
        raise MeasureError(f"{prefix}_tones_{name}: the placed and delayed records differ in length")
    iip3.check_same_tones(time, vemf, delayed_vemf)
    iip3.check_half_period(time, vrail, delayed_rail)
    return iip3.two_tone(time, vod, vemf, delayed_vod)


def load_admittance(folder, prefix, name, frequency):
    load_frequency, (vload, iload) = read(folder, f"{prefix}_load_{name}.txt", "frequency", "vload", "iload")
    if not np.allclose(load_frequency, frequency, rtol=1e-9):
        raise MeasureError(f"{prefix}_load_{name}.txt is not on the signal sweep")
    return iload / vload


def fit_range(folder, name, printed):
    """Parameters of one range from the transistors' records."""
    frequency, (vin, vop, von, iin) = read(folder, f"blocks_ac_{name}.txt", "frequency", "vin", "vop", "von", "iin")
    load = load_admittance(folder, "blocks", name, frequency)

    # Take the output resistance out of each injection
    resistances = []
    for output, vector in (("outp", "vop"), ("outn", "von")):
        injected_frequency, (voltage,) = read(folder, f"blocks_{output}_{name}.txt", "frequency", vector)
        resistances.append(fit.output_resistance(injected_frequency, voltage, load))
    r_out = float(np.mean(resistances))

    # Fit the input and the signal path
    params = {f"{key}_{name}": value for key, value in fit.fit_input(frequency, iin / vin).items()}
    open_gain = fit.open_circuit((vop - von) / vin, r_out, load)
    params.update({f"{key}_{name}": value for key, value in fit.fit_gain(frequency, open_gain).items()})

    # Fit the supply coupling
    supply_frequency, (vdd, vop_supply, von_supply) = read(folder, f"blocks_supply_{name}.txt", "frequency",
                                                           "vdd", "vop", "von")
    supply_load = np.interp(supply_frequency, frequency, load.real) + 1j * np.interp(supply_frequency, frequency,
                                                                                      load.imag)
    # Below the signal sweep the load is a capacitor, so its admittance scales with frequency.
    below = supply_frequency < frequency[0]
    supply_load[below] = load[0] * supply_frequency[below] / frequency[0]
    residues = fit.fit_supply(supply_frequency,
                              fit.open_circuit((vop_supply - von_supply) / vdd, r_out, supply_load))
    for index, residue in enumerate(residues, 1):
        params[f"supply_{name}_{index}"] = float(residue)

    # Set the cubic term from the transistors' IIP3
    tones = tone_iip3(folder, "blocks", name)
    admittance = fit.input_admittance(1e9, params[f"c_couple_{name}"], params[f"g_in_{name}"],
                                      params[f"c_in_{name}"])
    params[f"v_limit_{name}"] = fit.v_limit(tones.iip3_dbm, tones.pin_dbm, fit.source_transfer(1e9, admittance))

    # Keep the operating point
    params[f"v_common_{name}"] = printed[f"blocks_{name}_vcm_v"]
    params[f"r_out_{name}"] = r_out
    params[f"i_supply_{name}"] = printed[f"blocks_{name}_idd_a"]
    circuit = {
        "gain_db": float(sparam.db(value_at(frequency, vop - von, 1e9))),
        "iip3_dbm": tones.iip3_dbm,
    }
    return params, circuit


def worst_gain_error(circuit_gains, model_gains):
    """Largest gain difference in dB over the ranges."""
    missing = set(circuit_gains) ^ set(model_gains)
    if missing:
        raise MeasureError(f"gain of range {', '.join(sorted(missing))} is missing from one side")
    return max(abs(model_gains[name] - circuit_gains[name]) for name in circuit_gains)


def write_card(folder, params):
    lines = ["* Fitted parameters of the SENBAL model, written by the model bench",
             ".model senbal_fitted senbal_va"]
    for index, frequency in enumerate(fit.SUPPLY_SECTION_HZ, 1):
        lines.append(f"+ f_supply_{index}={frequency:.9g}")
    for key in sorted(params):
        lines.append(f"+ {key}={params[key]:.9g}")
    (folder / MODEL_CARD).write_text("\n".join(lines) + "\n")


def model_figures(folder):
    figures = {}
    gains = {}
    supply = []
    for name in RANGES:
        frequency, (vin, vop, von) = read(folder, f"model_ac_{name}.txt", "frequency", "vin", "vop", "von")
        gains[name] = float(sparam.db(value_at(frequency, vop - von, 1e9)))
        figures[f"model_gain_{name}_db"] = gains[name]
        figures[f"model_s11_{name}_0g4_db"] = float(sparam.s11_db(value_at(frequency, vin, 0.4e9)))
        figures[f"model_s11_{name}_2g4_db"] = float(sparam.s11_db(value_at(frequency, vin, 2.4e9)))
        figures[f"model_iip3_{name}_dbm"] = tone_iip3(folder, "model", name).iip3_dbm
        supply_frequency, (vdd, vop, von) = read(folder, f"model_supply_{name}.txt", "frequency", "vdd", "vop", "von")
        supply.append(band_max(supply_frequency, sparam.db((vop - von) / vdd), *SUPPLY_BAND))
    figures["model_supply_gain_max_db"] = max(supply)
    return figures, gains


def run(folder, header, netlist):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing; run make model")

    # Simulate the transistors and fit each range
    printed = run_ngspice(folder, write_deck(folder, "blocks", header, netlist, model=False))
    params = {}
    circuit = {}
    for name in RANGES:
        for key in (f"blocks_{name}_vcm_v", f"blocks_{name}_idd_a"):
            if key not in printed:
                raise MeasureError(f"blocks.log does not print {key}")
        progress(f"fitting the {name} range")
        range_params, circuit[name] = fit_range(folder, name, printed)
        params.update(range_params)
    write_card(folder, params)

    # Simulate the fitted model in the same surroundings
    run_ngspice(folder, write_deck(folder, "model", header, netlist, model=True))
    figures, gains = model_figures(folder)
    result = {"gain_error_max_db": worst_gain_error({name: circuit[name]["gain_db"] for name in RANGES}, gains)}
    result.update(figures)
    for name in RANGES:
        result[f"circuit_gain_{name}_db"] = circuit[name]["gain_db"]
        result[f"circuit_iip3_{name}_dbm"] = circuit[name]["iip3_dbm"]
        result[f"fit_gain_{name}"] = params[f"gain_{name}"]
        result[f"fit_f_pole_1_{name}_ghz"] = params[f"f_pole_1_{name}"] / 1e9
        result[f"fit_f_pole_2_{name}_ghz"] = params[f"f_pole_2_{name}"] / 1e9
        result[f"fit_g_in_{name}_ms"] = params[f"g_in_{name}"] * 1e3
        result[f"fit_c_in_{name}_ff"] = params[f"c_in_{name}"] * 1e15
        result[f"fit_v_limit_{name}_mv"] = params[f"v_limit_{name}"] * 1e3
        result[f"fit_r_out_{name}_ohm"] = params[f"r_out_{name}"]
        result[f"fit_v_common_{name}_v"] = params[f"v_common_{name}"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model",
                                     description="Fit the SENBAL model at one corner and compare it with the "
                                                 "transistors.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model: error: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    for path in (folder, header, netlist):
        if not path.exists():
            print(f"model: error: {path} does not exist", file=sys.stderr)
            return 2
    try:
        result = run(folder, header, netlist)
        for name, value in result.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite ({value})")
    except MeasureError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
