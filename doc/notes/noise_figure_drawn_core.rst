Noise figure of the drawn core
==============================

Failure: with the core of the third round drawn and extracted, the row nf_high
(at most 5 dB) misses at the hot corners. The first drawn cut read 5.80 dB at
slow_hot, 2.4 GHz.

Cause: the terms behind the output poles. At slow_hot the extracted poles of
cg_out and cs_out sit near 1.7 and 2.1 GHz, below the 3 GHz budget, because the
wiring of cg_out, cs_out, d1 and d2 reads 266 fF against the 100 fF budget (see
the note on the wiring of the drawn core). Every term behind the poles rises at
2.4 GHz: M2 0.99, the followers 0.42, M1 0.25, R1 0.21, Rb 0.21 and and R2,
the bleed and the rest (M1C and M2C) 0.36 at slow_hot in the kept design below.

Each attempt below is one change on a copy of the tree, run with ``signoff sim
signoff/senbal.toml sparam noise psrr --corner tt,slow_hot,fast_hot,slow_cold,fast_cold
--samples 0`` on the extracted core. The layout table of ``layout/core.tcl``
changed with the circuit, so each figure is from a core extracted with the
change drawn.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF slow_hot, fast_hot
     - Phase error tt, slow_hot
     - Kept
   * - 1
     - First drawn cut: M2C at L 0.45 um, a MIM trim on cg_out for the phase match
     - 5.80 dB at slow_hot; no fast_hot figure was kept
     - no figure was kept
     - no: the trim and the long M2C load both outputs
   * - 2
     - M2C and its replica at L 0.35 um, trim removed
     - 5.56, 5.36 dB
     - 3.1, 0.7 deg
     - no: the phase margin allows a shorter M2C
   * - 3
     - M2C and its replica at L 0.25 um
     - 5.39, 5.30 dB
     - 8.1, 6.7 deg
     - yes
   * - (3b)
     - M2C and its replica at L 0.18 um
     - 5.30, 5.29 dB
     - 10.9, 10.2 deg
     - no: the row phase (at most 10 degrees) fails

Fix: none that holds the other rows. The kept design (attempt 3) reads 4.51 dB
at tt, 3.86 dB at slow_cold, 4.03 dB at fast_cold, 5.39 dB at slow_hot and
5.30 dB at fast_hot, and the row stays in the pending list with its best
figure. The levers that remain are the wiring on the four nodes (W3 of the
review: without it 0.13 dB) and the follower current (0.16 dB for 10 mW,
which the power row does not leave).
