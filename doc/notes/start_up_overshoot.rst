Lines released before they settled
==================================

With the filters and their bypass in place, the function bench released the
bypass at 0.5 us at tt with vcas_cs 60 mV above its final value, which then
decayed with the 2.8 us of its filter (plain ngspice transient of the whole
circuit, 100 ns ramp, schematic). The kick had pulled gate_p 0.26 V below its
level, because the start-up held on until cas_n was up, and cas_n needs cas_p
low first:

* cas_n holds about 5 pF of cascode gates and was charged by one unit.
* cas_p now holds 12 pF and was pulled down by the weak MS7.

gate_n ran up to vdd while MN3 was still off, every source ran at two to three
times its current, and the clamps drove vcas_cs to 1.41 V.

Four units now charge cas_n, and an eightfold copy of the cas_p branch drives
cas_p while the bypass is asserted, with its own strong pull-down during the
kick. The copy draws nothing once released. A stronger MS7 on the quiet branch
instead was tried and dropped, because the operating point then found a second
state at every corner, with the start-up half on (start at 0.84 to 0.91 V),
gate_loop at 0.06 V and a supply current of 4.5 to 7.4 mA. An eightfold branch
in operation was dropped as well, because its sink mirrors gate_n, which moves
by a thirtieth of the supply near 10 MHz, and cas_p then carried -24 dB.

The vcas filters have no capacitor of their own on the bias side, so the
generators charge only the 5 pF in the stages. The bypass is now released 0.46
to 0.79 us after the start of the 100 ns ramp, and at release every filtered line
is within 9 mV of its value at 1.6 us, gate_p within 0.6 mV (plain ngspice
transient of the whole circuit, schematic). The slowest nodes are then those of
the stages. At slow_cold vcas_cg is still 26 mV short at 0.8 us with the bypass
held, and x follows it through the gate feed of M1.
