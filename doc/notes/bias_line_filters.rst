Bias path through the line sources
==================================

The third-round core filters every bias line to its own reference: vcas_cg and
vcas_cs through 200 and 100 kohm into the 5 pF bypass of each stage, vbleed and
vbleed_cas through 400 kohm into 2 pF to vdd. With those filters alone the bias
path (the supply gain less the supply gain with all six lines held clean) still
read -20 to -27 dB at the five corners (signoff sim psrr, schematic, split by
holding each line with 1 F to its reference). icg and ics carried nearly all of
it, at 4 to 8 MHz.

Their ripple came from the pfet sources, not from the lines. Three paths were
found:

* gate_p moved against vdd by -38 to -46 dB. The beta multiplier's own diode
  node carries ripple near 10 MHz, and every source mirrored it.
* The source of vcas_cg runs in triode within 0.2 V of vdd, so half of its gate
  capacitance sat on level_cg and coupled that node onto gate_p.
* The overlap of the pfet cascodes couples their drains, all of them lines
  referred to vss, onto cas_p. cas_p then moved the drains of the units, and
  their overlap passed it to gate_p. cas_p carried -33 dB at tt.

The sources of icg, ics and the follower levels now mirror gate_loop through
50 kohm onto gate_p, which holds 35 pF of unit gates and a 20 pF pfet MOS
capacitor to vdd. The source of vcas_cg stays on gate_loop, and cas_p has a
10 pF pfet MOS capacitor to vdd. gate_p then moves by -55 to -62 dB at tt
(plain ngspice .ac of the whole circuit on the supply, schematic).

What remains is listed in the table, in dB at the differential output, largest
from 1 MHz to 1 GHz, high range (signoff sim psrr, schematic, each line held clean
with 1 F to its reference in turn). The low range reads 5 dB lower.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias path
     - icg
     - ics
     - vcas_cg
     - vcas_cs
     - vbleed
     - vbleed_cas
   * - tt
     - -37.6
     - -48.1
     - -42.5
     - -58.3
     - -41.6
     - -54.8
     - -56.3
   * - slow_hot
     - -33.4
     - -39.9
     - -40.4
     - -49.0
     - -43.6
     - -51.9
     - -55.5
   * - fast_hot
     - -26.6
     - -32.2
     - -35.6
     - -46.4
     - -38.9
     - -53.3
     - -55.1
   * - slow_cold
     - -38.1
     - -46.0
     - -42.5
     - -61.4
     - -43.9
     - -53.9
     - -56.6
   * - fast_cold
     - -35.4
     - -49.1
     - -41.6
     - -57.0
     - -37.9
     - -56.7
     - -55.7

The vcas_cs share peaks at 1 GHz, where Cgd of M2C carries cs_out onto the line
and only the 5 pF in the stage holds it. At slow_hot and fast_hot the cascode of
the icg source has no headroom. icg sits at 1.33 and 1.37 V there, and the
source needs about 0.40 V from vdd. At fast_hot MPcgC keeps 0.12 V against a
vdsat of 0.19 V, and icg follows the supply at -19 dB. The ics share comes mostly
from the replica bleed, whose admittance into d2r moves ics through M2R.
Disconnecting MBRC lowered that share by 5 to 6 dB.

In a trial with the gate feeds of M1 and M2 raised from 10 to 100 kohm, the bias
path stayed at or below -37.9 dB at every corner (signoff sim psrr, schematic,
with the wire-load estimates of the core nets that the exploration used). Those
feeds are where the rest of the filtering belongs, and they then need the
start-up bypass as well.
