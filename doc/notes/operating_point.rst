Operating point without the transient fallback
==============================================

With the first bias every bench reached its operating point only through the
transient fallback of ngspice. Plain ngspice operating points of the whole
circuit at tt (schematic) showed two causes. The start-up of that bias made
gmin stepping fail even for the bias alone, and source stepping, which ngspice
tries next, failed whenever the 1 nH of the bench rail was in place. It passed
with an ideal supply, but the rail belongs to the test environment.

The redesigned bias is followed by gmin stepping. A first version of its
start-up also drove cas_n from vdd through a follower (MS4) while start was
high. With that follower, gmin stepping failed for the bias alone at tt and
slow_cold, and the whole circuit fell back to the transient at fast_cold. Extra
.nodeset lines only moved the failure to slow_cold. Without the follower, every
operating point of signoff sim op converges by gmin stepping at the four
corners and in the 20 mismatch samples at tt (schematic), so the benches carry
no .nodeset.

The stability bench keeps its output DC blocks open in the operating point, so
they are now 1 uF, which is 0.16 ohm at 1 MHz against the 50 ohm port.
