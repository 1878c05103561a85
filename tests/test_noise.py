"""Noise figure"""

import numpy as np
import pytest

from measure.benches import measure_noise
from measure.errors import MeasureError
from measure import noise
from measure.noise import factor_terms, noise_figure_db
from measure.rawfile import read_raw
from records import (AC_FREQUENCY, NOISE_TERMS, edit_line, run_measure, run_ngspice, write_noise_terms,
                     write_raw, write_wrdata)

NF_FIGURES = ["nf_high_max_db", "nf_high_1ghz_db", "nf_high_2g4_db"]
GROUPS = ["m1", "m2", "rb", "r1", "r2", "bleed", "followers", "rest", "surroundings"]
TERM_FIGURES = [f"nf_term_{group}_{label}" for label in ("1ghz", "2g4") for group in GROUPS]

SOURCE_DENSITY = np.sqrt(4 * 1.380649e-23 * 290 * 50)


def _density(noise_factor):
    return SOURCE_DENSITY * np.sqrt(noise_factor)


def test_noiseless_amplifier_has_0_db():
    assert noise_figure_db(SOURCE_DENSITY) == pytest.approx(0.0, abs=1e-9)


def test_noise_factor_of_2_is_3_01_db():
    # A 50 ohm shunt at 290 K doubles the input-referred noise power, so density rises by sqrt(2)
    assert noise_figure_db(_density(2.0)) == pytest.approx(3.0103, abs=1e-4)


def test_source_noise_density_is_0_895_nv():
    assert SOURCE_DENSITY == pytest.approx(0.8948e-9, rel=1e-4)


def test_zero_noise_fails():
    with pytest.raises(MeasureError, match="zero or negative"):
        noise_figure_db(np.array([1e-9, 0.0]))


def _write_noise(folder, factor):
    write_noise_terms(folder)
    return write_wrdata(folder / "noise.txt", "frequency", AC_FREQUENCY,
                        {"inoise_spectrum": _density(factor), "onoise_spectrum": 10 * _density(factor)})


def test_noise_figures_of_rising_noise(tmp_path):
    # F = 1 + f / 1 GHz gives 3.01 dB at 1 GHz and 5.44 dB at 2.4 GHz, the band maximum
    _write_noise(tmp_path, 1 + AC_FREQUENCY / 1e9)
    code, figures, errors = run_measure("noise", tmp_path)
    assert code == 0, errors
    assert list(figures) == NF_FIGURES + TERM_FIGURES
    assert figures["nf_high_1ghz_db"] == pytest.approx(3.0103, abs=1e-4)
    assert figures["nf_high_2g4_db"] == pytest.approx(10 * np.log10(3.4), abs=1e-4)
    assert figures["nf_high_max_db"] == pytest.approx(10 * np.log10(3.4), abs=1e-4)


@pytest.mark.parametrize("worst_hz", [0.4e9, 2.4e9])
def test_noise_maximum_at_either_band_edge(tmp_path, worst_hz):
    factor = np.full(AC_FREQUENCY.size, 2.0)
    factor[np.argmin(abs(AC_FREQUENCY - worst_hz))] = 3.0
    factor[np.argmin(abs(AC_FREQUENCY - 0.39e9))] = 10.0
    factor[np.argmin(abs(AC_FREQUENCY - 2.41e9))] = 10.0
    _write_noise(tmp_path, factor)
    assert measure_noise(tmp_path)["nf_high_max_db"] == pytest.approx(10 * np.log10(3.0), abs=1e-9)


def test_terms_of_known_devices(tmp_path):
    # M1C, M2R, the range switch and the replica bleed join the rest, never M1, M2, R1 or the bleed
    write_noise_terms(tmp_path)
    terms = factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)
    assert list(terms) == GROUPS
    expected = {"m1": 0.1, "m2": 0.75, "rb": 0.1, "r1": 0.28, "r2": 0.1, "bleed": 0.06, "followers": 0.3,
                "rest": 0.04 + 0.01 + 0.02 + 0.005 + 0.001, "surroundings": 0.002}
    for group, value in expected.items():
        np.testing.assert_allclose(terms[group], value, rtol=1e-9, err_msg=group)


@pytest.mark.parametrize("m1, m2", [(0.1, 0.75), (0.75, 0.1)])
def test_terms_stay_with_their_device(tmp_path, m1, m2):
    terms = dict(NOISE_TERMS)
    terms["xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8"] = np.array([m1, 2 * m1])
    terms["xdut.xcore.xcs.xm2.msky130_fd_pr__nfet_01v8"] = np.array([m2, 2 * m2])
    _write_noise(tmp_path, np.full(AC_FREQUENCY.size, 2.0))
    write_noise_terms(tmp_path, terms)
    code, figures, errors = run_measure("noise", tmp_path)
    assert code == 0, errors
    assert figures["nf_term_m1_1ghz"] == pytest.approx(m1, rel=1e-6)
    assert figures["nf_term_m1_2g4"] == pytest.approx(2 * m1, rel=1e-6)
    assert figures["nf_term_m2_1ghz"] == pytest.approx(m2, rel=1e-6)
    assert figures["nf_term_m2_2g4"] == pytest.approx(2 * m2, rel=1e-6)


def test_terms_of_ngspice_resistor_deck(tmp_path):
    # Shunts at the input give Rs/R (Rb 200 ohm 0.25, M1 800 ohm 0.0625). A series resistor R at the
    # output gives R/(Rs G^2), with G = 20 * 160/210 from the EMF to the differential output.
    print("running ngspice on noise_terms.sp")
    run_ngspice("noise_terms.sp", tmp_path)
    code, figures, errors = run_measure("noise", tmp_path)
    assert code == 0, errors
    output = 50 * (20 * 160 / 210)**2
    expected = {"m1": 50 / 800, "rb": 50 / 200, "r1": 2000 / output, "r2": 1160 / output,
                "m2": 8700 / output, "bleed": 870 / output, "followers": 3483 / output, "rest": 1161 / output,
                "surroundings": 116.1 / output}
    for label in ("1ghz", "2g4"):
        for group, value in expected.items():
            assert figures[f"nf_term_{group}_{label}"] == pytest.approx(value, rel=1e-4), group
    factor = 1 + sum(expected.values())
    assert figures["nf_high_2g4_db"] == pytest.approx(10 * np.log10(factor), abs=1e-4)


def test_terms_must_add_up_to_noise_figure(tmp_path):
    write_noise_terms(tmp_path, factor=np.array([2.2, 2.3]))
    with pytest.raises(MeasureError, match="add up to a noise factor"):
        factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)


def test_missing_device_group_fails(tmp_path):
    terms = {path: term for path, term in NOISE_TERMS.items() if ".xm2." not in path}
    write_noise_terms(tmp_path, terms)
    with pytest.raises(MeasureError, match="no device matched the group.s. m2"):
        factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)


def test_missing_source_resistor_fails(tmp_path):
    write_noise_terms(tmp_path)
    text = (tmp_path / "noise_terms.raw").read_text().replace("xsurroundings.xsource.rsource", "xsurroundings.xsource.rother")
    (tmp_path / "noise_terms.raw").write_text(text)
    with pytest.raises(MeasureError, match="source resistor .* has no noise vector"):
        factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)


def test_summary_run_without_device_vectors_fails(tmp_path):
    write_raw(tmp_path / "noise_terms.raw", "frequency", [1e9, 2.4e9],
              {"inoise_spectrum": [1e-9, 1e-9], "onoise_spectrum": [1e-8, 1e-8]})
    with pytest.raises(MeasureError, match="points-per-summary"):
        factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)


def test_terms_off_the_sweep_fail(tmp_path):
    _write_noise(tmp_path, np.full(AC_FREQUENCY.size, 2.0))
    write_noise_terms(tmp_path, frequency=(1e9, 2.5e9))
    code, figures, errors = run_measure("noise", tmp_path)
    assert code != 0 and not figures
    assert "no sweep point at 2.4e+09 Hz" in errors


@pytest.mark.parametrize("line, text, message", [
    (5, "No. Variables: many", "not a whole number"),
    (6, "No. Points: 3", "Values section holds"),
    (9, "\t5\tinoise_spectrum\tvoltage-density", "is not variable 1"),
    (-3, "\t1.0e-9x", "non-numeric value"),
    (-3, "\tnan", "NaN or infinity"),
])
def test_garbled_raw_file_fails(tmp_path, line, text, message):
    path = write_noise_terms(tmp_path)
    lines = path.read_text().splitlines()
    edit_line(path, line if line > 0 else len(lines) + line + 1, text.replace("\\t", "\t"))
    with pytest.raises(MeasureError, match=message):
        read_raw(path)


def test_binary_raw_file_fails(tmp_path):
    path = write_noise_terms(tmp_path)
    path.write_text(path.read_text().replace("Values:", "Binary:"))
    with pytest.raises(MeasureError, match="binary"):
        read_raw(path)


def test_other_plot_fails(tmp_path):
    write_raw(tmp_path / "noise_terms.raw", "frequency", [1e9], {"inoise_total": [1e-9]}, plotname="Integrated Noise")
    with pytest.raises(MeasureError, match="plot is 'Integrated Noise'"):
        read_raw(tmp_path / "noise_terms.raw", plotname="Noise Spectral Density Curves")


EXTRACTED_CORE = """.subckt senbal_core rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs range vdd vss
X0 xcs_d2 xcs_g2 vss vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=13.5 l=0.15
X1 xcg_d1 xcg_g x vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33 as=3.1 ps=20.62 w=10 l=0.15
X2 x vss vss sky130_fd_pr__res_high_po_5p73 l=8.236
X3 vdd xload_t1 vss sky130_fd_pr__res_high_po_2p85 l=10.14
X4 cs_out xload_t2 vss sky130_fd_pr__res_high_po_2p85 l=10.14
X5 xcg_d1r icg xcg_xr vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
X6 vss xcs_g2 xcs_d2 vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15
X7 xload_t1 cg_out vss sky130_fd_pr__res_high_po_2p85 l=10.14
X8 xload_t2 vdd vss sky130_fd_pr__res_high_po_2p85 l=10.14
X9 xcs_sbc vbleed xcs_sb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2
X10 xcs_d2 vbleed_cas xcs_sbc xcs_sbc sky130_fd_pr__pfet_01v8 w=16 l=0.15
X11 vdd xcs_sb vss sky130_fd_pr__res_high_po_5p73 l=17.78
X12 xcs_sbrc vbleed xcs_sbr vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2
X13 xcs_d2r vbleed_cas xcs_sbrc xcs_sbrc sky130_fd_pr__pfet_01v8 w=16 l=0.15
X14 vdd xcs_sbr vss sky130_fd_pr__res_high_po_5p73 l=17.78
X15 xload_t1 xload_gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
C0 x vss 25f
.ends senbal_core
"""


def test_extracted_core_grouped_by_nets():
    print("grouping an extracted core by its nets")
    groups = dict((pattern, name) for name, pattern in noise.core_groups(EXTRACTED_CORE))
    assert groups == {r"xdut\.xcore\.x0\.": "m2", r"xdut\.xcore\.x6\.": "m2", r"xdut\.xcore\.x1\.": "m1",
                      r"xdut\.xcore\.x2\.": "rb", r"xdut\.xcore\.x3\.": "r1", r"xdut\.xcore\.x7\.": "r1",
                      r"xdut\.xcore\.x4\.": "r2", r"xdut\.xcore\.x8\.": "r2", r"xdut\.xcore\.x9\.": "bleed",
                      r"xdut\.xcore\.x10\.": "bleed", r"xdut\.xcore\.x11\.": "bleed"}


def test_extracted_core_without_m1_fails():
    print("refusing an extracted core with no device on the M1 nets")
    text = EXTRACTED_CORE.replace("X1 xcg_d1 xcg_g x", "X1 xcg_d1 xcg_g xcg_y")
    with pytest.raises(MeasureError, match="m1"):
        noise.core_groups(text)


def test_extracted_core_without_bleed_fails():
    print("refusing an extracted core whose bleed sits on other nets")
    text = EXTRACTED_CORE.replace("xcs_sb ", "xcs_top ").replace("X10 xcs_d2 ", "X10 xcs_d3 ")
    with pytest.raises(MeasureError, match="bleed"):
        noise.core_groups(text)


def test_replica_bleed_stays_in_the_rest(tmp_path):
    print("keeping the replica bleed out of the bleed group")
    terms = dict(NOISE_TERMS)
    terms["xdut.xcore.xcs.xmbr.msky130_fd_pr__pfet_01v8"] = 0.5
    write_noise_terms(tmp_path, terms)
    result = factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)
    np.testing.assert_allclose(result["bleed"], 0.06, rtol=1e-9)
    np.testing.assert_allclose(result["rest"], 0.04 + 0.01 + 0.02 + 0.5 + 0.001, rtol=1e-9)


def test_schematic_without_bleed_fails(tmp_path):
    print("refusing a noise record with no bleed device")
    terms = {path: term for path, term in NOISE_TERMS.items() if ".xmb." not in path and ".xmbc." not in path
             and ".xrdb_" not in path}
    write_noise_terms(tmp_path, terms)
    with pytest.raises(MeasureError, match="no device matched the group.s. bleed"):
        factor_terms(read_raw(tmp_path / "noise_terms.raw").vectors)


def test_garbled_cells_fail():
    print("refusing cells.spice with no core")
    with pytest.raises(MeasureError, match="senbal_core"):
        noise.core_groups("* nothing here\n")
