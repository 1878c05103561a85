Bleed gate levels and output conductance
========================================

The first bleed put half of I2 through MB and MBC at L 0.15 um over 57 ohm,
with both gate lines from uncascoded pfet diodes. The xop bench of
``signoff/dc.toml`` (schematic with the core wire-load estimates) showed MB
48 mV above vdsat at slow_hot and 75 mV at fast_hot. A deck of the bleed alone,
with its gates held at their levels and d2 at its operating point, gave an
output conductance of 250 uS at fast_hot, which is 0.03 of 1/R2. The replica
bleed cancels that conductance only below the 5 MHz corner of the M2 gate
feed, so it reached cs_out from there up to 1 GHz. The pfet diode that set
vbleed also ran at a Vsd near 1 V against the 0.3 V of MB, so the bleed current
did not follow its reference.

The bleed now carries a third of I2. MB is at L 0.2 um over 90 ohm, and MBC
sits in its own n-well tied to its source, which takes about 80 mV of body
effect off its Vsg. vbleed comes from a cascoded third of a slice, so the
generator device sees the Vsd of MB. vbleed_cas comes from a third of an MBC
slice under three Rdb units and 4 kohm, and the 0.4 V across that resistor
sets the Vsd of MB. In the xop bench MB keeps 118 to 187 mV and MBC 454 to
912 mV above vdsat at the five corners, and vbleed_cas sits at 0.21 V at
slow_cold and 0.43 V at fast_cold. The bleed alone reads 22 to 82 uS at d2,
under 0.012 of 1/R2.

The n-well of MBC adds about 60 fF from its source to the substrate, which the
transistor model leaves out. The schematic figures of this round carry it as a
60 fF estimate on that node, which belongs with the core wire-load estimates
until the core is extracted.
