Output ripple fractions and the phase match
===========================================

The common-gate output is the slower node. On 495 ohm it carries the follower
input (about 46 fF through the 1 pF coupling), the 25 fF wire estimate and the
drain of M1C, so in the first sizing its pole sat near 2.4 GHz at slow_hot,
against 3.8 GHz for cs_out on its lower load. With M2C at L 0.25 um the sparam bench
(``signoff sim signoff/senbal.toml sparam --schematic``, with the core
wire-load estimates) read a phase error of 12.4 degrees at slow_hot, with the
CG path lagging.

Slowing the common-source output to match broke the supply balance near
1 GHz. The psrr bench with the bias fed from a held supply (core path alone)
gave these results at slow_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Phase error, worst corner
     - Core path, slow_hot
   * - 1
     - 53 fF from cs_out to vss
     - 6.8 degrees
     - -25.4 dB at 1 GHz
   * - 2
     - 53 fF from cs_out to vss and 53 fF from cs_out to vdd
     - 2.8 degrees
     - -24.2 dB at 1 GHz
   * - 3
     - MBC twice as wide, for more lag at d2
     - 14.6 degrees
     - -26.9 dB at 1 GHz
   * - final
     - 20 fF from cg_out to vdd, M2C at L 0.45 um, 44 fF from the bleed
       source to vss
     - 6.6 degrees
     - -36.2 dB at 1 GHz

Every capacitance at cs_out lowered the cs_out ripple fraction at 1 GHz below
that of cg_out, whichever rail it returned to. A capacitance from cg_out to
vdd lowers the cg_out fraction instead, and the lag of the CS path is taken
from the d2 pole, which leaves the cs_out fraction alone. The resistor body of
Rdb and the 44 fF at the bleed source shunt the ripple that reaches MB there.
With eight bleed slices in place of twelve the shorter Rdb units lost about
20 fF at that node, and the core path fell from -36.6 to -30.4 dB at tt and to
-27.5 dB at fast_cold until the trim was added.

The core path now reads -37.5 dB at tt, -36.2 dB at slow_hot, -44.7 dB at
slow_cold, -30.5 dB at fast_cold and -27.0 dB at fast_hot, where node x sets
it (see the note on the common-gate stage at fast_hot). The output poles miss
their 3 GHz budget at slow_hot (1.81 and 2.34 GHz from node x). The longer
M2C and the trim at cg_out cost about 0.3 dB of noise figure at slow_hot
against the fastest CS path tried, which read 5.49 dB with a phase error of
13.7 degrees.

On the drawn core
-----------------

The final sizing above was made on the schematic with the core wire-load
estimates. On the extracted core the cg_out pole sat lower than estimated, so
the trim on cg_out was taken out and M2C was shortened to L 0.25 um, which
buys noise figure and leaves the phase error at 6.7 degrees at slow_hot and
at most 8.6 degrees (slow_cold) at the five corners (``signoff run
signoff/senbal.toml``, extracted core). The same run reads a supply gain of
-31.0 dB at tt, -27.5 dB at slow_hot, -29.4 dB at slow_cold, -30.6 dB at
fast_cold and -26.0 dB at fast_hot, with the ripple fractions of cg_out and
cs_out 0.03 to 0.06 apart at the peak.
