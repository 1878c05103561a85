Stability bench at the wrong operating point
============================================

In the first sign-off run (schematic) the stability bench printed a follower current of
6.88 mA and an output level of 0.27 V at tt, against 2.64 mA and 0.39 V in the
sparam bench. Under the HSPICE compatibility mode that the sign-off selects,
gmin and source stepping both fail on the full circuit, and ngspice finds the
operating point by its transient fallback. That fallback never charged the
1 F blocks of the output ports, so the ports loaded the followers at DC, which
is the case of finding R9 again.

The blocks were then made 1 nF, which the fallback charges, and the stability
bench again printed 2.6354 mA and 0.391 V at tt. Once the bias was redesigned so
that gmin stepping reaches the operating point, the blocks went to 1 uF (see
the note on the operating point).
