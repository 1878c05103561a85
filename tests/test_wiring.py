"""Wiring capacitance of the extracted core"""

import pytest

from measure.errors import MeasureError
from measure.wiring import core_capacitors, main, net_wiring, spice_value

CORE = """* senbal_core, extracted by Magic
.subckt senbal_core rfin x cg_out cs_out vdd vss
X0 cg_out vcas_cg xcg_d1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.18
Cw0 cg_out vss 12f
Cw1 cg_out xcg_d1 1e-14
Cw2 xcg_d1 vss
+ 3.5e-15
Cw3 cs_out xcs_d2 20f
Cw4 xcs_d2 vss 0.04p
Cw5 x vss 100f
.ends senbal_core
.subckt bias icg ics vdd vss
C1 cg_out vss 1p
.ends bias
"""


def test_known_answer():
    totals, together = net_wiring(core_capacitors(CORE), ["cg_out", "cs_out", "d1", "d2"])
    print(f"wiring per net: {totals}, together {together:.2f} fF")
    assert totals == pytest.approx({"cg_out": 22.0, "cs_out": 20.0, "d1": 13.5, "d2": 60.0})
    assert together == pytest.approx(12.0 + 10.0 + 3.5 + 20.0 + 40.0)


def test_spice_suffixes():
    assert spice_value("2.5f") == pytest.approx(2.5e-15)
    assert spice_value("1e-14") == pytest.approx(1e-14)
    assert spice_value("0.04p") == pytest.approx(4e-14)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="no net t1"):
        net_wiring(core_capacitors(CORE), ["cg_out", "t1"])


def test_schematic_core_fails():
    schematic = ".subckt senbal_core rfin x cg_out\nXcg rfin x cg_out cg_stage\n.ends senbal_core\n"
    with pytest.raises(MeasureError, match="not extracted"):
        core_capacitors(schematic)


def test_command_prints_each_net(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    assert main([str(tmp_path), "--nets", "cg_out", "d2"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "cg_out_ff = 22.0" in printed
    assert "d2_ff = 60.0" in printed
    assert main([str(netlist), "--nets", "g2"]) == 1
