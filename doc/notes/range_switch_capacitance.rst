Range switch capacitance
========================

The off range branches loaded both outputs in the high range, and cost 1.3 to
1.5 dB at 2.4 GHz. Each switch had a Ron of 9 % of its branch, so the pfets
were 90 and 300 um wide. The low-range branch resistors are now shorter than
their loads by the switch Ron: R1L is 4 units (325 ohm) with a 32 um switch of
about 108 ohm, and R2L is 13 units (100 ohm) with a 120 um switch of about
29 ohm. Each branch still equals its load, so the range step stays near 6 dB,
and the switch junction is a third of what it was. In signoff sim sparam
(schematic) the range step went from 4.09 to 5.04 dB at slow_hot and the
high-range gain there from 10.25 to 10.84 dB. Because pfet Ron and the
resistor move differently over the corners, the step now spans 5.07 to
5.61 dB over the four corners on the schematic.
