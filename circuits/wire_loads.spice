* Estimated wire loads

* Nets of the core. The input block's bottom plates sit on rfin, 1.7 % of 15.1 pF.
.subckt wire_loads_core rfin x cg_out cs_out vss
Crfin rfin vss 257f
Cx x vss 50f
Ccg cg_out vss 20f
Ccs cs_out vss 20f
.ends wire_loads_core

* Bottom plates of the 3.36 pF coupling capacitor on the common-source gate
.subckt wire_loads_cs_gate g vss
Cg g vss 57f
.ends wire_loads_cs_gate

* Bottom plates of the 1 pF follower couplings on the follower gates
.subckt wire_loads_follower_gate g vss
Cg g vss 17f
.ends wire_loads_follower_gate

* Outputs, 30 fF of wire
* Each follower sits in its own p-well on deep n-well with the body on the output,
* so the p-well junction (about 30 fF) is added to the output.
.subckt wire_loads_top outp outn vss
Cp outp vss 60f
Cn outn vss 60f
.ends wire_loads_top
