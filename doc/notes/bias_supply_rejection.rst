Supply rejection of the redesigned bias
=======================================

The first sizing of the redesigned bias passed more supply ripple than the
bias it replaced. In a plain ngspice .ac on the supply of the whole circuit at
tt (schematic), icg carried -29.2 dB of the supply at 3.2 MHz against
-33.5 dB before, and x -36.2 dB against -39.4 dB. The pfet units sat only 20 mV
above vdsat (gm/gds 11), so MP1 and MP2 drifted apart with the supply, and the
bypass of gate_p had been left out for speed. Rpt now holds every unit 70 mV
above vdsat at tt (gm/gds 47), and gate_p has its bypass again.

The psrr bench then still read -19.1 dB at slow_hot against -20.5 dB before,
with its peak near 7 MHz (plain ngspice runs of the bench deck, schematic). A
4.9 kohm gate feed of M2 had let the ripple of ics reach the gate up to
6.5 MHz. The feed is now 10 kohm and the bypass of gate_p 8 pF. The results
below compare the sign-off runs (signoff sim psrr, schematic) with the first
bias in plain ngspice runs of the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply gain, first bias
     - Supply gain, redesign
     - Ripple at the gate of M2, redesign
   * - tt
     - -25.35 dB
     - -26.59 dB
     - -39.1 dB
   * - slow_hot
     - -20.53 dB
     - -20.65 dB
     - -34.2 dB
   * - slow_cold
     - -26.49 dB
     - -27.61 dB
     - -38.0 dB
   * - fast_cold
     - -23.68 dB
     - -25.99 dB
     - -39.8 dB

In the 20 mismatch samples at tt the worst supply gain is now -25.87 dB.

The gate of M2 stays far from its -50 dB budget, and the bias is not the
limit. Above a few MHz the gate follows x through the coupling capacitor, and
x carries the ripple of the core itself. With an ideal, clean bias, x carried
-44 dB from DC to 10 MHz at tt (plain ngspice .ac, schematic), because the
cascode M1C at L 0.15 um passes the ripple of cg_out to the drain of M1 at
-26 dB. At slow_hot, vcas_cg also sits within 0.24 V of the supply, so its
source runs out of headroom and passes -13 dB of the supply. Near 1 MHz x then
carries about 4 dB more ripple there than with the first bias, whose wider
pfet units had a lower vdsat.
