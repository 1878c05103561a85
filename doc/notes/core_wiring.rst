Wiring at the output and cascode nodes
======================================

The bandwidth budget holds the wiring on cg_out, cs_out, d1 and d2 to 100 fF
together. `make wiring` (``python3 -m measure.wiring build/signoff/core``)
reads the extracted senbal_core from a core run and sums every parasitic
capacitor with an end on each net, and it counts a capacitor between two of the
four nets once in the total. On a sparam run of the second-round core it reads
220.5 fF, which is the 219 fF that the budget quotes.

The redrawn core reads 265.9 fF, so the budget is missed.

.. list-table:: Wiring per net, fF (extracted, make wiring)
   :header-rows: 1

   * - Drawing
     - cg_out
     - cs_out
     - d1
     - d2
     - Together
   * - Second-round core
     - 28.4
     - 91.4
     - 42.6
     - 101.1
     - 220.5
   * - First third-round drawing
     - 39.0
     - 91.3
     - 39.4
     - 188.1
     - 310.3
   * - MBC with metal1 at its band ends only
     - 39.0
     - 91.3
     - 39.4
     - 148.8
     - 270.9
   * - Output tracks of the load array narrowed and spaced
     - 37.0
     - 88.1
     - 39.4
     - 148.8
     - 265.9

Most of the figure lies inside the transistors. The kit generator draws a
local interconnect strip and a full-length metal1 strip on every source and
drain, and Magic extracts the coupling between neighbouring strips as wiring.
Each generator cell extracted alone gives about 150 fF on these nets: M2 42 fF
(d2 to vss), M2C 30 fF between d2 and cs_out and 20 fF to its gate, MBC 29 fF
(d2 to sbc), M1 12 fF and M1C 10 fF on d1, and a few fF of source and drain to
gate elsewhere. This part scales with the total width and does not depend on
how the fingers are split, so it follows the sizes of the third round (M2C
300 um and the 384 um MBC on d2). About 115 fF is routing: the strap bands and
bars of the rows, the output buses and drops, and the tracks, contacts and
unit heads of the load array, where both output tracks run about 125 um
because their units are interleaved along the whole array.

MBC carries about 0.1 mA per drain strip, so its metal1 now covers
only the band end of each strip (generator coverage of 20 % anchored at the
band), which took d2 to sbc from 67 to 30 fF at a strip drop of about 25 mV.
The same cut is not taken on M2, M2C, M1 or M1C: at their currents the
local-interconnect strips would drop 0.1 to 0.2 V along a finger, which the
capacitance-only extraction would not show. Reaching 100 fF needs a
transistor layout with less source-drain metal along the fingers (for example
metal1 on alternate ends with metal2 straps over the fingers), or smaller
devices on d2.

Effect on the benches
---------------------

With the redrawn core, `signoff sim signoff/senbal.toml sparam noise psrr
--corner tt,slow_hot,fast_hot --samples 0` misses the gain row at slow_hot,
which the schematic meets (`--schematic`, sparam only).

.. list-table:: Figures at slow_hot, schematic and extracted core
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Smallest gain, high range (dB)
     - 11.80
     - 9.87
   * - Poles of cg_out and cs_out (GHz)
     - 2.14, 2.49
     - 1.52, 1.98
   * - Poles of d1 and d2 (GHz)
     - 7.55, 5.32
     - 6.91, 5.07
   * - Capacitance at node x in the sparam bench (fF)
     - 499
     - 586

The table is from the first drawing, with M2C at L 0.45 um and a trim on
cg_out. M2C and its replica were then shortened to L 0.25 um and the trim was
taken out (see the note Noise figure of the drawn core). The sign-off run
(``signoff run signoff/senbal.toml``, extracted core) then reads at slow_hot a
smallest gain of 10.83 dB, output poles of 1.74 and 2.11 GHz, poles of d1 and
d2 of 7.0 and 7.1 GHz and 575 fF at node x. The gain row holds; the 3 GHz
budget of the output poles and the 100 fF budget of the wiring stand in the
pending list. `make wiring` on the core run of that tree reads 35.3, 93.9, 39.4
and 155.1 fF, 266.0 fF together.
