"""Followers written unit by unit"""

import pytest

from measure.errors import MeasureError
from measure.units import split

FOLLOWERS = """* test followers
.subckt followers in out vsf vdd vss
XCin in gate sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XMF vdd gate out out sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=2 as=2 pd=14 ps=14
XMS out vsf sink vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=3 ad=4 as=4 pd=40 ps=40 ; three units
XRS_1 sink vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRS_2 sink vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRS_3 sink vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
.ends followers
"""


def test_every_finger_becomes_a_unit_with_its_own_resistor():
    text = split(FOLLOWERS)
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt followers_units in out vsf vdd vss"
    assert lines[-1] == ".ends followers_units"
    followers = [line for line in lines if line.startswith("XMF_")]
    sinks = [line for line in lines if line.startswith("XMS_")]
    resistors = [line for line in lines if line.startswith("XRS_")]
    assert len(followers) == 2 and len(sinks) == 3 and len(resistors) == 3
    assert all(" w=6 " in line and " nf=1 " in line for line in followers)
    assert all(" w=10 " in line and " l=0.3 " in line for line in sinks)
    assert " vdd gate out out " in followers[0]
    assert sinks[1].split()[3] == "sink_2" and resistors[1].split()[1] == "sink_2"
    assert " ad=2.9 " in sinks[0] and " pd=20.58 " in sinks[0]
    assert any(line.startswith("XCin in gate") for line in lines)


def test_resistor_count_unlike_the_fingers_fails():
    text = FOLLOWERS.replace("XRS_3 sink vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14\n", "")
    with pytest.raises(MeasureError, match="2 resistors on its source sink for 3 fingers"):
        split(text)


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="no subcircuit followers"):
        split(FOLLOWERS.replace(".subckt followers", ".subckt sinks"))


def test_no_multi_finger_device_fails():
    text = FOLLOWERS.replace("nf=2", "nf=1").replace("nf=3", "nf=1")
    with pytest.raises(MeasureError, match="holds no multi-finger nfet"):
        split(text)
