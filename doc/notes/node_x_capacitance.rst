Capacitance at node x
=====================

Node x loads the input match through the input capacitor, so the core alone
must show at most 690 fF from x to ground over the band (extracted). The core
bench (`signoff sim signoff/core.toml core`) read 686 fF at tt, 775 fF at
slow_hot, 799 fF at slow_cold and 687 fF at fast_cold (extracted), and 594,
671, 696 and 596 fF on the schematic (`--schematic`). Every corner peaks at
0.4 GHz.

What makes up the capacitance
-----------------------------

The split below puts a 0 V source in each branch at x in a copy of the core
bench deck (ngspice, extracted core, 0.4 GHz). The input capacitor's own
branch is left out, as in the bench. The range switches do not touch x, and
with the range pin high they are off.

.. list-table:: C at node x by branch, fF (extracted, first core)
   :header-rows: 1

   * - Branch
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - M1 (Cgs, source junction, channel to d1)
     - 181
     - 262
     - 278
     - 177
   * - Cc with the gate of M2 behind it
     - 458
     - 461
     - 470
     - 462
   * - Wiring from x to g2, beside Cc
     - 20
     - 18
     - 19
     - 23
   * - Wiring and top plates from x to vss
     - 25
     - 25
     - 25
     - 25
   * - Wiring from x to d1
     - -10
     - -4
     - -5
     - -10
   * - Rb and other wiring
     - 12
     - 13
     - 13
     - 11
   * - Sum
     - 686
     - 775
     - 800
     - 688

On the schematic the same split reads M1 162, Cc 425 and Rb 6 fF at tt, and
M1 253, Cc 435 and Rb 7 fF at slow_cold. The layout adds 18 to 25 fF to M1,
33 to 35 fF to the Cc branch (bottom plates and wiring on g2) and 41 to 44 fF
of wiring at x. Part of the M1 share is junction, because each 5-finger half
of M1 has an outer source strip on x, which gives 19.4 um2 against the 14.5
um2 of the schematic.

The slow corners read high because of how the bench biases the core. It feeds
the tt currents (icg 112.5 uA, ics 312.5 uA) and holds vcas_cg at 1.40 V and
vcas_cs at 1.18 V at every corner. At slow_cold the high resistor corner lifts
V(x) = I1 Rb from 0.305 to 0.337 V, and the slow nfet lifts the Vgs of M1C, so
d1 falls from 0.497 to 0.430 V. M1 is left with a Vds of 91 mV against a vdsat
of 92 mV (109 against 131 mV at slow_hot). Near triode its channel ties the
capacitance at d1 to x, and the M1 branch grows by about 95 fF over tt. The
high MIM corner adds about 12 fF to the Cc branch. In the whole circuit the
bias lowers I1 to 0.81 mA at slow_cold and moves vcas_cg with the corner, so
M1 keeps 100 mV above vdsat (`signoff sim signoff/dc.toml op`, schematic) and
the sparam bench reads 676 fF at x at slow_cold (extracted).

Note that the bench's ics of 312.5 uA is 25 units, while the bias now feeds 50
units to the two-finger replica of M2. M2 therefore runs at 3.75 mA in the
core bench instead of 7.5 mA. Its Cgg there is 243 fF at tt against 258 fF at
7.5 mA in the op bench.

Attempts
--------

Each attempt changed device sizes in the schematic and the same sizes in
`layout/core.tcl`, followed by `make layout`. The C at x figures of this
section come from the core bench as it was then, with fixed tt bias and ics at
312.5 uA (see `Bench correction`_). The C at x figures come from
`signoff sim signoff/core.toml core` at the four corners, extracted and with
`--schematic`. The other figures are extracted (`signoff sim
signoff/senbal.toml sparam` at tt, slow_cold and slow_hot, and `noise` at
slow_hot) or schematic (`signoff sim signoff/dc.toml op` at slow_hot and tt).

.. list-table:: Figures per attempt
   :header-rows: 1

   * - Figure
     - First core
     - 1
     - 2
     - 3
   * - C at x, tt / slow_hot / slow_cold / fast_cold, extracted (fF)
     - 686 / 775 / 799 / 687
     - 678 / 698 / 726 / 687
     - 606 / 642 / 668 / 612
     - 622 / 659 / 684 / 629
   * - The same, schematic (fF)
     - 594 / 671 / 696 / 596
     - 587 / 604 / 632 / 596
     - 516 / 547 / 572 / 523
     - 531 / 562 / 588 / 538
   * - Smallest gain, high range (dB, slow_hot)
     - 10.49
     - 10.14
     - 9.97
     - 10.12
   * - Largest S11, high range (dB, slow_hot)
     - -9.22
     - -9.47
     - -10.08
     - -9.92
   * - Range step (dB, slow_hot)
     - 4.91
     - 4.82
     - 4.86
     - 4.88
   * - Phase error (degrees, slow_cold)
     - 6.22
     - 11.26
     - 9.93
     - 9.51
   * - cg_out pole (GHz, slow_hot)
     - 2.30
     - 1.99
     - 2.08
     - 2.14
   * - Largest noise figure (dB, slow_hot)
     - 5.31
     - 5.32
     - 5.37
     - 5.37
   * - Vds less vdsat of M1 / M2 (mV, worst of slow_hot and tt)
     - 91 / 92
     - 154 / 92
     - 130 / 82
     - 131 / 84

Attempt 1 widened M1C from 40 to 80 um (8 fingers of 10 um) and M1RC from 4
to 8 um, so that d1 sits higher and M1 leaves triode at the slow corners. M1's
branch fell by 60 to 65 fF at slow_hot and slow_cold, but 726 fF remained at
slow_cold. The drain of M1C doubled on cg_out, the cg_out pole fell to 1.99 GHz
at slow_hot, and the phase error reached 11.3 degrees at slow_cold, above its
10 degree row. It was not kept.

Attempt 2 took M1C to 60 um (6 fingers of 10 um, M1RC 6 um) and narrowed the
fingers of M2 from 13.5 to 11 um (264 um, M2R two 11 um fingers), which lowers
the gate capacitance behind Cc. The row was met at every corner with 668 fF at
worst. The gain of the common-source path fell by 0.9 dB at slow_hot, because
gm2 follows the square root of its width at a fixed current, and the smallest
gain there fell to 9.97 dB, below its 10 dB row. The 6-finger M1C also splits
into two 3-finger halves, each with an outer drain strip on cg_out (12.8 um2
extracted). It was not kept.

Attempt 3 draws M1C as 4 fingers of 15 um (60 um), so both 2-finger halves keep
their drains inside (9.9 um2 on cg_out against 12.8 um2), and takes the M2
fingers to 11.5 um (276 um, M2R two 11.5 um fingers). gm2 reads 65.6 mS at tt
against 71.4 mS before (`signoff sim signoff/dc.toml op`, schematic). At
slow_cold the M1 branch reads 223 fF and the Cc branch 412 fF (split deck,
extracted). The row is met at every corner with 684 fF at worst.

Result
------

Attempt 3 is kept. Besides the benches above, it was run with `signoff run
signoff/core.toml` (DRC and LVS clean, planted layout fault caught, area
57,742 um2, cx_node met) and with `signoff sim signoff/senbal.toml` for sparam
at fast_cold and for iip3, psrr, stability, function and startup at all four
corners (extracted).

.. list-table:: Attempt 3 against the first core, rows outside the three benches
   :header-rows: 1

   * - Row
     - First core
     - Attempt 3
   * - S11 high and low, gain, range step, phase at fast_cold
     - -9.19, -9.09 dB, 12.64 dB, 5.53 dB, 2.3 degrees
     - -9.16, -9.06 dB, 12.34 dB, 5.51 dB, 5.07 degrees
   * - IIP3 low / high, worst corner (dBm)
     - -2.40 / -7.35
     - -2.53 / -7.02
   * - Supply gain at slow_hot / fast_cold (dB)
     - -22.1 / -24.7
     - -22.5 / -25.3
   * - Supply gain over 20 mismatch samples at tt, worst (dB)
     - -24.0, 9 samples above -25
     - -24.4, 3 samples above -25
   * - Rollett K, smallest
     - 266
     - 307
   * - Drain current of M1 / M2 over 20 samples at tt (mA)
     - 1.103 to 1.163 / 7.21 to 7.81
     - 1.099 to 1.161 / 7.20 to 7.81
   * - Gain from power-up at 1 GHz, smallest (dB)
     - 14.32
     - 14.08
   * - Power at tt (mW)
     - 27.5
     - 27.5
   * - Start-up settling (us)
     - 0
     - 0

The first-core figures of this table come from the sign-off runs listed in the
datasheet, which were not repeated for this note. The drain currents come from
`signoff sim signoff/dc.toml op` at tt on both trees (schematic). Not run for
attempt 3 were the noise bench at tt, slow_cold and fast_cold, the model
bench, the crossings, and whole `signoff run` passes of `signoff/senbal.toml`
and `signoff/dc.toml` with their planted faults. Every row that was met
before is still met. The cost is 0.37 dB of gain and 0.06 dB of noise figure
at slow_hot, where the gain keeps 0.12 dB above its row and the noise figure
row was already missed, and 3.3 degrees of phase error at slow_cold, which
keeps 0.5 degrees below its row.

Bench correction
----------------

The core bench fed ics at 25 units (312.5 uA), while the bias block feeds 50
units, so M2 ran at half its current. With ics at 625 uA and the other levels
still fixed at tt, attempt 3 read 643, 691, 709 and 643 fF at tt, slow_hot,
slow_cold and fast_cold (``signoff sim signoff/core.toml core``, extracted),
because M1 still sat at the edge of triode at the slow corners. The bench now
places the schematic of the bias block, so the core is biased as in the
circuit at each corner. It then reads 649, 646, 631 and 669 fF with attempt 3,
and 716, 721, 697 and 734 fF with the first core (the same command on a copy
of the tree before attempt 3, extracted). The first core misses the row at
every corner with the correct bias, so attempt 3 stays.

