Starved common-gate replica
===========================

The first full-circuit runs at tt (signoff sim of the psrr and sparam benches, schematic) gave a supply gain of -12.6 dB and an input
current of 1.7 mA. The bias sourced 187.5 uA into icg, but the common-gate
replica (one 10 um finger of M1 over 10 Rb) is sized for I1/10, about 110 uA.
The replica cascode then lost its drain voltage, icg rose to 1.66 V and the
pfet source of icg went into triode, so the gate of M1 carried the supply
ripple at -2 dB.

The icg source now has 9 units of 12.5 uA and the ics source 25 units, which
match I1/10 and I2/26 of the stage files. The ratio is stated in both files.
