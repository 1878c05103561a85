Start-up released before the cascodes conducted
===============================================

The first start-up of the redesigned bias pulled gate_p down until gate_n
rose. In a plain ngspice transient of the whole circuit without the aggressor
(10 us supply ramp, slow_cold, schematic) it released at 7.5 us, with gate_n
at 0.91 V while cas_n was still at 0.21 V. MN3 was off, so gate_n floated high
on the current of MP1, and the loop stayed near zero current. The CG current
reached half its final value only at 15 us, after the ramp had ended.

The sense now puts MS2 (gate on gate_n) in series with MS2C (gate on cas_n), so
the start-up holds until the cascodes conduct as well. Two other start-ups were
tried and dropped, because the operating point at slow_cold (plain ngspice,
schematic) found a second stable state at low current with each of them:

* a servo that backed MS3 off once a pfet copy of the loop carried a set
  current, which held I1 at 0.011 mA
* MS3 switching gate_p to gate_n instead of vss, which held I1 at 0.094 mA

With the series sense, the start-up bench reads half the CG current at 1.338 V
of the rising supply at slow_cold (signoff sim startup, schematic).
