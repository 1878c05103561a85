Common-source current spread
============================

With M2R at two fingers (a ratio of 12) and the replica bleed, the op bench
of ``signoff/dc.toml`` over the 20 mismatch samples at tt (schematic) gave I2
from 6.83 to 7.88 mA around 7.44 mA, so spread_i2 failed in three samples.
The replica current varied by 2.3 % at most, while the ratio of M2 to M2R
varied by 6 %, which is the offset of the two 11.5 um fingers.

M2R now has three fingers, for a ratio of 8. The bleed is eight slices, ics is
50 units and the CS replica carries 0.31 mA more, so the supply current at tt
is 15.78 mA (28.4 mW). The same run gives I2 from 7.15 to 7.80 mA around
7.49 mA, within 5 % in every sample, and I1 from 1.09 to 1.14 mA around
1.13 mA.
