"""Bench records to figures"""

import re
import sys

import numpy as np

from . import function, iip3, noise, probe, psrr, sparam, stability, startup
from .errors import MeasureError
from .rawfile import read_raw
from .spectrum import uniform_step
from .sweep import band_max, band_min, band_peak, point_at, value_at
from .wrdata import read_wrdata

BAND = (0.4e9, 2.4e9)
SUPPLY_BAND = (1e6, 1e9)
STABILITY_BAND = (1e6, 10e9)
RANGES = ("high", "low")


def _read(folder, name, scale):
    record = read_wrdata(folder / name)
    record.expect_scale(scale)
    print(f"read {name}: {len(record.scale)} points, vectors {' '.join(record.vectors)}", file=sys.stderr)
    return record


def _within(record, compute):
    try:
        return compute()
    except MeasureError as error:
        raise MeasureError(f"{record.path.name}: {error}") from None


# Cascode nodes of both stages, each under its names on the schematic and the extracted core
SPARAM_CASCODES = {"d1": probe.core_net("xcg.d1"), "d2": probe.core_net("xcs.d2")}


def measure_sparam(folder):
    figures = {}
    gain_1ghz = {}
    phase = {}
    for name in RANGES:
        record = _read(folder, f"sparam_{name}.txt", "frequency")
        frequency = record.scale
        vin, vop, von, vcg, vcs = (record.vector(vector, "complex")
                                   for vector in ("vin", "vop", "von", "vcg", "vcs"))

        def compute():
            vin_2g4 = value_at(frequency, vin, 2.4e9)
            return {
                "s11_max": band_max(frequency, sparam.s11_db(vin), *BAND),
                "gain_min": band_min(frequency, sparam.gain_db(vop, von), *BAND),
                "gain_1ghz": float(sparam.gain_db(value_at(frequency, vop, 1e9), value_at(frequency, von, 1e9))),
                "phase": float(sparam.phase_error_deg(value_at(frequency, vop, 2.4e9),
                                                      value_at(frequency, von, 2.4e9))),
                "s11_0g4": float(sparam.s11_db(value_at(frequency, vin, 0.4e9))),
                "s11_2g4": float(sparam.s11_db(vin_2g4)),
                "rin_1ghz": float(sparam.input_resistance_ohm(value_at(frequency, vin, 1e9))),
                "c_rfin_2g4": float(sparam.input_capacitance_ff(2.4e9, vin_2g4)),
                "cg": float(sparam.db(value_at(frequency, vcg, 1e9))),
                "cs": float(sparam.db(value_at(frequency, vcs, 1e9))),
            }

        result = _within(record, compute)
        gain_1ghz[name] = result["gain_1ghz"]
        phase[name] = result["phase"]
        figures[f"s11_{name}_max_db"] = result["s11_max"]
        figures[f"gain_{name}_min_db"] = result["gain_min"]
        figures[f"s11_{name}_0g4_db"] = result["s11_0g4"]
        figures[f"s11_{name}_2g4_db"] = result["s11_2g4"]
        figures[f"gain_cg_{name}_db"] = result["cg"]
        figures[f"gain_cs_{name}_db"] = result["cs"]
        figures[f"balance_{name}_db"] = result["cg"] - result["cs"]
        if name == "high":
            figures["rin_1ghz_ohm"] = result["rin_1ghz"]
            figures["c_rfin_apparent_ff"] = result["c_rfin_2g4"]

    # Read node x, driven from a current source with rfin held at ground
    record = _read(folder, "sparam_node.txt", "frequency")
    frequency = record.scale
    vx, vcg, vcs, ibranch, vin = (record.vector(vector, "complex")
                                  for vector in ("vx", "vcg", "vcs", "ibranch", "vin"))
    cascodes = probe.read_nets(folder / "sparam_node_nets.raw", frequency, SPARAM_CASCODES)
    _within(record, lambda: sparam.check_rfin_held(vx, vin))
    figures.update(_within(record, lambda: {
        "cx_node_ff": float(value_at(frequency, sparam.node_capacitance_ff(frequency, vx, ibranch), 2.4e9)),
        "pole_cg_ghz": sparam.pole_hz(frequency, sparam.node_transfer(vcg, vx)) / 1e9,
        "pole_cs_ghz": sparam.pole_hz(frequency, sparam.node_transfer(vcs, vx)) / 1e9,
        "pole_d1_ghz": sparam.pole_hz(frequency, sparam.node_transfer(cascodes["d1"], vx)) / 1e9,
        "pole_d2_ghz": sparam.pole_hz(frequency, sparam.node_transfer(cascodes["d2"], vx)) / 1e9,
    }))

    figures["range_step_db"] = gain_1ghz["high"] - gain_1ghz["low"]
    figures["range_step_cg_db"] = figures["gain_cg_high_db"] - figures["gain_cg_low_db"]
    figures["range_step_cs_db"] = figures["gain_cs_high_db"] - figures["gain_cs_low_db"]
    figures["range_step_mismatch_db"] = figures["range_step_cg_db"] - figures["range_step_cs_db"]
    figures["phase_error_max_deg"] = max(phase.values())
    figures["phase_error_high_deg"] = phase["high"]
    figures["phase_error_low_deg"] = phase["low"]
    return {name: figures[name] for name in SPARAM_FIGURES}


SPARAM_FIGURES = ["s11_high_max_db", "s11_low_max_db", "gain_high_min_db", "gain_low_min_db", "range_step_db",
                  "phase_error_max_deg", "phase_error_high_deg", "phase_error_low_deg",
                  "s11_high_0g4_db", "s11_high_2g4_db", "s11_low_0g4_db", "s11_low_2g4_db",
                  "rin_1ghz_ohm", "c_rfin_apparent_ff", "cx_node_ff", "pole_cg_ghz", "pole_cs_ghz",
                  "gain_cg_high_db", "gain_cs_high_db", "gain_cg_low_db", "gain_cs_low_db",
                  "balance_high_db", "balance_low_db", "range_step_cg_db", "range_step_cs_db",
                  "range_step_mismatch_db", "pole_d1_ghz", "pole_d2_ghz"]


def measure_noise(folder):
    record = _read(folder, "noise.txt", "frequency")
    frequency = record.scale
    inoise = record.vector("inoise_spectrum", "real")

    def compute():
        nf_db = noise.noise_figure_db(inoise)
        return {
            "nf_high_max_db": band_max(frequency, nf_db, *BAND),
            "nf_high_1ghz_db": float(noise.noise_figure_db(value_at(frequency, inoise, 1e9))),
            "nf_high_2g4_db": float(noise.noise_figure_db(value_at(frequency, inoise, 2.4e9))),
        }

    figures = _within(record, compute)

    # Split the noise factor by device
    terms_record = read_raw(folder / "noise_terms.raw", plotname="Noise Spectral Density Curves")
    terms_record.expect_scale("frequency")
    print(f"read noise_terms.raw: {len(terms_record.scale)} points, {len(terms_record.vectors)} vectors",
          file=sys.stderr)

    # Find the core devices by their nets when the core is extracted
    extracted = ()
    cells = folder / "cells.spice"
    text = cells.read_text() if cells.exists() else ""
    if re.search(r"^\.subckt\s+senbal_core\b", text, re.M | re.I) and \
            not re.search(r"^x\w*\s.*\bcg_stage\s*$", text, re.M | re.I):
        extracted = noise.core_groups(text)
        print(f"cells.spice: extracted core, {len(extracted)} devices grouped by their nets", file=sys.stderr)

    def split():
        for vector in terms_record.vectors.values():
            if np.iscomplexobj(vector):
                raise MeasureError("noise vectors are complex, but noise densities are real")
        terms = noise.factor_terms(terms_record.vectors, extracted)
        return {f"nf_term_{group}_{label}": float(terms[group][point_at(terms_record.scale, hertz)])
                for label, hertz in (("1ghz", 1e9), ("2g4", 2.4e9)) for group in terms}

    figures.update(_within(terms_record, split))
    return figures


def _two_tone(folder, name):
    placed = _read(folder, f"{name}.txt", "time")
    delayed = _read(folder, f"{name}_delayed.txt", "time")
    vod, vemf, vrail = (placed.vector(vector, "real") for vector in ("vod", "vemf", "vrail"))
    delayed_vod, delayed_vemf, delayed_vrail = (delayed.vector(vector, "real") for vector in ("vod", "vemf", "vrail"))

    # Pair the records sample by sample
    step = _within(placed, lambda: uniform_step(placed.scale))
    if placed.scale.shape != delayed.scale.shape or np.any(np.abs(placed.scale - delayed.scale) > 1e-3 * step):
        raise MeasureError(f"{name}.txt and {name}_delayed.txt are not on the same time points")
    _within(delayed, lambda: iip3.check_same_tones(placed.scale, vemf, delayed_vemf))
    _within(delayed, lambda: iip3.check_half_period(placed.scale, vrail, delayed_vrail))

    result = _within(placed, lambda: iip3.two_tone(placed.scale, vod, vemf, delayed_vod))
    print(f"{name}: Pin {result.pin_dbm:.2f} dBm, fundamental {result.fundamental_dbv:.2f} dBV, "
          f"IM3 {result.im3_dbv:.2f} dBV, aggressor sideband removed {result.sideband_dbv:.2f} dBV", file=sys.stderr)
    return result


def measure_iip3(folder):
    figures = {}

    # Read the tones-off floor
    record = _read(folder, "iip3_off.txt", "time")
    vod = record.vector("vod", "real")
    floor_0g95 = _within(record, lambda: iip3.floor_dbv(record.scale, vod, iip3.IM3_HZ))
    floor_1g10 = _within(record, lambda: iip3.floor_dbv(record.scale, vod, iip3.UPPER_IM3_HZ))

    # Extrapolate from both levels of each range
    for name in RANGES:
        upper = _two_tone(folder, f"iip3_{name}_1")
        lower = _two_tone(folder, f"iip3_{name}_2")
        if upper.pin_dbm <= lower.pin_dbm:
            raise MeasureError(f"iip3_{name}_1.txt must hold the higher tone level "
                               f"({upper.pin_dbm:.2f} dBm against {lower.pin_dbm:.2f} dBm)")
        try:
            figures[f"iip3_{name}_dbm"], figures[f"im3_slope_{name}"] = iip3.extrapolate(upper, lower)
        except MeasureError as error:
            raise MeasureError(f"{name} range: {error}") from None
        figures[f"im3_margin_{name}_db"] = lower.im3_dbv - floor_0g95
        figures[f"sideband_{name}_db"] = lower.sideband_dbv - lower.im3_dbv

    figures["floor_0g95_dbv"] = floor_0g95
    figures["floor_1g10_dbv"] = floor_1g10
    return {name: figures[name] for name in IIP3_FIGURES}


IIP3_FIGURES = ["iip3_high_dbm", "iip3_low_dbm", "im3_slope_high", "im3_slope_low", "floor_0g95_dbv",
                "floor_1g10_dbv", "im3_margin_high_db", "im3_margin_low_db", "sideband_high_db", "sideband_low_db"]


# Bias lines probed on the supply bench, each under its names on the schematic and the extracted core
PSRR_LINES = {
    "ics": ("xdut.ics",),
    "gate2": probe.core_net("xcs.g2"),
    "vcas_cs": ("xdut.vcas_cs",),
}


def _resistance_ratio(figures, name, fraction, node):
    ratio = psrr.output_resistance_ratio(fraction, node)
    if ratio is None:
        print(f"{name} is left out: the {node} ripple fraction is {fraction:.4f}, at least 1, "
              "so the gate feed and not the load divider sets it", file=sys.stderr)
    else:
        figures[name] = ratio


def measure_psrr(folder):
    figures = {}
    ripple = {}
    for name in RANGES:
        record = _read(folder, f"psrr_{name}.txt", "frequency")
        frequency = record.scale
        vdd, vop, von, vcg, vcs, vx = (record.vector(vector, "complex")
                                       for vector in ("vdd", "vop", "von", "vcg", "vcs", "vx"))
        lines = probe.read_nets(folder / f"psrr_{name}_nets.raw", frequency, PSRR_LINES)

        def compute():
            supply, peak = band_peak(frequency, psrr.supply_gain_db(vdd, vop - von), *SUPPLY_BAND)
            return {
                "supply": supply,
                "peak_hz": float(frequency[peak]),
                "cg": band_max(frequency, psrr.supply_gain_db(vdd, vcg), *SUPPLY_BAND),
                "cs": band_max(frequency, psrr.supply_gain_db(vdd, vcs), *SUPPLY_BAND),
                "x": band_max(frequency, psrr.supply_gain_db(vdd, vx), *SUPPLY_BAND),
                "lines": {line: band_max(frequency, psrr.supply_gain_db(vdd, vector), *SUPPLY_BAND)
                          for line, vector in lines.items()},
                "1mhz": [float(psrr.ripple_fraction(value_at(frequency, vdd, 1e6), value_at(frequency, node, 1e6)))
                         for node in (vcg, vcs)],
                "peak": [float(psrr.ripple_fraction(vdd[peak], node[peak])) for node in (vcg, vcs)],
            }

        ripple[name] = _within(record, compute)

    figures["supply_gain_max_db"] = max(ripple[name]["supply"] for name in RANGES)
    for name in RANGES:
        figures[f"supply_gain_{name}_max_db"] = ripple[name]["supply"]
    for name in RANGES:
        for node in ("cg", "cs", "x"):
            figures[f"ripple_{node}_{name}_db"] = ripple[name][node]

    # Compare the drain ripple of both stages at 1 MHz
    for name in RANGES:
        label = "" if name == "high" else "_low"
        cg, cs = ripple[name]["1mhz"]
        figures[f"ripple_cg{label}_1mhz"] = cg
        figures[f"ripple_cs{label}_1mhz"] = cs
        figures[f"ripple_mismatch{label}_pct"] = psrr.mismatch_pct(cg, cs)
        _resistance_ratio(figures, f"rout2_r2{label}_1mhz", cs, "cs_out")
    figures["gate2_ripple_max_db"] = max(ripple[name]["lines"]["gate2"] for name in RANGES)

    # Compare them again where the supply gain peaks
    for name in RANGES:
        label = "" if name == "high" else "_low"
        cg, cs = ripple[name]["peak"]
        figures[f"supply_gain_{name}_peak_mhz"] = ripple[name]["peak_hz"] / 1e6
        figures[f"ripple_cg{label}_peak"] = cg
        figures[f"ripple_cs{label}_peak"] = cs
        figures[f"ripple_mismatch{label}_peak_pct"] = psrr.mismatch_pct(cg, cs)
        _resistance_ratio(figures, f"rout1_r1{label}_1mhz", ripple[name]["1mhz"][0], "cg_out")
        _resistance_ratio(figures, f"rout1_r1{label}_peak", cg, "cg_out")
        _resistance_ratio(figures, f"rout2_r2{label}_peak", cs, "cs_out")

    # Print the ripple of each bias line
    for line in PSRR_LINES:
        if line != "gate2":
            figures[f"{line}_ripple_max_db"] = max(ripple[name]["lines"][line] for name in RANGES)
        for name in RANGES:
            figures[f"{line}_ripple_{name}_max_db"] = ripple[name]["lines"][line]
    return figures


def measure_stability(folder):
    k_min = {}
    delta_max = {}
    names = [f"s{row}{column}" for row in (1, 2, 3) for column in (1, 2, 3)]
    for name in RANGES:
        record = _read(folder, f"stability_{name}.txt", "frequency")
        frequency = record.scale
        s3 = np.stack([record.vector(vector, "complex") for vector in names], axis=1).reshape(-1, 3, 3)

        def compute():
            k, delta = stability.rollett(stability.mixed_mode_two_port(frequency, s3))
            return band_min(frequency, k, *STABILITY_BAND), band_max(frequency, delta, *STABILITY_BAND)

        k_min[name], delta_max[name] = _within(record, compute)

    return {
        "k_min": min(k_min.values()),
        "delta_max": max(delta_max.values()),
        "k_min_high": k_min["high"],
        "k_min_low": k_min["low"],
    }


def measure_startup(folder):
    figures = {}
    for name, label in (("startup.txt", ""), ("startup_fast.txt", "_fast")):
        record = _read(folder, name, "time")
        vdd = record.vector("vdd", "real")
        vx = record.vector("vx", "real")
        seconds, volts = _within(record, lambda: (startup.settle_time(record.scale, vdd, vx),
                                                  startup.supply_at_half(record.scale, vdd, vx)))
        figures[f"settle{label}_us"] = seconds * 1e6
        figures[f"vdd_half{label}_v"] = volts
    return figures


def measure_function(folder):
    record = _read(folder, "function.txt", "time")
    vod, vemf, vdd, idd = (record.vector(vector, "real") for vector in ("vod", "vemf", "vdd", "idd"))
    return _within(record, lambda: {
        "gain_high_db": function.gain_db(record.scale, vod, vemf),
        "power_high_mw": function.power_mw(record.scale, vdd, idd),
    })


BENCHES = {
    "sparam": measure_sparam,
    "noise": measure_noise,
    "iip3": measure_iip3,
    "psrr": measure_psrr,
    "stability": measure_stability,
    "startup": measure_startup,
    "function": measure_function,
}
