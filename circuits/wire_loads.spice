* Estimated wire loads

* Bottom plates of the 1 pF follower couplings on the follower gates
.subckt wire_loads_follower_gate g vss
Cg g vss 17f
.ends wire_loads_follower_gate

* Outputs, 30 fF of wire to vss
* Each follower sits in its own p-well on a deep n-well at vdd with the body on the output,
* so the p-well junction (about 30 fF) goes from the output to vdd.
.subckt wire_loads_top outp outn vdd vss
Cp outp vss 30f
Cn outn vss 30f
Cwellp outp vdd 30f
Cwelln outn vdd 30f
.ends wire_loads_top
