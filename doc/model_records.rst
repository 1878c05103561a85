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
all four corners first (``make fit``). The records are written to ``build/linearity`` and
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

.. table:: Model figures from ``make linearity`` (``python3 -m measure.linearity --fit build/model_fit --out build/linearity -j 3``), run on 2026-12-23, at the corner of each row

   =========  =====  =========  ==========  =========  ==========  ============
   Corner     Range  Gain (dB)  IIP3 (dBm)  IM3 slope  P1dB (dBm)  Run time (s)
   =========  =====  =========  ==========  =========  ==========  ============
   tt         high   14.19      -4.95       2.98       -13.89      500
   tt         low    8.98       -1.32       2.99       -10.29      490
   slow_hot   high   14.60      -7.33       2.97       -16.23      500
   slow_hot   low    9.85       -2.47       2.98       -11.42      283
   slow_cold  high   15.16      -7.24       2.97       -16.16      286
   slow_cold  low    10.00      -3.26       2.98       -12.21      281
   fast_cold  high   14.04      -2.23       2.99       -11.28      281
   fast_cold  low    8.61       0.42        2.99       -8.63       276
   =========  =====  =========  ==========  =========  ==========  ============

Blockers and spectrum holes
---------------------------

The blocker bench places two primary users at 0.90 and 1.00 GHz, each swept from -40
to -10 dBm in 5 dB steps, and a weak tone of -80 dBm in each of the spectrum
holes at 0.95 and 1.10 GHz. Each record settles for 100 ns and is then analysed over
1 us with a Hann window, so the resolution is 1 MHz and every tone lies on a bin.
The step is 10 ps.

Four records are compared at each corner and range. The record with no tones holds the comb
floor. The weak tones alone, less the floor, give each weak tone's own gain. At each blocker
level the blockers alone, and the blockers with the weak tones, are recorded, so their
difference is exactly the weak tones' output beside the blockers. The desensitization is the
drop of that gain against the weak tones alone (positive when the gain falls). The blockers
alone, less the floor, give the intermodulation that falls into each hole. At 1.10 GHz this
is the third-order product at 2 x 1.00 - 0.90 GHz, and it is also given referred to the
input through the weak tone's gain, so you can compare it directly with the weak tone. No
third-order product of the blockers falls on 0.95 GHz, and a level below -200 dBV is
shown as "none".

The first table gives, for each corner and range, the weak tones' own gain from the EMF to
the differential output, the comb floor in the 1.10 GHz hole, the blocker level per tone at
which each weak tone loses 1 dB, and the blocker level at which the intermodulation at
1.10 GHz, referred to the input, reaches the -80 dBm of the weak tone. A level shown as
"none" is not reached within the sweep. The tables that follow give every blocker level.

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23: weak tones, comb floor and blocker limits

   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============
   Corner     Range  Weak gain 0.95 GHz (dB)  Weak gain 1.10 GHz (dB)  Comb 1.10 GHz (dBV)  1 dB desense 0.95 GHz (dBm)  1 dB desense 1.10 GHz (dBm)  IM at weak level (dBm)  Run time (s)
   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============
   tt         high   14.27                    14.05                    -129.2               -22.4                        -19.9                        -29.9                   883
   tt         low    9.02                     8.92                     -132.5               -18.7                        -16.7                        -27.5                   902
   slow_hot   high   14.72                    14.36                    -129.5               -24.4                        -22.7                        -31.4                   910
   slow_hot   low    9.90                     9.73                     -134.3               -19.5                        -17.9                        -28.2                   726
   slow_cold  high   15.25                    14.96                    -132.9               -24.4                        -22.7                        -31.4                   765
   slow_cold  low    10.05                    9.91                     -135.9               -20.1                        -18.6                        -28.8                   771
   fast_cold  high   14.08                    13.97                    -128.0               -19.4                        -17.7                        -28.1                   692
   fast_cold  low    8.62                     8.59                     -132.8               -17.0                        -14.7                        -26.4                   698
   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at tt, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.016                  0.011                  none                 -100.0               -110.1
   -35.0          0.051                  0.034                  none                 -85.1                -95.2
   -30.0          0.160                  0.107                  none                 -70.2                -80.3
   -25.0          0.495                  0.329                  none                 -55.6                -65.7
   -20.0          1.458                  0.966                  none                 -41.7                -51.8
   -15.0          3.823                  2.517                  none                 -29.7                -39.7
   -10.0          8.088                  5.369                  none                 -20.9                -31.0
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at tt, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.007                  0.005                  none                 -112.3               -117.3
   -35.0          0.022                  0.015                  none                 -97.4                -102.4
   -30.0          0.070                  0.047                  none                 -82.5                -87.4
   -25.0          0.219                  0.146                  none                 -67.7                -72.6
   -20.0          0.670                  0.446                  none                 -53.2                -58.1
   -15.0          1.930                  1.276                  none                 -39.7                -44.6
   -10.0          4.813                  3.167                  none                 -28.4                -33.3
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at slow_hot, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.028                  0.019                  none                 -95.0                -105.4
   -35.0          0.088                  0.059                  none                 -80.1                -90.5
   -30.0          0.273                  0.182                  none                 -65.4                -75.7
   -25.0          0.827                  0.551                  none                 -51.0                -61.4
   -20.0          2.333                  1.542                  none                 -37.8                -48.2
   -15.0          5.589                  3.683                  none                 -27.1                -37.5
   -10.0          10.503                 7.054                  none                 -20.2                -30.6
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at slow_hot, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.009                  0.006                  none                 -109.2               -114.9
   -35.0          0.029                  0.019                  none                 -94.4                -100.1
   -30.0          0.090                  0.060                  none                 -79.5                -85.3
   -25.0          0.281                  0.188                  none                 -64.8                -70.5
   -20.0          0.851                  0.566                  none                 -50.4                -56.1
   -15.0          2.392                  1.580                  none                 -37.2                -43.0
   -10.0          5.700                  3.757                  none                 -26.7                -32.4
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at slow_cold, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.028                  0.019                  none                 -94.5                -105.5
   -35.0          0.086                  0.058                  none                 -79.6                -90.6
   -30.0          0.269                  0.180                  none                 -64.9                -75.8
   -25.0          0.817                  0.543                  none                 -50.5                -61.5
   -20.0          2.308                  1.525                  none                 -37.3                -48.2
   -15.0          5.548                  3.655                  none                 -26.6                -37.5
   -10.0          10.448                 7.022                  none                 -19.6                -30.6
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at slow_cold, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.011                  0.007                  none                 -107.4               -113.4
   -35.0          0.035                  0.023                  none                 -92.6                -98.5
   -30.0          0.109                  0.073                  none                 -77.7                -83.6
   -25.0          0.339                  0.226                  none                 -62.9                -68.9
   -20.0          1.019                  0.677                  none                 -48.7                -54.7
   -15.0          2.809                  1.852                  none                 -35.9                -41.8
   -10.0          6.451                  4.257                  none                 -25.9                -31.8
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at fast_cold, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.009                  0.006                  none                 -105.4               -115.4
   -35.0          0.028                  0.019                  none                 -90.4                -100.4
   -30.0          0.087                  0.058                  none                 -75.5                -85.5
   -25.0          0.273                  0.182                  none                 -60.7                -70.7
   -20.0          0.828                  0.550                  none                 -46.4                -56.3
   -15.0          2.338                  1.542                  none                 -33.1                -43.1
   -10.0          5.608                  3.691                  none                 -22.5                -32.5
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-23, at fast_cold, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.95 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.95 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.005                  0.003                  none                 -116.0               -120.6
   -35.0          0.015                  0.010                  none                 -101.1               -105.7
   -30.0          0.048                  0.032                  none                 -86.1                -90.7
   -25.0          0.150                  0.100                  none                 -71.2                -75.9
   -20.0          0.463                  0.308                  none                 -56.6                -61.2
   -15.0          1.369                  0.906                  none                 -42.7                -47.3
   -10.0          3.625                  2.386                  none                 -30.4                -35.1
   =============  =====================  =====================  ===================  ===================  ============================


Failures
--------

Every run of both benches was measured.

What was not run
----------------

These records run the fitted model alone. The transistors were not run at these levels,
no mismatch samples were drawn, and only the four corners of the fit (tt, slow_hot,
slow_cold and fast_cold) were covered.
