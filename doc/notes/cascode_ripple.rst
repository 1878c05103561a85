Supply ripple through the common-source cascode
===============================================

With the replica currents right, the psrr bench still gave -19 dB at tt. The
ripple at cs_out departed from the supply by 1 to 2 dB between 3 and 30 MHz,
while cg_out followed within 0.3 dB. Three paths were found by probing the
nodes of the core in an .ac run on the supply:

* Cgd of M2C coupled the full cs_out ripple onto vcas_cs, which the 2 pF
  filter capacitor of the bias passed at -30 dB.
* M2C at L 0.15 has an intrinsic gain near 10, so the ripple at cs_out reached
  the drain of M2 at -23 dB.
* The ics replica node carried ripple that rises with frequency (the pfet
  drain junctions of the source), and the 10 kohm gate feed passed it to M2.

The fixes are a 5 pF bypass at the cascode gate of each stage, M2C at
L 0.3 um, a 5 pF bypass on each replica node, and a 20 kohm gate feed for M2.
The psrr bench then gave -25.1 dB at tt on the schematic, which meets the
row with little margin.
