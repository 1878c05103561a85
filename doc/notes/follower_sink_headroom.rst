Follower sinks short of headroom
================================

The follower sinks kept 74 mV above vdsat at slow_hot, against 100 mV
(operating point of the whole circuit, schematic). Each sink carries 2.6 mA in 29
fingers of 5 um at L 0.3 um, so vdsat was 0.20 V, and the outputs could not rise,
since fast_hot already sat at 0.49 V.

Fingers of 10 um, with MNsf widened to match, keep 119 to 175 mV at the five
corners and leave the currents and the output levels unchanged (signoff sim op,
schematic). They add drain capacitance on the outputs: the smallest high-range
gain falls by 0.02 to 0.22 dB and the noise figure at 2.4 GHz rises by 0.01 to
0.02 dB (signoff sim sparam and noise, schematic).

Sinks at L 0.15 um were tried first. They kept 131 to 228 mV, but their current
fell below the reference by 8 % at tt and 19 % at fast_cold, because the diode
MNsf sits at a far larger Vds than the sinks, and the gain fell by 0.35 dB at
fast_hot and 0.45 dB at fast_cold.
