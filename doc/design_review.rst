Design review
=============

The plan of SENBAL was reviewed before design work started, by reviewers who
had no part in it and who worked from the requirements and the plan alone.
Every finding below holds a failing case that they worked by hand. The table
gives the fix taken into the circuit and the run that covers it. A second
reading of the plan added the case C1 on cascode headroom.

Every result here is from the schematic: ``signoff sim`` or ``signoff run``
on the transistor netlist with junction areas and the estimated wire loads of
``circuits/wire_loads.spice``. Corner figures come from the ``signoff run`` of
these circuits, op figures from ``make review``. No figure is from an
extracted layout yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - The gm targets assumed 11 to 12 S/A, which nfet_01v8 at L 0.15 um does not reach, so Rin, gain and noise figure missed by hand calculation.
     - serious
     - Sized from gm/Id, gds and Cgg sweeps of the kit devices. M1 is 100 um at 11 uA/um (1.1 mA), M2 is 260 um at 31 uA/um (8.1 mA), and Rb is 270 ohm.
     - op bench (make review) at tt and slow_hot, schematic. M1: gm 14.5 and 12.6 mS, gmb 2.06 and 1.97 mS, gds 1.51 and 1.07 mS, Cgg 75 and 73 fF. M2: gm 67.3 and 58.0 mS, gmb 12.2 and 11.6 mS, gds 8.2 and 6.0 mS, Cgg 208 and 203 fF. One follower unit of 13: gm 1.85 and 1.62 mS, gmb 0.20 and 0.21 mS, Cgg 4.5 fF. The gain row is missed at tt, slow_hot and slow_cold and the noise row at slow_hot (see the results in the README).
   * - R2
     - Supply ripple did not reach both drains alike, so the supply gain was -11 to -16 dB against -25 dB.
     - serious
     - Both stages are cascoded, with vss-referenced, filtered cascode gates. A 5 pF bypass sits on each cascode gate and each replica node, M2C runs at L 0.3 um, and the gate feed of M2 is 20 kohm.
     - psrr bench, schematic: -25.3 dB at tt with ripple at cg_out, cs_out and x of -0.14, -0.55 and -39.2 dB. The row is missed at slow_hot (-20.5 dB) and fast_cold, and in 8 of the 20 mismatch samples (worst -16.3 dB). Open.
   * - R3
     - With Rout comparable to R, halving the loads gave a 4.1 to 4.6 dB step and CG and CS gains 1.3 dB apart in the low range.
     - serious
     - Cascodes raise Rout far above R. Every load is built of one 1300 ohm unit, and the switch widths follow R1/R2.
     - sparam bench, schematic: range step 4.82 dB at tt, low-range CG and CS gains 4.70 and 5.00 dB. The step falls to 3.98 dB at slow_hot, where M2C is near triode. The crossings ff, 85 C, 1.71 V and ss with low resistors are not run yet. Open.
   * - R4
     - C(x) was about 0.7 to 0.8 pF with the Miller term and bottom plates, so S11 at 2.4 GHz reached -7.6 dB at slow_hot.
     - moderate
     - The input bottom plates sit on rfin and the coupling bottom plates on the gate of M2, whose cascode removes most of the Miller term.
     - sparam bench, schematic: S11 at 2.4 GHz -8.92 dB at tt, worst S11 -8.66 dB (high range) and -8.59 dB (low range) at fast_cold, all within the row. C(x) from the input admittance is 964 fF at tt, above the 0.75 pF budget. Not yet run on an extracted core.
   * - R5
     - cg_out carried about 113 fF, which put the poles near 3.9 GHz and the phase error at 2.4 GHz near 13 degrees.
     - moderate
     - No MIM trim is used. M2C at L 0.3 um and 360 um carries enough drain capacitance to bring the cs_out pole down to the cg_out pole.
     - sparam bench, schematic, untrimmed: phase error 5.0 degrees at tt and at most 6.86 degrees at slow_cold. There is no trim to remove. Not yet run on an extracted core.
   * - R6
     - The follower gates sat at vdd, which left the mixer switches under 0.1 V of overdrive.
     - moderate
     - The follower gates take vfg, a vss-referenced, filtered level near 1.27 V, so the outputs sit at 0.31 to 0.41 V.
     - op bench, schematic: every switch has 551 mV of Vgs - Vth and 107 ohm at slow_cold, and 698 mV and 52 ohm at fast_cold.
   * - R7
     - An open range pin came up in the low range, because the gate capacitance charged the filter capacitor to vss.
     - moderate
     - The filter capacitor returns to vdd, and a weak pfet (W 0.42 um, L 8 um) pulls the node up.
     - function bench with the pin to vss through 1 Gohm (make review), schematic: 13.38 dB at tt and 14.03 dB at slow_cold, equal to the driven high range of the sign-off run (13.38 and 14.03 dB).
   * - R8
     - The upper IM3 product at 1.10 GHz lies on the comb of the 100 MHz aggressor, so IIP3 could read 4 dB wrong.
     - moderate
     - IM3 is read at 0.95 GHz, and the tones-off floor is printed. The rail ripple also mixes the 1.05 GHz tone onto 0.95 GHz, so the tone levels were raised (-24 and -30 dBm high range, -20 and -26 dBm low range).
     - The pytest case with a 100 MHz comb passes its 0.2 dB bound, and the same case shows the 1.10 GHz product more than 1 dB wrong. iip3 bench, schematic: the low-range row is met at every corner (worst -0.91 dBm at fast_cold). The sideband error, taken at tt on an earlier draft of these circuits against an iip3 run with the aggressor stopped, was 0.27 dB (high) and 0.23 dB (low). An exact separation is not built.
   * - R9
     - An ngspice port keeps its 50 ohm at DC, which biased the followers at six to seven times their current in the stability bench.
     - moderate
     - Each output port is DC-blocked in the stability bench by 1 uF. The operating point is found by gmin stepping, so the blocks are open at DC, and 1 uF is 0.16 ohm at 1 MHz.
     - signoff sim of the stability and sparam benches at the four corners, schematic: follower current 2.637 mA and output DC 0.391 V in both at tt, equal in both benches at every corner. K is at least 471 and abs(delta) at most 0.46 from 1 MHz to 10 GHz at every corner.
   * - C1
     - One vcas could not keep both cascodes saturated at 1.71 V and 85 C, because the source of M1 sits at 0.3 to 0.4 V and that of M2 at ground.
     - serious
     - The bias gives the CS cascode its own lower level, vcas_cs, set by a diode on 5.4 kohm from four 12.5 uA units.
     - op bench, schematic: at slow_hot M2 keeps 121 mV and M2C 39 mV above vdsat, M1 124 mV and M1C 465 mV. The case is kept as the rows headroom_m1, headroom_m1c, headroom_m2 and headroom_m2c (at least 50 mV at every corner) of the project's configuration. M2C misses at slow_hot, which also costs the range step, psrr and noise rows there. Open.
