Release of the filter bypass
============================

The line filters settle in 0.5 to 2.8 us, so a bypass shorts each filter
resistor until the bias has settled, and is released only once the supply is
above about 1.6 V. Three detectors failed before the one in use.

A latch that held the release against supply ripple made the operating point
fail at fast_cold. Gmin and source stepping both failed, and the transient
operating point that ngspice fell back on left vcas_cg 57 mV high (plain ngspice
operating point of the whole circuit, schematic). Without the latch the
operating point is unique and every corner converges.

A current comparator, a copy of a line source into a copy of the vcas_cs level,
released at 1.27 to 1.35 V in a dc sweep of the supply. Its load sinks with the
current it is fed, so the copy keeps three quarters of its current until the
supply is far below the level it stands for.

A timer charged by a copy of the loop current released 30 ns after the kick at
tt, because gate_loop sat 0.25 V low and the copy ran at several times its
current (plain ngspice transient, 100 ns ramp).

The detector in use compares half the supply with gate_n, which the beta
multiplier holds at 0.774 to 0.789 V over the corners. Once the start-up is idle
and the supply is above twice gate_n, 290 kohm charges 2 pF to the threshold of
an inverter. The start-up bench releases at 1.62 to 1.65 V of the 10 us ramp
(signoff sim startup, schematic).
