Common-gate headroom and node x ripple at fast_hot
==================================================

With Rb at 340 ohm and ten icg units, M1 kept 41 mV above vdsat at fast_hot
in the xop bench of ``signoff/dc.toml`` (schematic with the core wire-load
estimates). Constant-gm raises I1 by 39 % there, so V(x) reached 0.51 V, and
vcas_cg already sat at 1.59 V, where the uncascoded pfet source of its level
has about 0.12 V and is in triode. Raising vcas_cg further was not open.

Icg is back at nine units, Rb is 260 ohm and M1C is 64 um. M1 now keeps
100 mV at fast_hot and 163 mV at slow_hot, with vcas_cg at 1.57 V. The lower
Rb costs about 0.03 of noise factor against 300 ohm.

The same corner showed a second fault. The psrr bench (``signoff sim
signoff/senbal.toml psrr --schematic``, with the bias fed from a held supply
so that only the core path is left) read -23 dB at 30 MHz. M1C at L 0.15 um
has a gm/gds near 7.5 at fast_hot, so d1 carried 0.11 of the rail ripple, and
the gds of M1 passed it into node x as 0.0099 of the rail. Above the 5 MHz
corner of the gate feed the common-source stage amplifies x like the signal.
Holding x at ground in the same deck gave -35.5 dB.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Core path at fast_hot
   * - 1
     - M1C at L 0.18 um
     - -25.2 dB at 30 MHz
   * - 2
     - M1 also at L 0.18 um
     - -26.1 dB at 30 MHz
   * - 3
     - vcas_cg held at 1.60 and 1.64 V instead of 1.56 V
     - -27.2 and -27.4 dB at 28 MHz
   * - final
     - M1 and M1C at L 0.18 um, M1C 64 um, Rb 260 ohm
     - -27.0 dB at 30 MHz

The gds of M1 at L 0.18 um barely falls with more Vds, so the third attempt
bought little. The core path still misses its -30 dB target at fast_hot by
3 dB. A longer M1 would add its gate capacitance at node x, which is already
over its budget.
