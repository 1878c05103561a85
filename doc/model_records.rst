Model records
=============

The SENBAL behavioural model (module ``senbal_va``) is fitted to the transistors at each
corner by the model bench, which writes one ``.model senbal_fitted`` card for each corner.
The records in this guide run that fitted model, not the transistors, so every figure here
is a model figure. The model holds a single tanh limiter at the input, so its third-order
products and its compression follow from one fitted voltage (``v_limit``) for each range.
You should read the figures as what the model predicts, and confirm any figure that you
rely on against the transistor benches.

Every bench keeps the surroundings of the transistor benches: the 50 ohm source, the
supply rail, the range tie, the aggressor inverter chain switching at 100 MHz on the
shared rail, and one mixer load on each output. The aggressor's comb reaches the outputs
through the model's supply coupling, and it lands on 0.90, 1.00 and 1.10 GHz. The records
are deterministic, so each figure is taken from the complex difference of two records that
differ only by the tones being measured, and the comb cancels in it. The one exception is
IIP3, which follows the transistor bench's own method and averages two records whose
aggressor clocks are half a period apart.

Running the records
-------------------

You run the records from the project's root:

.. code-block:: sh

   make linearity
   make blocker

Both targets compile the model and, when a fitted card is missing, run the model bench at
all five corners first (``make fit``). The records are written to ``build/linearity`` and
``build/blocker``, one folder for each corner and range, and each target rewrites this
guide from the results of both. A run that fails is listed under `Failures`_ with its
error, and the target exits non-zero. At most three ngspice processes run at once, each
with one thread and the kit's fixed seed.

Linearity
---------

The linearity bench drives the input at 1.00 GHz alone for the gain and its compression,
and at 1.00 and 1.05 GHz for the third-order intercept. The input level is the available
power of each tone, swept from -40 to 0 dBm in 2 dB steps. The gain is the
differential output over the source EMF at 1.00 GHz, as in the model bench, with the comb
floor's own 1.00 GHz bin taken out. The input 1 dB compression point (P1dB) is the level at
which the gain has fallen 1 dB below its value at the lowest level, interpolated between
levels. IIP3 is taken from the lower product at 0.95 GHz, which lies off the comb, at the
lowest level, and it is accepted only when the product grows at 3 dB/dB +/- 0.5 over the
lowest 10 dB. Every two-tone level is also recorded with the aggressor clock half a period
later, so the aggressor's sideband of the 1.05 GHz tone on 0.95 GHz cancels in the average.
Each record is 60 ns long at a 5 ps step, and the last 40 ns are analysed
with a Hann window.

.. table:: Model figures from ``make linearity`` (``python3 -m measure.linearity --fit build/model_fit --out build/linearity -j 3``), run on 2026-12-24, at the corner of each row

   =========  =====  =========  ==========  =========  ==========  ============
   Corner     Range  Gain (dB)  IIP3 (dBm)  IM3 slope  P1dB (dBm)  Run time (s)
   =========  =====  =========  ==========  =========  ==========  ============
   tt         high   15.66      -4.11       2.98       -13.10      266
   tt         low    10.52      0.17        2.98       -8.82       256
   slow_hot   high   16.10      -6.13       2.97       -15.05      264
   slow_hot   low    11.33      -1.68       2.97       -10.58      255
   slow_cold  high   16.27      -7.64       2.97       -16.59      266
   slow_cold  low    11.32      -3.32       2.98       -12.26      258
   fast_cold  high   15.41      -0.94       2.99       -9.91       282
   fast_cold  low    10.06      2.78        2.99       -6.19       271
   fast_hot   high   14.11      -2.37       2.98       -11.36      284
   fast_hot   low    9.12       3.28        2.98       -5.62       263
   =========  =====  =========  ==========  =========  ==========  ============

Failures
--------

* The blocker records have not been run, so this guide holds none of their figures.

What was not run
----------------

These records run the fitted model alone. The transistors were not run at these levels,
no mismatch samples were drawn, and only the five corners of the fit (tt, slow_hot,
slow_cold, fast_cold and fast_hot) were covered.
