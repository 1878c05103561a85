Finger count shifts the threshold
=================================

Operating-point runs of single devices in plain ngspice, at tt and fast_cold,
showed that in the bias, mirror units drawn as one instance with nf above 1 did not
follow their nf=1 references. For nfet_01v8 at L 0.15 um, a W 5.6 um device
with nf=2 gave a Vgs 0.26 V higher at tt and a model error at fast_cold, and
finger widths of 5 and 6 um moved Vgs by up to 25 mV. Fingers of 10 um agree
within 1.2 mV.

Every unit of the bias and followers is therefore its own nf=1 instance, and
the replicas in the core use the same 10 um finger as M1 and M2.
