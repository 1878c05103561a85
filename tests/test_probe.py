"""Inner nets on the schematic and the extracted core"""

import numpy as np
import pytest

from measure.errors import MeasureError
from measure.probe import core_net, pick, read_nets
from measure.rawfile import read_raw
from records import write_nets

FREQUENCY = np.logspace(6, 9, 13)


def test_core_net_flattens_the_instance_path():
    assert core_net("xcs.g2") == ("xdut.xcore.xcs.g2", "xdut.xcore.xcs_g2")
    assert core_net("xcg.d1") == ("xdut.xcore.xcg.d1", "xdut.xcore.xcg_d1")
    assert core_net("xload.xsw.n1") == ("xdut.xcore.xload.xsw.n1", "xdut.xcore.xload_xsw_n1")


@pytest.mark.parametrize("path", ["g2", ".g2", "xcs."])
def test_core_net_without_an_instance_fails(path):
    with pytest.raises(MeasureError, match="has no instance part"):
        core_net(path)


@pytest.mark.parametrize("saved", ["xdut.xcore.xcs.g2", "xdut.xcore.xcs_g2", "XDUT.XCORE.XCS_G2"])
def test_either_name_gives_the_net(tmp_path, saved):
    print(f"saving the gate of M2 as {saved}")
    path = write_nets(tmp_path / "nets.raw", FREQUENCY, {"vdd_rail": 1.0, saved: 0.25 - 0.5j, "xdut.ics": 0.125})
    nets = read_nets(path, FREQUENCY, {"gate2": core_net("xcs.g2"), "ics": ("xdut.ics",)})
    np.testing.assert_allclose(nets["gate2"], 0.25 - 0.5j, rtol=1e-12)
    np.testing.assert_allclose(nets["ics"], 0.125, rtol=1e-12)


def test_neither_name_fails(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY, {"vdd_rail": 1.0, "xdut.xcore.xcs_g3": 0.25})
    with pytest.raises(MeasureError, match="none of the names xdut.xcore.xcs.g2, xdut.xcore.xcs_g2 was saved"):
        read_nets(path, FREQUENCY, {"gate2": core_net("xcs.g2")})


def test_both_names_fail(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY,
                      {"xdut.xcore.xcs.g2": 0.25, "xdut.xcore.xcs_g2": 0.5})
    with pytest.raises(MeasureError, match="were both saved"):
        read_nets(path, FREQUENCY, {"gate2": core_net("xcs.g2")})


def test_pick_does_not_take_a_longer_name(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY, {"xdut.xcore.xcs_g2r": 0.25})
    with pytest.raises(MeasureError, match="none of the names"):
        read_nets(path, FREQUENCY, {"gate2": core_net("xcs.g2")})


def test_other_scale_fails(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY[:-1], {"xdut.ics": 0.25})
    with pytest.raises(MeasureError, match="scale differs"):
        read_nets(path, FREQUENCY, {"ics": ("xdut.ics",)})


def test_garbled_nets_file_fails(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY, {"xdut.ics": 0.25})
    path.write_text(path.read_text().replace("2.500000000000000e-01", "2.5#0000000000000e-01", 1))
    with pytest.raises(MeasureError, match="non-numeric value"):
        read_nets(path, FREQUENCY, {"ics": ("xdut.ics",)})


def test_pick_reads_a_record_directly(tmp_path):
    path = write_nets(tmp_path / "nets.raw", FREQUENCY, {"xdut.xcore.xcg_d1": 2.0})
    np.testing.assert_allclose(pick(read_raw(path), core_net("xcg.d1")), 2.0)
