* Estimated wire loads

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
