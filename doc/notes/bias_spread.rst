Bias current spread under mismatch
==================================

The first bias moved every current together under mismatch. Its reference pair
(L 0.15 um, 0.75 um2 a unit) held about 68 mV across Rref, so a few mV of
threshold offset moved Iref by about 10 % a sigma. The redesigned bias uses a
pair of L 1 um units in moderate inversion (two units against 48) with 164 mV
across Rref, pfet mirror units of W 40, L 2 um, a loop of eight units a branch,
a CG replica resistor built from five units of Rb, and a CS replica of two
fingers.

A first sizing with pfet units of W 30, L 1.5 um and one unit of 15 um in the
reference branch failed. In its 20 mismatch samples at tt (plain ngspice
operating points of the whole circuit, seeds 1 to 20, schematic) I1 ranged
from -5.30 to +1.96 %. In sample 8 the MP1 units ran 2.2 % below the MP2 units
and the first icg unit 2 % below those, so the mirror errors of the loop and of
the output added up. The larger units (0.8 % a unit at tt against 1.1 %) and
the eight-unit loop, which halves the weight of the diode units in every output
ratio, brought the spread inside the rows.

The split below turns mismatch on in one part at a time. Every figure is the
range over seeds 1 to 20 at tt against the typical value, from plain ngspice
operating points of the whole circuit (schematic), except the redesign with
mismatch in every device, which is signoff sim op with 20 samples.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - I1, first bias
     - I2, first bias
     - I1, redesign
     - I2, redesign
   * - bias only
     - -23.0 to +18.6 %
     - -22.6 to +17.7 %
     - -1.7 to +1.2 %
     - -1.4 to +1.8 %
   * - replicas and stages only
     - -3.1 to +1.7 %
     - -3.8 to +7.2 %
     - -1.7 to +1.7 %
     - -3.9 to +4.0 %
   * - every device
     - -22.7 to +18.3 %
     - -25.9 to +22.9 %
     - -2.50 to +1.67 %
     - -3.73 to +3.64 %

The replica of M2 now sets most of the spread of I2. Its offset against M2
moves I2 by gm/Id of M2 (8.3 /V), and each further finger costs 0.31 mA.
