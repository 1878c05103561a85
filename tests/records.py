"""Synthetic wrdata records"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, scale_name, scale, vectors):
    """Write a record in the layout of wrdata after wr_singlescale and wr_vecnames."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<22}" for name in names)]
    for row in np.column_stack(columns):
        lines.append(" " + " ".join(f"{value: .15e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def edit_line(path, number, text):
    """Replace one line (1 is the header) of a record."""
    lines = Path(path).read_text().splitlines()
    lines[number - 1] = text
    Path(path).write_text("\n".join(lines) + "\n")


def drop_vector(path, name):
    """Rewrite a record without one vector."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    keep = [index for index, column in enumerate(names) if column != name]
    rows = [[line.split()[index] for index in keep] for line in lines]
    Path(path).write_text("\n".join(" " + " ".join(row) for row in rows) + "\n")


def run_measure(bench, folder, environment_folder=False):
    """Run the command line as the post script does, returning (exit code, figures, stderr)."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    arguments = [sys.executable, "-m", "measure", bench]
    if environment_folder:
        environment["SIGNOFF_DIR"] = str(folder)
    elif folder is not None:
        arguments += ["--dir", str(folder)]
    result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected output line: {line!r}"
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def run_ngspice(deck, folder):
    """Run one deck from tests/cases in folder, failing when ngspice is not installed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the wrdata layout cannot be checked")
    result = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr, result.stdout + result.stderr


# Sweeps as the benches run them
AC_FREQUENCY = np.linspace(10e6, 3e9, 300)
STABILITY_FREQUENCY = np.logspace(6, 10, 41)


def write_sparam(folder, name, vin, vop, von, vcg, vcs, frequency=AC_FREQUENCY):
    ones = np.ones_like(frequency, dtype=complex)
    vectors = {"vin": vin * ones, "vop": vop * ones, "von": von * ones, "vcg": vcg * ones, "vcs": vcs * ones}
    return write_wrdata(Path(folder) / f"sparam_{name}.txt", "frequency", frequency, vectors)


NODE_FREQUENCY = np.logspace(7, np.log10(30e9), 175)


def one_pole(frequency, gain, pole_hz):
    return gain / (1 + 1j * np.asarray(frequency) / pole_hz)


CASCODE_NAMES = {"schematic": ("xdut.xcore.xcg.d1", "xdut.xcore.xcs.d2"),
                 "extracted": ("xdut.xcore.xcg_d1", "xdut.xcore.xcs_d2")}


def write_sparam_node(folder, capacitance=600e-15, conductance=20e-3, block=15.1e-12, poles=(3e9, 4e9),
                      gains=(6.5, 6.0), hold_ohms=1e-3, frequency=NODE_FREQUENCY, cascode_poles=(8e9, 12e9),
                      cascode_gains=(1.5, 1.0), netlist="extracted"):
    """Node x, with G and C to ground, driven by 1 A while hold_ohms hold rfin at ground.

    The cascode nodes d1 and d2 go beside it into the raw file of saved nets, under their names in netlist.
    """
    omega = 2 * np.pi * frequency
    rest = conductance + 1j * omega * capacitance
    branch = 1j * omega * block
    vx = 1 / (rest + branch)
    vectors = {"vx": vx, "vcg": vx * one_pole(frequency, gains[0], poles[0]),
               "vcs": vx * one_pole(frequency, gains[1], poles[1]), "ibranch": vx * branch,
               "vin": hold_ohms * vx * branch}
    d1, d2 = CASCODE_NAMES[netlist]
    write_nets(Path(folder) / "sparam_node_nets.raw", frequency,
               {"xdut.x": vx, d1: vx * one_pole(frequency, cascode_gains[0], cascode_poles[0]),
                d2: vx * one_pole(frequency, cascode_gains[1], cascode_poles[1])})
    return write_wrdata(Path(folder) / "sparam_node.txt", "frequency", frequency, vectors)


def tone_power_amplitude(dbm):
    """Peak EMF of a 50 ohm source whose available power is dbm."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def two_tone(amplitude, a1, a3, step=10e-12, stop=100e-9, extra=None):
    """Tones at 1.00 and 1.05 GHz through y = a1 x + a3 x^3, plus any extra output signal."""
    time = np.arange(int(round(stop / step)) + 1) * step
    vemf = amplitude * (np.cos(2 * np.pi * 1.00e9 * time) + np.cos(2 * np.pi * 1.05e9 * time))
    vod = a1 * vemf + a3 * vemf**3
    if extra is not None:
        vod = vod + extra(time)
    return time, vod, vemf


def clock_ripple(time, delay):
    """Unit square wave at 100 MHz up to its ninth harmonic, with a second harmonic that a delay of 5 ns keeps."""
    phase = 2 * np.pi * 100e6 * (np.asarray(time) - delay)
    odd = sum(2 / (np.pi * harmonic) * np.sin(harmonic * phase) for harmonic in (1, 3, 5, 7, 9))
    return odd + 0.1 * np.cos(2 * phase)


def aggressor_pair(amplitude, a1, a3, mixing, step=10e-12, stop=100e-9):
    """Placed and delayed records of the cubic whose gain the rail ripple modulates by mixing times the ripple.

    Each record is (time, vod, vemf, vrail). The ripple puts sidebands of both tones 100 MHz
    away, and the one of the 1.05 GHz tone falls on the 0.95 GHz IM3 product.
    """
    records = []
    for delay in (1e-9, 6e-9):
        ripple = clock_ripple(np.arange(int(round(stop / step)) + 1) * step, delay)
        time, vod, vemf = two_tone(amplitude, a1, a3, step, stop, extra=None)
        records.append((time, vod + mixing * ripple * vemf, vemf, 1.8 + 0.01 * ripple))
    return records


def cubic_iip3_dbm(amplitude, a1, a3):
    """IIP3 of the cubic by hand, with the fundamental's own a3 term (9/4 a3 A^3) kept."""
    pin_dbm = 10 * np.log10(amplitude**2 / (8 * 50) / 1e-3)
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude**3)
    im3 = 3 / 4 * abs(a3) * amplitude**3
    return pin_dbm + 10 * np.log10(fundamental / im3)


def write_tran(path, time, **vectors):
    return write_wrdata(path, "time", time, vectors)


def write_raw(path, scale_name, scale, vectors, plotname="Noise Spectral Density Curves"):
    """Write one plot in the layout of ngspice's ASCII raw file, complex when any vector is."""
    names = [scale_name] + list(vectors)
    complex_values = any(np.iscomplexobj(values) for values in vectors.values())
    kind = complex if complex_values else float
    columns = [np.asarray(scale, dtype=kind)] + [np.asarray(values, dtype=kind) for values in vectors.values()]

    def text(value):
        return f"{value.real:.15e},{value.imag:.15e}" if complex_values else f"{value:.15e}"

    lines = ["Title: test record", "Date: none", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_values else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{text(columns[0][point])}")
        lines += [f"\t{text(column[point])}" for column in columns[1:]]
    Path(path).write_text("\n".join(lines) + "\n\n")
    return Path(path)


def write_nets(path, frequency, nets):
    """Saved nets of an .ac sweep as the benches write them, each vector named v(net)."""
    vectors = {f"v({net})": np.asarray(values) * np.ones(len(frequency), dtype=complex) for net, values in nets.items()}
    return write_raw(path, "frequency", frequency, vectors, plotname="AC Analysis")


# Noise factor terms by instance path, one of each group and a neighbour that must not join it
NOISE_TERMS = {
    "xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8": 0.1,
    "xdut.xcore.xcg.xm1c.msky130_fd_pr__nfet_01v8": 0.04,
    "xdut.xcore.xcs.xm2.msky130_fd_pr__nfet_01v8": 0.75,
    "xdut.xcore.xcs.xm2r.msky130_fd_pr__nfet_01v8": 0.01,
    "xdut.xcore.xcg.xrb1.rbody": 0.05,
    "xdut.xcore.xcg.xrb2.rbody": 0.05,
    "xdut.xcore.xload.xr1a_1.rbody": 0.15,
    "xdut.xcore.xload.xr1b_1.rbody": 0.13,
    "xdut.xcore.xload.xms1.msky130_fd_pr__pfet_01v8": 0.02,
    "xdut.xcore.xload.xr2a_1.rbody": 0.06,
    "xdut.xcore.xload.xr2b_1.rbody": 0.04,
    "xdut.xcore.xcs.xmb.msky130_fd_pr__pfet_01v8": 0.03,
    "xdut.xcore.xcs.xmbc.msky130_fd_pr__pfet_01v8": 0.01,
    "xdut.xcore.xcs.xrdb_1.rbody": 0.02,
    "xdut.xcore.xcs.xmbr.msky130_fd_pr__pfet_01v8": 0.005,
    "xdut.xfollowers.xmfp.msky130_fd_pr__nfet_01v8": 0.3,
    "xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8": 0.001,
    "xsurroundings.xloadp.xswitch1.msky130_fd_pr__nfet_01v8": 0.002,
}
SOURCE_NOISE = np.array([1.0e-9, 0.8e-9])


def write_noise_terms(folder, terms=None, frequency=(1e9, 2.4e9), factor=None):
    """A noise1 plot whose device terms are known, each device with its parts as ngspice names them."""
    terms = NOISE_TERMS if terms is None else terms
    vectors = {"inoise_spectrum": None}
    total = np.zeros(len(frequency))
    for path, term in terms.items():
        density = SOURCE_NOISE * np.sqrt(np.broadcast_to(term, SOURCE_NOISE.shape))
        total = total + density**2
        if ".msky130" in path:
            vectors[f"onoise.m.{path}"] = density
            vectors[f"onoise.m.{path}.id"] = 0.8 * density
            vectors[f"onoise.m.{path}.1overf"] = 0.6 * density
        else:
            vectors[f"onoise_r.{path}"] = density
            vectors[f"onoise_r.{path}_1overf"] = 0 * density
            vectors[f"onoise_r.{path}_thermal"] = density
    vectors["onoise_r.xsurroundings.xsource.rsource"] = SOURCE_NOISE
    vectors["onoise_r.xsurroundings.xsource.rsource_1overf"] = 0 * SOURCE_NOISE
    vectors["onoise_r.xsurroundings.xsource.rsource_thermal"] = SOURCE_NOISE
    total = total + SOURCE_NOISE**2
    if factor is None:
        factor = total / SOURCE_NOISE**2
    vectors["inoise_spectrum"] = np.sqrt(factor * 4 * 1.380649e-23 * 290 * 50)
    vectors["onoise_spectrum"] = np.sqrt(total)
    return write_raw(Path(folder) / "noise_terms.raw", "frequency", frequency, vectors)
