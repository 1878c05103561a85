* Estimated wire loads

* Bottom plates of the 1 pF follower couplings on the follower gates
.subckt wire_loads_follower_gate g vss
Cg g vss 17f
.ends wire_loads_follower_gate

* Outputs
.subckt wire_loads_top outp outn vss
Cp outp vss 30f
Cn outn vss 30f
.ends wire_loads_top
