Slow power-up in the function bench
===================================

The function bench first ran 1 us from a 100 ns supply ramp and read a gain
of 1.9 dB, then 7.4 dB, against 12.4 dB from the sparam bench (signoff sim at
tt, schematic). The bias core
starts about 0.3 us after the ramp, and the cascode levels then charged their
bypass capacitors from 25 uA through 50 kohm, so the core was not settled
before about 1.5 us at tt. The replica of M2 also saturated high while
vcas_cs was still low, which left the gate of M2 near 1.7 V for a while.

The two cascode levels then ran from four units (50 uA) each with a 10 kohm
series resistor, and the bypass in the stages did the filtering. The bench ran
2.5 us and read the last 200 ns, because that bias needed about 2 us at
slow_cold.

The redesigned bias failed the same way at first. Its start-up pulled gate_p
far below its operating level, so every pfet source ran at two to three times
its current for about 50 ns. icg and ics rose to vdd while vcas_cg and vcas_cs
were still low, the gate of M2 was charged to 1.2 V, and the gate feeds took
most of a microsecond to bring the gates back. In a plain ngspice transient of
the whole circuit without the aggressor (100 ns ramp, slow_cold, schematic), x
came within 1 % of its final value only at 1.10 us and cs_out at 1.45 us.

Four changes brought the settling inside the bench:

* the clamps MCcg and MCcs spill the replica current into the cascode lines
  until those are up, which also charges them
* the loop carries 100 uA a branch, so the diode settles the 42 pF on gate_p in
  about 0.1 us
* the filter resistors of vcas_cg and vcas_cs are 3.5 kohm and that of vfg
  10 kohm, with the bypass in the stages doing the filtering
* the gate feed of M2 is 10 kohm instead of 20 kohm

The same transient then had x within 3 mV, cs_out within 9 mV and the gate of
M2 within 1 mV of their final values at 0.8 us at tt, slow_hot and slow_cold.
The function bench now runs 1 us and reads the last 200 ns. It read 13.38 dB
at tt and 13.23 to 14.02 dB over the corners (signoff sim function,
schematic), and x moved by at most 1.3 mV between the last two 200 ns spans.
The supply current still fell by 0.59 mA between those spans at slow_hot,
where cs_out settles last.
