* Wire-load estimates of the core nets
* make estimates appends these to a copy of the bench surroundings, so the schematic core
* carries the capacitance that the drawn core is budgeted to add. The input block's bottom
* plates sit on rfin (1.7 % of 15.1 pF), the coupling capacitor's on the gate of M2 (1.7 %
* of 3.4 pF), and the n-well of MBC on its source.
cestimate_rfin rfin 0 257f
cestimate_x xdut.x 0 50f
cestimate_cg xdut.cg_out 0 25f
cestimate_cs xdut.cs_out 0 25f
cestimate_d1 xdut.xcore.xcg.d1 0 25f
cestimate_d2 xdut.xcore.xcs.d2 0 25f
cestimate_g2 xdut.xcore.xcs.g2 0 58f
cestimate_well xdut.xcore.xcs.sbc 0 60f
