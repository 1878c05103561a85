Supply rejection at slow_hot and in mismatch
============================================

The differential supply gain rests on cg_out and cs_out carrying equal
fractions of the rail ripple. At slow_hot cs_out carries less. In the psrr
bench (signoff sim, schematic) the fractions at 1 MHz read 0.975 at cg_out and
0.924 at cs_out. Two paths lower the cs_out fraction. M2C runs near its vdsat
at 1.71 V and 85 C, and the gate of M2 carries -37 dB of the supply, which the
common-source gain of 6.5 multiplies. Above a few MHz that gate follows node
x, and x carries the ripple of the M1 gate level icg (-30 dB near 3 MHz) and
of vcas_cg.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Supply gain, slow_hot
   * - 1
     - Bias redesign: long-channel reference, cascoded mirror units with
       70 mV of margin, 8 pF on gate_p, 10 kohm gate feed of M2
     - -20.65 dB (schematic, first core), -20.6 dB (schematic, new core)
   * - 2
     - M1C at L 0.3 um and 80 um, for a higher gm/gds against the cg_out
       ripple at the drain of M1. Not kept, because the cg_out pole fell and
       the phase error rose to 14.7 degrees
     - -21.1 dB (schematic)
   * - 3
     - The vcas_cg source without its pfet cascode, because level_cg sits
       within 0.25 V of the supply at slow_hot and the cascoded pair was in
       triode (vcas_cg carried -14.8 dB of the supply at 1 MHz)
     - -21.9 dB (schematic), -22.1 dB (extracted)

A fourth change, 40 mV off vcas_cs to give M2C more of the headroom, left
slow_hot at -21.9 dB and cost 0.4 dB at tt, so it was not kept. The mismatch
run at tt (extracted, 20 samples) reads -24.0 dB at worst, with 9 samples
above -25 dB, because the wider M2 multiplies the gate ripple by more than the
first core did. The row needs the gate level of M2 clean to -50 dB at the
replica, which the bias does not give yet.

After the node x change (M1C 60 um, M2 fingers 11.5 um), the sign-off run of
``signoff/senbal.toml`` (extracted) reads -22.5 dB at slow_hot and -25.3 dB at
fast_cold, and the mismatch run -24.4 dB at worst, with 3 of 20 samples above
-25 dB.
