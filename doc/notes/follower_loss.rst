Follower loss
=============

The followers lost 2.1 to 2.3 dB at 0.4 GHz and up to 3.7 dB at 2.4 GHz.
Body effect (gmb/gm 0.11 with the body at vss) and the 1 pF coupling divider
took most of it. Each follower is now one 13-finger device in its own p-well
on deep n-well, with the body on the output, and the vfg replica MNfg has its
body on its source too. In signoff sim sparam (schematic, before the other
changes of this round) the high-range gain rose from 9.88 to 11.13 dB at tt
and from 8.18 to 9.49 dB at slow_hot. The follower loss at 1 GHz is now
1.3 dB at tt and 1.4 dB at slow_hot.

The noise breakdown of the same runs then showed the follower sinks taking
0.34 of the noise factor at slow_hot and 2.4 GHz, as much as the followers.
Each sink now has a 45 ohm source resistor of 29 load units, copied by one unit
under MNsf. The sink term fell to 0.07 and the noise figure at slow_hot from
5.66 to 5.39 dB (schematic, with wire-load estimates).
