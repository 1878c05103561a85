Aggressor sideband on the IM3 product
=====================================

The IM3 product is taken at 0.95 GHz because 1.10 GHz lies on the comb of the
100 MHz aggressor. The rail ripple also mixes with the 1.05 GHz tone, and its
lower sideband falls exactly on 0.95 GHz. That sideband grows linearly with the
tones and the tones-off record cannot see it. In iip3 runs at tt on an earlier draft of the circuits (schematic), at -30
and -36 dBm per tone in the high range it pulled the IIP3 down by 1.5 dB and the IM3 slope to 2.67.

The iip3 bench now runs the high range at -24 and -30 dBm per tone and the low
range at -20 and -26 dBm. Against a run with the aggressor stopped, the error
was then 0.27 dB (high) and 0.23 dB (low), with IM3 slopes near 3.1. An exact
separation needs a second record per level, for example with the clock delayed
by 5 ns, and is not built yet.
