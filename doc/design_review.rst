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
     - None yet.
     - sparam and stability print the follower current: 2.71 mA at tt, equal in both benches. Not compared against a unit-by-unit netlist.
   * - T4
     - The degenerated sinks keep about 40 mV above vdsat, and less at slow_cold.
     - moderate
     - None yet.
     - Not run: the op bench prints one sink but not its margin against the degeneration.
   * - T5
     - The p-well junction returns to the deep n-well at vdd, not to vss, and the vfg replica needs a third well.
     - minor
     - None yet.
     - Not run.

Crossings
---------

The shortest bench of each block was run once, outside CI, at three crossings
of the corner ranges (``make crossings``) after the node x change:
fast_hot_low (ff, 1.71 V, 85 C), slow_cold_passives_low (ss, 1.71 V, -40 C,
low resistors and capacitors) and fast_cold_passives_high (ff, 1.89 V, -40 C,
high resistors and capacitors). The op, sparam and startup benches ran on the
schematic with no wire-load estimate on the core. The psrr bench ran with the
extracted core, because it probes the gate of M2 by its extracted name.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_hot_low
     - slow_cold_passives_low
     - fast_cold_passives_high
   * - Gain, high range
     - 11.12 dB
     - 12.17 dB
     - 13.97 dB
   * - S11, high range
     - -10.95 dB
     - -9.51 dB
     - -11.80 dB
   * - Range step
     - 5.09 dB
     - 5.21 dB
     - 5.83 dB
   * - Phase error
     - 6.1 deg
     - 6.3 deg
     - 8.3 deg
   * - Supply gain (extracted)
     - -19.0 dB
     - -23.6 dB
     - -25.9 dB
   * - M1, M1C, M2, M2C above vdsat
     - 134, 437, 58, 135 mV
     - 129, 695, 102, 457 mV
     - 154, 1005, 83, 823 mV
   * - Supply current
     - 16.9 mA
     - 16.2 mA
     - 10.8 mA
   * - Supply at half bias current
     - 1.26 V
     - 1.42 V
     - 1.34 V

Every block works at the crossings. The supply gain misses -25 dB at
fast_hot_low and slow_cold_passives_low, which is listed in the pending list.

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
