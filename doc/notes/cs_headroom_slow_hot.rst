Common-source cascode headroom at slow_hot
==========================================

At 1.71 V and 85 C the load drop I2 R2 was 1.13 V, because the high resistor
corner raises R2 by 14 % while the constant-gm current falls by only 6 %.
cs_out sat at 0.55 V, and M2C kept only 39 mV above vdsat. That cost the range
step, the gain and the supply rejection at slow_hot.

The drop is fixed by the gain and by gm/Id, since I2 R2 = A_CS / (gm/Id). M2
is now 24 fingers of 13.5 um at 7.5 mA (23 uA/um) in place of 26 fingers of
10 um at 8.1 mA (31 uA/um). gm2 rose from 67 to 71 mS at tt with 0.6 mA less
current, and cs_out at slow_hot rose to 0.63 V. In the dc configuration
(signoff run signoff/dc.toml, schematic) M2C keeps 136 mV and M2 103 mV at
slow_hot, so the row headroom_m2c is met at every corner. The wider M2 adds
about 50 fF at node x, which the smaller coupling capacitor (3.4 pF in place
of 5 pF) gives back in part.
