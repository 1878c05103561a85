Whole circuit still settling at the end of the function bench
=============================================================

Failure: the architecture asks the whole circuit to settle within 1 us of
power-up. The function bench (a 100 ns supply ramp, 1 us) prints the drift of
node x and of the supply current between its last two 200 ns spans. In the
sign-off run (``signoff run signoff/senbal.toml``, extracted core) they read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift of node x
     - Drift of the supply current
     - Gain, high range
   * - tt
     - -0.7 mV
     - -0.06 mA
     - 15.71 dB
   * - slow_hot
     - 2.4 mV
     - -0.63 mA
     - 16.23 dB
   * - slow_cold
     - -6.8 mV
     - -1.41 mA
     - 16.33 dB
   * - fast_cold
     - -2.4 mV
     - 0.10 mA
     - 15.39 dB
   * - fast_hot
     - 0.8 mV
     - -0.07 mA
     - 14.14 dB

At slow_cold node x, and with it I1, still moves by 3 % across the last 400 ns,
and the supply current by about 10 %.

Cause: the filter bypass is released 0.45 to 0.77 us after the start of the
100 ns ramp (startup bench, same run), when the supply has passed twice gate_n
and the 290 kohm, 2 pF timer has run out. At release the bias lines are within
9 mV of their final values (see the note Lines released before they settled),
but the nodes of the stages are slower: at slow_cold vcas_cg is still 26 mV
short at 0.8 us with the bypass held, and x follows it through the gate feed of
M1. After release the remaining error decays with the 100 to 400 kohm filters.

Fix: none in this round. The gain rows (function and function_tt) hold at
every corner, and the start-up rows on both ramps hold; how far the gain moves
with the drift was not measured. A faster settling needs the stage nodes
driven hard during the bypass (a stronger source for vcas_cg while the bypass
is asserted), or a later release with the bench stretched past 1 us, which
lengthens one of the longest benches of CI. Neither was tried. The drift stands in the
pending list.
