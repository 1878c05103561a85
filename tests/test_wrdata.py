"""wrdata reader"""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.wrdata import read_wrdata
from records import edit_line, run_ngspice, write_wrdata


@pytest.fixture
def ac_record(tmp_path):
    frequency = np.array([1e6, 2e6, 3e6])
    return write_wrdata(tmp_path / "ac.txt", "frequency", frequency,
                        {"vin": np.array([1 + 2j, 3 - 4j, -5 + 6j]), "gain": np.array([7.0, 8.0, 9.0])})


def test_complex_vector_takes_two_columns(ac_record):
    record = read_wrdata(ac_record)
    assert record.scale_name == "frequency"
    np.testing.assert_array_equal(record.scale, [1e6, 2e6, 3e6])
    np.testing.assert_array_equal(record.vector("vin", "complex"), [1 + 2j, 3 - 4j, -5 + 6j])
    np.testing.assert_array_equal(record.vector("gain", "real"), [7, 8, 9])


def test_vector_names_match_without_case(ac_record):
    np.testing.assert_array_equal(read_wrdata(ac_record).vector("VIN").imag, [2, -4, 6])


def test_wrong_vector_kind_fails(ac_record):
    record = read_wrdata(ac_record)
    with pytest.raises(MeasureError, match="is real"):
        record.vector("gain", "complex")
    with pytest.raises(MeasureError, match="is complex"):
        record.vector("vin", "real")


def test_wrong_scale_fails(ac_record):
    with pytest.raises(MeasureError, match="scale column is 'frequency', expected 'time'"):
        read_wrdata(ac_record).expect_scale("time")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: file not found"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails(ac_record):
    with pytest.raises(MeasureError, match=r"vector 'vop' is missing \(found: vin, gain\)"):
        read_wrdata(ac_record).vector("vop")


@pytest.mark.parametrize("text, message", [
    (" 2.000000e+06  3.0e+00 -4.0e+00  x.0e+00", "line 3 holds a non-numeric value"),
    (" 2.000000e+06  3.0e+00 -4.0e+00", "line 3 has 3 columns, the header has 4"),
    (" 2.000000e+06  nan -4.0e+00  8.0e+00", "line 3 holds NaN or infinity"),
    (" 2.000000e+06  3.0e+00 -inf  8.0e+00", "line 3 holds NaN or infinity"),
    (" 0.500000e+06  3.0e+00 -4.0e+00  8.0e+00", "not in increasing order"),
])
def test_garbled_line_fails(ac_record, text, message):
    edit_line(ac_record, 3, text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(ac_record)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="file is empty"):
        read_wrdata(path)


def test_header_without_data_fails(ac_record):
    ac_record.write_text(ac_record.read_text().splitlines()[0] + "\n")
    with pytest.raises(MeasureError, match="header but no data"):
        read_wrdata(ac_record)


def test_missing_header_fails(ac_record):
    ac_record.write_text("\n".join(ac_record.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="wr_vecnames"):
        read_wrdata(ac_record)


def test_repeated_scale_column_fails(tmp_path):
    path = tmp_path / "multiscale.txt"
    path.write_text(" frequency vin vin frequency vop vop\n 1e6 1 0 1e6 2 0\n 2e6 1 0 2e6 2 0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(path)


def test_ngspice_ac_layout_holds_complex_pairs(tmp_path):
    print("running ngspice on sparam_rc.sp")
    run_ngspice("sparam_rc.sp", tmp_path)
    record = read_wrdata(tmp_path / "sparam_high.txt")
    assert record.scale_name == "frequency"
    assert list(record.vectors) == ["vin", "vop", "von", "vcg", "vcs"]
    np.testing.assert_allclose(record.scale, np.linspace(10e6, 3e9, 300), rtol=1e-12)

    # Check vin against 20 mS and 580 fF behind 15.1 pF, with 257 fF on rfin, by hand
    omega = 2 * np.pi * record.scale
    admittance = 1j * omega * 257e-15 + 1 / (1 / (1j * omega * 15.1e-12) + 1 / (1 / 50 + 1j * omega * 580e-15))
    expected = 1 / (1 + 50 * admittance)
    np.testing.assert_allclose(record.vector("vin", "complex"), expected, rtol=1e-9)


def test_ngspice_noise_layout_is_real(tmp_path):
    print("running ngspice on noise_terms.sp")
    run_ngspice("noise_terms.sp", tmp_path)
    record = read_wrdata(tmp_path / "noise.txt")
    assert list(record.vectors) == ["inoise_spectrum", "onoise_spectrum"]
    assert not np.iscomplexobj(record.vector("inoise_spectrum"))


def test_ngspice_sp_layout_indexes_row_then_column(tmp_path):
    print("running ngspice on stability_network.sp")
    run_ngspice("stability_network.sp", tmp_path)
    record = read_wrdata(tmp_path / "stability_high.txt")

    # Compare with the hand values of the three-port, where only s31 and s32 break reciprocity
    expected = {"s11": 0.5, "s12": 0.5, "s13": 0, "s21": 0.5, "s22": 0.5, "s23": 0,
                "s31": 0.375, "s32": 0.125, "s33": 0}
    for name, value in expected.items():
        np.testing.assert_allclose(record.vector(name, "complex"), value, atol=1e-12, err_msg=name)


def test_ngspice_linearized_transient_is_uniform(tmp_path):
    print("running ngspice on iip3_cubic.sp")
    run_ngspice("iip3_cubic.sp", tmp_path)
    record = read_wrdata(tmp_path / "iip3_high_1.txt")
    assert record.scale_name == "time"
    assert len(record.scale) == 10001
    np.testing.assert_allclose(np.diff(record.scale), 10e-12, rtol=1e-6)
