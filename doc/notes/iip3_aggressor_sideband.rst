Aggressor sideband on the IM3 product
=====================================

The IM3 product is taken at 0.95 GHz because 1.10 GHz lies on the comb of the
100 MHz aggressor. The rail ripple also mixes with the 1.05 GHz tone, and its
lower sideband falls exactly on 0.95 GHz. That sideband grows linearly with the
tones and the tones-off record cannot see it. In iip3 runs at tt on an earlier draft of the circuits (schematic), at -30
and -36 dBm per tone in the high range it pulled the IIP3 down by 1.5 dB and the IM3 slope to 2.67.

The iip3 bench now takes a second record at every level with the aggressor
clock delayed by 5 ns, half its period, and averages the complex bins of the
two. The first-order sideband changes sign between the records and cancels,
while the IM3 product does not. The tones are back at -30 and -36 dBm (high
range) and -26 and -32 dBm (low range), at least 13.7 dB below the 1 dB
compression of either range at every corner. At tt (signoff sim iip3,
schematic) the combined records read -1.79 and 2.02 dBm, against -1.74 and
2.02 dBm from a run with the clock stopped, and each record alone was 0.8 to
0.9 dB off. The measurement refuses an IM3 slope outside 3 plus or minus 0.5.
