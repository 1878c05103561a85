Common-source cascode headroom at slow_hot
==========================================

This failure is still open. In the sign-off run (schematic) slow_hot misses
the range step (3.98 dB), the high-range gain (8.18 dB), the noise figure
(5.91 dB) and the supply rejection (-20.5 dB), and the balance of the two
paths moves to 0.72 dB in the high range. The op bench shows the cause. At
1.71 V and 85 C the load drop I2 R2 is 1.13 V, because the high resistor
corner raises R2 by 14 % while the constant-gm current falls by only 6 %.
cs_out then sits at 0.55 V, and M2C keeps only 39 mV above vdsat.

Two changes were tried and kept. Widening M2C from 260 to 360 um lowered its
vdsat and brought the phase error at 2.4 GHz down to 6.9 degrees at worst.
Lowering vcas_cs by 30 mV gave M2 121 mV of margin at slow_hot. Neither freed
enough for M2C, because the two devices share the same 0.55 V. The row
headroom_m2c holds the case, and the fix belongs to the next corner work. It
will take a smaller I2 R2 at the high resistor corner or less vdsat in M2,
with the gain kept by the common-gate side.
