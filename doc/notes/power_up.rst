Slow power-up in the function bench
===================================

The function bench first ran 1 us from a 100 ns supply ramp and read a gain
of 1.9 dB, then 7.4 dB, against 12.4 dB from the sparam bench (signoff sim at
tt, schematic). The bias core
starts about 0.3 us after the ramp, and the cascode levels then charged their
bypass capacitors from 25 uA through 50 kohm, so the core was not settled
before about 1.5 us at tt. The replica of M2 also saturated high while
vcas_cs was still low, which left the gate of M2 near 1.7 V for a while.

The two cascode levels now run from four units (50 uA) each with a 10 kohm
series resistor, and the bypass in the stages does the filtering. The bench
runs 2.5 us and reads the last 200 ns, because the bias needs about 2 us at
slow_cold. The sign-off run then read 13.38 dB at tt and 13.25 to 14.03 dB over
the corners, schematic. The start-up row, which allows 5 us, is unchanged.
