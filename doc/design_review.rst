Design review
=============

The plan of SENBAL was reviewed before design work started, by reviewers who
had no part in it and who worked from the requirements and the plan alone.
Every finding below holds a failing case that they worked by hand. The table
gives the fix taken into the circuit and the run that covers it. A second
reading of the plan added the case C1 on cascode headroom.

The results of the first table are from the schematic of the first cut:
``signoff sim`` or ``signoff run`` on the transistor netlist with junction
areas and the estimated wire loads of ``circuits/wire_loads.spice``. The
later tables say for each figure whether it is from the schematic or from the
extracted core.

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


Measurements of the first cut and revised budgets
-------------------------------------------------

The first cut was measured at the corners (V1 to V11) and its budgets were
read again by hand (B1 to B5). Figures marked extracted come from the
``signoff run signoff/senbal.toml`` of the drawn core (commit of this round, run on the work tree before the clean-clone CI) (senbal_core extracted
with capacitance only, the rest schematic). Figures marked schematic come from
``signoff sim signoff/senbal.toml BENCH --schematic`` with no wire-load
estimate on the core nets, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 32 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - V1
     - The off range branches loaded both outputs and cost 1.3 to 1.5 dB at 2.4 GHz.
     - serious
     - Each low-range branch is shorter than its load by the switch Ron, so the switches are a third as wide (32 and 120 um).
     - sparam, schematic with estimates: range step at slow_hot 4.09 to 5.04 dB, gain there 10.25 to 10.84 dB. Extracted: range step 4.71 to 5.43 dB over the corners.
   * - V2
     - The output poles sat near the band edge, and M2C had been widened to slow cs_out down.
     - serious
     - M2C cut to 240 um, M1C to 40 um, smaller switches. M1C later went back to 60 um for the capacitance at node x.
     - sparam pole_cg_ghz and pole_cs_ghz at slow_hot: 2.70 and 2.92 GHz (schematic, ``signoff sim signoff/senbal.toml sparam --schematic --corner slow_hot``), 2.14 and 2.37 GHz (extracted, sign-off run), both after the node x change. The gain row holds (10.12 dB at slow_hot, extracted). The 3 GHz budget is open.
   * - V3
     - The followers lost 2.1 to 3.7 dB.
     - serious
     - Each follower sits in its own p-well with the body on the output, and the vfg replica likewise.
     - sparam, schematic: loss at 1 GHz 1.3 dB (tt) and 1.4 dB (slow_hot), 2.3 and 2.8 dB at 2.4 GHz.
   * - V4
     - Noise at slow_hot and 2.4 GHz summed to F = 3.90, with M2, M1 and the followers largest.
     - serious
     - Balance of the paths restored by the M2C headroom, sink degeneration, smaller off branches.
     - noise terms, extracted (sign-off run after the node x change). slow_hot 2.4 GHz: M2 0.85, followers 0.48, M1 0.33, R1 0.26, rest 0.21, Rb 0.20, R2 0.08, NF 5.37 dB. tt 1 GHz: M2 0.69, R1 0.21, Rb 0.20, followers 0.18, M1 0.14, R2 0.06, rest 0.05, NF 4.07 dB. Open.
   * - V5
     - cg_out and cs_out carried unequal ripple fractions (0.984 and 0.938 at tt).
     - serious
     - Bias redesign, vcas_cg source without cascode.
     - psrr, extracted (sign-off run after the node x change): fractions 0.985 and 0.967 at tt, 0.977 and 0.924 at slow_hot. Supply gain -25.6 dB at tt, -22.5 dB at slow_hot, -25.3 dB at fast_cold. Open.
   * - V6
     - C(x) was printed as the apparent capacitance at rfin.
     - moderate
     - sparam prints cx_node_ff from a current injected at x with rfin held, beside c_rfin_apparent_ff.
     - sparam, extracted: 684 fF at tt and 677 fF at slow_hot, beside c_rfin_apparent_ff. S11 at most -9.09 dB at every corner (extracted).
   * - V7
     - The IM3 slopes were 2.05 to 2.58, so the 0.95 GHz bin held more than the cubic product.
     - serious
     - A second record with the clock delayed 5 ns cancels the aggressor sideband, tones 13.7 dB or more below compression, slopes outside 3 plus or minus 0.5 refused.
     - pytest cases for the sideband and the slope. iip3, extracted: low range -2.40 dBm at worst (slow_cold), high range -7.35 dBm at worst (slow_hot).
   * - V8
     - Every bench reached its operating point through the transient fallback.
     - moderate
     - The bias converges by gmin stepping. The stability outputs are blocked by 1 uF.
     - No bench of the sign-off run prints the fallback note. Stability, extracted: K at least 266, abs(delta) at most 0.43.
   * - V9
     - CI took 26.8 min, with 2.5 us function runs.
     - moderate
     - The bias powers up within 1 us, the function bench runs 1 us and the startup bench 15 us.
     - The senbal configuration ran in 10.2 min wall on 8 cores, the core configuration in 24 s and the dc configuration in 15 s.
   * - V10
     - Mismatch moved every bias current by -26 to +23 %.
     - serious
     - Long-channel reference pair at 164 mV, larger mirror units, two-finger CS replica.
     - dc configuration, 20 samples at tt, schematic: rows spread_i1 and spread_i2 (within 5 %) met.
   * - V11
     - At slow_cold the bias started only after the ramp had ended.
     - serious
     - The start-up releases when both gate_n and cas_n are up.
     - startup, extracted: vdd_half_v 1.37 V at slow_cold (1.25 to 1.37 V over the corners), settle_us 0 at every corner.
   * - B1
     - Re(Zin) follows the resistor corner.
     - serious
     - Centred at tt, S11 budgeted at both ends.
     - sparam, extracted: rin_1ghz_ohm 48.2 at tt, 53.3 at slow_hot, 37.9 at fast_cold. S11 at 0.4 and 2.4 GHz within -9.09 dB at every corner.
   * - B2
     - C(x) budget of 0.58 pF (schematic) and 0.69 pF (extracted).
     - serious
     - Coupling capacitor cut to 3.4 pF.
     - core bench, extracted (``signoff sim signoff/core.toml core``, biased by the bias block): 649 fF at tt, 669 fF at fast_cold, after M1C was widened to 60 um and the M2 fingers narrowed to 11.5 um. The three attempts are in the note on the capacitance at node x.
   * - B3
     - Poles at or above 3 GHz at slow_hot, matched.
     - serious
     - As V2.
     - As V2. Open on the extracted core.
   * - B4
     - The noise budget binds at slow_hot and 2.4 GHz.
     - serious
     - As V4.
     - As V4.
   * - B5
     - Equal ripple fractions need a gate of M2 clean to -50 dB.
     - serious
     - Bias and vcas_cg changes.
     - psrr gate2_ripple_max_db, extracted: -39.4 dB at tt, -37.0 dB at slow_hot. op, schematic: M2C 136 mV above vdsat at slow_hot. Open.

Review of the topology changes
------------------------------

One reviewer read the requirements, the plan and the changed circuits (the
followers in their own p-wells with degenerated sinks, the shortened range
branches, the wider M2 and two-finger replica, the new bias) by hand, with no
simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - T1
     - The layout still held the sizes of the first cut, so LVS would fail.
     - serious
     - layout/core.tcl was redrawn with the new sizes.
     - signoff run signoff/core.toml: zero DRC errors, LVS match.
   * - T2
     - Without its cascode the vcas_cg source passes supply ripple (about -12 dB onto cg_out by hand).
     - serious
     - Kept, because the cascoded source was in triode at slow_hot and passed more.
     - psrr, schematic: slow_hot -21.9 dB against -20.6 dB with the cascode.
   * - T3
     - Multi-finger followers and sinks against nf=1 replicas may shift Vgs by up to 25 mV, which moves the degenerated sink current by about 10 %.
     - moderate
     - None needed: the multi-finger netlist was compared against the followers written unit by unit, one instance per finger (``make followers-units``, generated by ``python3 -m measure.units``).
     - make followers-units, schematic, third round: the follower current of the unit-by-unit netlist differs from the multi-finger netlist by -0.00 % at tt, -0.31 % at slow_hot, -0.43 % at slow_cold, +0.38 % at fast_cold and +0.27 % at fast_hot, and the outputs by 1.6 mV at most.
   * - T4
     - The degenerated sinks keep about 40 mV above vdsat, and less at slow_cold.
     - moderate
     - The sinks were redrawn with 10 um fingers (see the note on the follower sinks), and the project's rows headroom_sink_p and headroom_sink_n ask for 100 mV.
     - op bench (make review), schematic, third round: each sink keeps 118.8 mV (slow_hot) to 174.7 mV above vdsat at the five corners, over a degeneration drop of 96 mV (slow_cold) to 154 mV (fast_hot).
   * - T5
     - The p-well junction returns to the deep n-well at vdd, not to vss, and the vfg replica needs a third well.
     - minor
     - The p-well junction of each follower is returned to vdd in the wire loads of the top level (``wire_loads_top``), where the deep n-well of the p-well sits. The vfg replica MNfg keeps its body on its source, so it needs an isolated p-well of its own, a third well. The followers and the bias are not drawn, so that well stands in the schematic only, and its junction (on a filtered level) carries no estimate.
     - The sign-off run (``signoff run signoff/senbal.toml``, extracted core) carries the junction to vdd in every bench: supply gain -31.0 dB at tt and -26.0 dB at fast_hot, stability K at least 593.

Third round
-----------

The review ran the second-round design with the core extracted at the fifth
corner, fast_hot (ff, 1.71 V, 85 C, low resistors and capacitors), and split
its supply and noise paths (W1 to W5, ``signoff sim`` on one-change copies of
the circuits, outside the project). W4 and W5 used ideal sources and are kept
as what the third round started from. One reviewer then read the changed plan
(H1 to H4). The fixes are the circuits of the third round.

In the last column, "sign-off run" is ``signoff run signoff/senbal.toml`` on
this tree: the extracted core in every bench, five corners, and 20 fixed-seed
mismatch samples at tt. "op run" is the op bench of ``make review``
(``signoff sim signoff/dc.toml op`` at the five corners, schematic, because
capacitance-only extraction leaves the operating point unchanged).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case, as measured
     - Severity
     - Fix
     - Run that shows it, and result
   * - W1
     - At fast_hot constant-gm raised I2 to 10.2 mA (7.5 at tt). M2 and M2C kept 41 to 42 mV above vdsat, M2C's gds was 9.3 mS, Rout2/R2 3.8, and cs_out carried 0.79 of the supply ripple against 0.95 at cg_out: psrr -14.4 dB, gain 8.93 dB, NF 5.57 dB.
     - serious
     - A cascoded, degenerated pfet bleed (MB at L 0.2 um over 90 ohm, MBC in its own n-well on its source) delivers a third of I2 into d2, so M2C carries two thirds; M2C is 300 um at L 0.25 um; the replica carries the same bleed ratio.
     - op run: at fast_hot I2 is 10.33 mA, M2 keeps 153 mV and M2C 244 mV above vdsat, M2C's gds is 2.37 mS (1.08 at tt). Sign-off run at fast_hot: supply gain -26.0 dB, gain 11.02 dB, NF 5.30 dB; cs_out carries 0.918 and cg_out 0.979 of the ripple at the 26.6 MHz peak, Rout2/R2 11.2 there.
   * - W2
     - The supply paths at slow_hot: core path -27.1 dB, bias path -28.5 dB, with ics the largest line, then vcas_cs. With all six lines held clean, -26.8 dB at slow_hot and -15.4 dB at fast_hot, so the core path came first.
     - serious
     - Core path: M1 and M1C at L 0.18 um (see the note on the common-gate stage at fast_hot), 44 fF on the bleed source, equal ripple fractions taken from the d2 pole. Bias path: every line filtered (vcas_cg 200 kohm, vcas_cs 100 kohm, vbleed and vbleed_cas 400 kohm), the gate feeds of M1 and M2 at 100 kohm, and the gates of the line sources filtered to vdd (see the note on the bias path through the line sources).
     - Sign-off run: supply gain -31.0 dB at tt, -27.5 dB at slow_hot, -29.4 dB at slow_cold, -30.6 dB at fast_cold, -26.0 dB at fast_hot; -30.2 dB in the worst of the 20 samples. The row psrr (-25 dB) holds at five corners; the -30 dB target of the third round is missed at slow_hot, slow_cold and fast_hot and stands in the pending list.
   * - W3
     - Noise levers at slow_hot, each alone: the off-range branches cost 0.2 dB, the extraction 0.4 dB; Rb 340 ohm with M1 wider 0.18 dB; gm2 +20 % or twice the follower current 0.06 to 0.16 dB for 3 to 10 mW.
     - serious
     - The branches are replaced by tapped loads. Rb is 260 ohm with icg at nine units, because at 340 ohm M1 kept 41 mV at fast_hot (N5). The follower current and gm2 stay, for the power row.
     - Sign-off run: NF 4.51 dB at tt, 3.86 dB at slow_cold, 4.03 dB at fast_cold, 5.39 dB at slow_hot and 5.30 dB at fast_hot. The row nf_high misses at the hot corners after three attempts on the drawn core (note: Noise figure of the drawn core) and stands in the pending list.
   * - W4
     - Premise check with an ideal bleed of half of I2 and 10 uS: headroom, gain and range step came back; the supply gain and the NF needed other levers; an uncascoded bleed (0.5 mS) made cs_out carry more ripple than the supply.
     - serious
     - Recorded as the starting point. The bleed built is cascoded and carries a third of I2, which leaves cs_out near 0.76 V at fast_hot (note: Bleed gate levels and output conductance).
     - op run: bleed output conductance 37 uS at tt, 23 uS at slow_hot, 75 uS at fast_hot, computed from the operating point of MB, MBC and Rdb.
   * - W5
     - All levers stacked with the ideal bleed: 4.79 to 4.86 dB at slow_hot, up to 5.25 dB at fast_hot at 0.4 GHz (M2's flicker 0.37 of 1.20); the bleed raised I2 by 6 to 12 % because the replica did not see d2 rise.
     - serious
     - Recorded as the starting point. The replica M2R carries the bleed ratio (a slice of the bleed under an eighth of M2C), so d2r follows d2. M2 stays at L 0.15 um, because a longer channel did not lower its noise at 0.4 GHz (N6).
     - op run over the 20 samples at tt: I2 from 7.20 to 7.71 mA around 7.50 mA (row spread_i2); at fast_hot 10.33 mA. Sign-off run at fast_hot: NF 5.30 dB over the band, 5.20 dB at 2.4 GHz.
   * - H1
     - An uncascoded bleed (0.36 to 0.85 mS) lifts the cs_out ripple fraction by 4.5 to 10.5 %.
     - serious
     - The bleed is cascoded (W1).
     - op run: bleed output conductance 23 uS (slow_hot) and 75 uS (fast_hot), 0.004 and 0.011 of 1/R2. Sign-off run, fractions at the peak of the supply gain: slow_hot (1 GHz) cg_out 0.895, cs_out 0.846, Rout1/R1 8.5, Rout2/R2 5.5; fast_hot (26.6 MHz) 0.979, 0.918, 46.6 and 11.2.
   * - H2
     - DC-coupled followers would move the outputs by about 0.25 V between the ranges and leave the mixer switches 0.19 to 0.28 V of overdrive.
     - serious
     - The followers stay AC-coupled.
     - op run: the outputs sit at 0.31 V (slow_cold) to 0.48 V (fast_hot), equal in both ranges within 0.1 mV; every mixer switch has 472 mV (fast_hot) to 688 mV (fast_cold) of Vgs - Vth in both ranges.
   * - H3
     - Series halves with a 9 % Ron give a 5.33 dB step at tt and about 4.84 dB at slow_hot at 1 GHz.
     - serious
     - Each load is two series parts in one array with a tap (R1 of 4 parallel units at vdd over 5 at the tap, 495 ohm; R2 of 13 over 16, 153 ohm), the vdd-side part shorted by a pfet in the low range.
     - Sign-off run: range step 5.25 dB at tt, 4.92 dB at slow_hot, 5.09 dB at slow_cold, 5.44 dB at fast_cold, 5.10 dB at fast_hot; CG and CS steps 4.84 and 5.00 dB at slow_hot, 5.47 and 5.43 dB at fast_cold. The row (4.5 to 7.5 dB) holds; the 5.0 dB target misses at slow_hot.
   * - H4
     - M2C at half current and full width puts the d2 pole at 7 to 10 GHz and adds 4.5 to 9 degrees of phase error.
     - serious
     - M2C at two thirds of I2, 300 um at L 0.25 um; longer cascodes matched the phase better but cost 0.2 to 0.4 dB of NF (note: Noise figure of the drawn core).
     - Sign-off run: phase error 8.1 degrees at tt, 6.7 at slow_hot, 8.6 at slow_cold, 8.3 at fast_cold, 7.4 at fast_hot; poles of d1 and d2 7.0 and 7.1 GHz at slow_hot, 10.0 and 9.7 GHz at tt, 12.9 and 13.3 GHz at fast_cold, 8.7 and 8.4 GHz at fast_hot.

Review of the third-round change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One reviewer read the requirements, the plan and the third-round change by
hand, with small ngspice runs of single kit devices, before the blocks were
sized. It ran no project bench and no extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Run that shows it, and result
   * - N1
     - The bleed gate lines could not be made at 1.71 V: MB at L 0.5 um needs a Vsg of 1.19 to 1.27 V at slow_cold, so vbleed_cas would have to sit below vss.
     - serious
     - MB at L 0.2 um over 90 ohm, MBC in its own n-well on its source (about 80 mV less Vsg), vbleed from a cascoded third of a slice, vbleed_cas from a third of an MBC slice (note: Bleed gate levels and output conductance).
     - op run: MB keeps 118 to 186 mV and MBC 423 to 904 mV above vdsat at the five corners (rows headroom_mb and headroom_mbc, at least 100 mV).
   * - N2
     - The bleed's capacitance at d2 is vdd-referenced and passes 0.10 to 0.12 more ripple to cs_out than to cg_out at 1 GHz.
     - serious
     - 44 fF from the bleed source to vss shunts the ripple that Rdb passes to MB above 0.3 GHz.
     - Sign-off run at slow_hot, 1 GHz (the peak): cg_out 0.895 and cs_out 0.846, 0.049 apart; supply gain -27.5 dB. The fractions still part by 0.03 to 0.06 at the peak at every corner.
   * - N3
     - The bleed noise at 2.4 GHz reads 23 to 50 mS times 4kT, because MB's gate capacitance shunts its degeneration.
     - serious
     - MB at L 0.2 um in strong inversion, a third of I2.
     - Sign-off run: the bleed term (MB, MBC, Rdb) of the noise factor is 0.087 at slow_hot and 0.077 at fast_hot at 2.4 GHz.
   * - N4
     - Bypass switches chosen by the line's reference never conduct; the lines would settle through their own RC, up to 2 us.
     - serious
     - Each switch is chosen by its line's level (pfets near 1.1 to 1.6 V, nfets near 0.1 to 0.7 V, a transmission gate on the M2 gate line near 0.85 V), and the release comes from a detector of half the supply against gate_n and a 290 kohm, 2 pF timer (note: Release of the filter bypass).
     - Sign-off run: the bypass releases at 8.6 to 9.7 us (1.62 to 1.65 V) of the 10 us ramp and at 0.45 to 0.77 us of the 100 ns ramp; the CG current settles within 0.61 us of the 100 ns ramp (row startup_fast) and the function row holds at every corner. op run: every bypass switch sits at least 679 mV under its threshold in operation (row bypass_released).
   * - N5
     - Rb 340 ohm with one more icg unit leaves the CG stack 31 mV at fast_hot, and raising vcas_cg puts its source in triode.
     - serious
     - Rb 260 ohm, icg at nine units, M1 76 um and M1C 64 um at L 0.18 um (note: Common-gate headroom and node x ripple at fast_hot).
     - op run: M1 keeps 100.3 mV (fast_hot) to 199 mV and M1C 228 to 791 mV above vdsat (rows headroom_m1 and headroom_m1c).
   * - N6
     - A longer M2 does not cut its noise at 0.4 GHz and costs C(x).
     - serious
     - The length lever is dropped; M2 stays 276 um at L 0.15 um.
     - Sign-off run: NF at fast_hot 5.30 dB over the band against 5.20 dB at 2.4 GHz. signoff run signoff/core.toml: cx_node 587 fF (tt) to 610 fF (fast_hot) against at most 690 fF.
   * - N7
     - With the bleed's capacitance the d2 pole falls to 9.3 to 9.6 GHz at slow_hot.
     - moderate
     - Measured as H4.
     - Sign-off run: d2 pole 7.1 GHz at slow_hot, phase error at most 8.6 degrees.
   * - N8
     - At fast_hot Rout2 is 41 to 46 R2 against the plan's 50 R2.
     - minor
     - None: the two-sided fraction rule judges the supply path.
     - Sign-off run: Rout2/R2 at 1 MHz is 9.9 at fast_hot and 20 to 32 elsewhere, below 50 at every corner; the ripple fractions at the peak differ by 0.03 to 0.06 (H1).
   * - N9
     - One more icg unit with M1 5 % wider puts Re(Zin) near 47.6 ohm.
     - minor
     - icg at nine units; the match is set by Rb and M1's width.
     - Sign-off run: S11 at most -9.69 dB (fast_cold) in the high range.
   * - N10
     - A single MOS instance wider than about 1010 um finds no model bin.
     - minor
     - No instance is wider than 384 um (MBC).
     - Every bench of the sign-off run parses without a model error.

Crossings
---------

The shortest bench of each block was run once, outside CI, at the crossings of
the corner ranges that the locked corners leave out (``make crossings``, third
round): slow_cold_passives_low (ss, 1.71 V, -40 C, low resistors and
capacitors) and fast_cold_passives_high (ff, 1.89 V, -40 C, high resistors and
capacitors). The crossing fast_hot_low of the second round (ff, 1.71 V, 85 C)
is now the locked corner fast_hot and was dropped. The op, sparam and startup
benches ran on the schematic with no wire-load estimate on the core; the psrr
bench ran with the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_passives_low
     - fast_cold_passives_high
   * - Gain, high range
     - 13.30 dB
     - 14.93 dB
   * - S11, high range
     - -9.76 dB
     - -11.88 dB
   * - Range step
     - 5.40 dB
     - 5.76 dB
   * - Phase error
     - 5.0 deg
     - 8.6 deg
   * - Supply gain (extracted)
     - -33.5 dB
     - -30.2 dB
   * - M1, M1C, M2, M2C above vdsat
     - 201, 547, 165, 624 mV
     - 165, 905, 125, 978 mV
   * - MB, MBC, sink above vdsat
     - 83, 776, 123 mV
     - 202, 986, 167 mV
   * - Largest drive of a bypass switch in operation
     - -787 mV
     - -759 mV
   * - Supply current
     - 16.8 mA
     - 11.3 mA
   * - Release of the bypass, 10 us and 100 ns ramps
     - 9.88 us (1.69 V), 0.52 us
     - 8.46 us (1.60 V), 0.65 us
   * - CG current settled after 90 % of the 100 ns ramp
     - 0.41 us
     - 0.43 us

Every block works at both crossings, and the supply gain meets the -25 dB row
and the -30 dB target at both. MB keeps 83 mV above vdsat at
slow_cold_passives_low, under the 100 mV that its row asks at the locked
corners. The cause was not analysed in this round; the crossing gates nothing,
and the figure is recorded here and in the pending list.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - cs_cascode_level
     - The CS cascode gate of the core wired to vcas_cg in the top assembly.
     - Row headroom_m2c of the dc configuration (-55 mV at slow_hot).
   * - switch_branches
     - The two range switch drains swapped onto each other's branch in the layout.
     - LVS of the core configuration.
   * - vcas_cg_bypass_gate
     - The bypass switch of the vcas_cg filter gated by bypass instead of bypass_n, so the pfet is on once the start-up releases and shorts the 200 kohm filter.
     - Row bypass_released of the dc configuration (``signoff run signoff/dc.toml``, schematic).
   * - outn_coupling_cap
     - The coupling capacitor of the outn follower drawn at the size of a mixer-load capacitor (6.93 um square, 100 fF) in place of 22.21 um square (1 pF).
     - Row gain_high of the senbal configuration (``signoff run signoff/senbal.toml``, extracted core, 9.60 dB at tt and 8.72 dB at slow_hot against at least 10 dB). The model bench carries it, as below.

The fault outn_coupling_cap lets the follower gate divide the common-source
signal down, so the two paths no longer add equally at the output. The model
bench was run at tt on this tree and on a copy with the fault's patch applied
(``signoff sim signoff/senbal.toml model --corner tt``, extracted core). The
fitted parameters and the printed figures move as follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - As designed
     - With the fault
   * - Fitted gain, high and low range
     - 10.87 and 5.73 V/V
     - 9.62 and 4.98 V/V
   * - Fitted poles, high range
     - 2.97 and 7.07 GHz
     - 2.70 and 8.07 GHz
   * - Fitted output resistance, high and low range
     - 43.2 and 42.1 ohm
     - 51.3 and 50.2 ohm
   * - Fitted v_limit, high and low range
     - 93.9 and 141.8 mV
     - 97.5 and 142.0 mV
   * - Model gain at 1 GHz, high and low range
     - 14.20 and 8.99 dB
     - 12.98 and 7.70 dB
   * - Model IIP3, high and low range
     - -4.88 and -1.23 dBm
     - -4.57 and -1.22 dBm
   * - Model supply gain, largest from 1 MHz to 1 GHz
     - -25.5 dB
     - -4.1 dB
   * - Model S11 at 2.4 GHz, high range
     - -10.17 dB
     - -10.16 dB
   * - Model gain error against the transistors
     - 0.052 dB
     - 0.026 dB

The input match is unchanged, because the fault lies behind the core. The
supply gain rises by 21 dB, because at tens of megahertz the small capacitor
no longer holds the outn follower gate to cs_out, and the gate follows its
bias line instead. The transistor record of the same run peaks at the same
-4.1 dB (at 26.7 MHz), so the row psrr fails with the fault as well. That row is already
missed on the design and stands in the pending list, so the fault is declared
against gain_high alone.
