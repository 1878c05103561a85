Source resistor temperature in .noise
=====================================

The noise figure is referred to a 50 ohm source held at 290 K. Setting
``temp=16.85`` on the source resistor read a noise factor of 1.093 for a
noiseless load at 27 C in a plain ngspice test deck, because ngspice 45 adds the instance temperature to
the circuit temperature in .noise (317 K). The noise bench now sets ``dtemp``
to 16.85 C less the corner temperature after the operating point. A
noise-free test deck then gives a noise factor of 1.0000 at 27, 85 and -40 C.
