Noise figure in the third round
===============================

The schematic target is 4.6 dB across the band at every corner, a sum of
noise factor terms of 1.88. The noise bench (``signoff sim
signoff/senbal.toml noise --schematic``, with the core wire-load estimates)
reads 5.81 dB at slow_hot and 2.4 GHz and 5.63 dB at fast_hot (5.53 dB at
0.4 GHz), so the target is missed by 1.2 dB. The terms are below, the
0.4 GHz column from the same deck with its term point moved to 0.4 GHz.

.. list-table::
   :header-rows: 1

   * - Group
     - slow_hot, 2.4 GHz
     - fast_hot, 0.4 GHz
   * - M2
     - 1.12
     - 1.06 (0.30 of it flicker)
   * - M1
     - 0.33
     - 0.30
   * - Rb
     - 0.21
     - 0.37
   * - R1
     - 0.20
     - 0.29
   * - R2
     - 0.09
     - 0.08
   * - bleed (MB, MBC, Rdb)
     - 0.10
     - 0.05
   * - followers
     - 0.41
     - 0.28
   * - rest (M2C 0.22 and M1C 0.10 at slow_hot)
     - 0.33
     - 0.13
   * - sum
     - 2.81
     - 2.57

M2 carries 58 mS at slow_hot behind a gate divider of 0.89, so its term is
1.12 against a budget of 0.80. More gm2 needs either more current, which the
28.5 mW budget does not leave, or a wider M2, whose gate capacitance node x
cannot take. The output poles near 1.8 and 2.3 GHz at slow_hot raise every
term behind them at 2.4 GHz.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF, slow_hot
     - Why not kept
   * - 1
     - First topology of the bleed, Rb 340 ohm
     - 5.45 dB
     - M1 41 mV and MB 48 mV above vdsat, supply gain -17 dB
   * - 2
     - CS path left fast (M2C at L 0.25 um)
     - 5.49 dB
     - phase error 13.7 degrees
   * - 3
     - phase matched by 53 fF on cs_out
     - 5.54 dB
     - core supply path -25.4 dB at 1 GHz
   * - final
     - see the note on the output ripple fractions
     - 5.81 dB
     -
