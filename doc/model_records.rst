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

Blockers and spectrum holes
---------------------------

The blocker bench places two primary users at 0.90 and 1.00 GHz, each swept
from -40 to -10 dBm in 5 dB steps, and a weak tone of -80 dBm in each of
the spectrum holes at 0.93 and 1.10 GHz. Each record settles for 100 ns and is
then analysed over 1 us with a Hann window, so the resolution is 1 MHz and every tone
lies on a bin. The step is 10 ps.

The first weak tone is placed at 0.93 GHz and not at the blockers' midpoint (0.95 GHz),
because at the midpoint the third-order product 0.90 + 1.00 - 0.95 GHz lands on the weak tone
itself. Its phase follows the tones' starting phases, so the loss read there would depend on
them. Before it runs, the bench checks that no mixing product of the blockers, the other weak
tone and the first 30 harmonics of the 100 MHz comb, up to order 7, lands
within two bins of 0.93 GHz. Products that hold the weak tone once while the other tones
cancel are left out of the check, because they only change the weak tone's own gain, which
is the loss being measured.

Four records are compared at each corner and range. The record with no tones holds the comb
floor. The weak tones alone, less the floor, give each weak tone's own gain. At each blocker
level the blockers alone, and the blockers with the weak tones, are recorded, so their
difference is exactly the weak tones' output beside the blockers. The desensitization is the
drop of that gain against the weak tones alone (positive when the gain falls). The blockers
alone, less the floor, give the intermodulation that falls into each hole. At 1.10 GHz
this is the third-order product at 2 x 1.00 - 0.90 GHz, and it is also given
referred to the input through the weak tone's gain, so you can compare it directly with the
weak tone. No product of the blockers falls on 0.93 GHz, and a level below -200 dBV
is shown as "none".

The first table gives, for each corner and range, the weak tones' own gain from the EMF to
the differential output, the comb floor in the 1.10 GHz hole, the blocker level per tone
at which each weak tone loses 1 dB, and the blocker level at which the intermodulation at
1.10 GHz, referred to the input, reaches the -80 dBm of the weak tone. A level shown as
"none" is not reached within the sweep. The tables that follow give every blocker level.

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24: weak tones, comb floor and blocker limits

   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============
   Corner     Range  Weak gain 0.93 GHz (dB)  Weak gain 1.10 GHz (dB)  Comb 1.10 GHz (dBV)  1 dB desense 0.93 GHz (dBm)  1 dB desense 1.10 GHz (dBm)  IM at weak level (dBm)  Run time (s)
   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============
   tt         high   15.79                    15.46                    -129.4               -19.3                        -19.3                        -29.3                   640
   tt         low    10.58                    10.44                    -132.1               -14.8                        -14.8                        -26.5                   628
   slow_hot   high   16.30                    15.80                    -128.4               -21.3                        -21.3                        -30.6                   662
   slow_hot   low    11.42                    11.19                    -131.4               -16.9                        -17.0                        -27.7                   696
   slow_cold  high   16.45                    16.01                    -131.8               -23.0                        -23.1                        -31.7                   719
   slow_cold  low    11.39                    11.21                    -134.0               -18.6                        -18.7                        -28.8                   741
   fast_cold  high   15.48                    15.31                    -128.5               -16.2                        -16.2                        -27.3                   691
   fast_cold  low    10.08                    10.03                    -132.3               -12.7                        -12.7                        -24.8                   674
   fast_hot   high   14.21                    13.96                    -126.9               -17.8                        -17.8                        -28.2                   653
   fast_hot   low    9.15                     9.05                     -133.1               -12.0                        -12.0                        -24.4                   613
   =========  =====  =======================  =======================  ===================  ===========================  ===========================  ======================  ============

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at tt, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.009                  0.009                  none                 -100.3               -111.8
   -35.0          0.028                  0.028                  none                 -85.4                -96.9
   -30.0          0.088                  0.088                  none                 -70.5                -82.0
   -25.0          0.271                  0.272                  none                 -55.8                -67.3
   -20.0          0.806                  0.809                  none                 -41.7                -53.2
   -15.0          2.147                  2.164                  none                 -29.2                -40.7
   -10.0          4.671                  4.787                  none                 -19.9                -31.4
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at tt, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.003                  0.003                  none                 -113.8               -120.2
   -35.0          0.011                  0.011                  none                 -98.9                -105.4
   -30.0          0.033                  0.033                  none                 -84.0                -90.4
   -25.0          0.103                  0.104                  none                 -69.1                -75.6
   -20.0          0.319                  0.320                  none                 -54.5                -60.9
   -15.0          0.935                  0.938                  none                 -40.5                -47.0
   -10.0          2.435                  2.457                  none                 -28.4                -34.9
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at slow_hot, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.014                  0.014                  none                 -96.0                -107.8
   -35.0          0.044                  0.045                  none                 -81.1                -92.9
   -30.0          0.137                  0.138                  none                 -66.3                -78.1
   -25.0          0.419                  0.422                  none                 -51.8                -63.6
   -20.0          1.202                  1.208                  none                 -38.2                -50.0
   -15.0          2.977                  3.012                  none                 -26.8                -38.6
   -10.0          5.897                  6.095                  none                 -18.9                -30.8
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at slow_hot, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.005                  0.005                  none                 -109.3               -116.5
   -35.0          0.016                  0.016                  none                 -94.5                -101.7
   -30.0          0.050                  0.050                  none                 -79.7                -86.9
   -25.0          0.155                  0.156                  none                 -64.9                -72.1
   -20.0          0.471                  0.473                  none                 -50.4                -57.6
   -15.0          1.335                  1.342                  none                 -37.0                -44.2
   -10.0          3.246                  3.290                  none                 -25.9                -33.1
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at slow_cold, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.020                  0.020                  none                 -92.7                -104.7
   -35.0          0.063                  0.063                  none                 -77.8                -89.9
   -30.0          0.195                  0.196                  none                 -63.1                -75.1
   -25.0          0.588                  0.590                  none                 -48.8                -60.8
   -20.0          1.633                  1.642                  none                 -35.7                -47.7
   -15.0          3.806                  3.874                  none                 -25.2                -37.3
   -10.0          7.006                  7.310                  none                 -18.6                -30.6
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at slow_cold, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.007                  0.007                  none                 -106.1               -113.3
   -35.0          0.023                  0.024                  none                 -91.2                -98.4
   -30.0          0.073                  0.074                  none                 -76.3                -83.5
   -25.0          0.228                  0.228                  none                 -61.6                -68.8
   -20.0          0.682                  0.685                  none                 -47.4                -54.6
   -15.0          1.857                  1.868                  none                 -34.5                -41.8
   -10.0          4.198                  4.285                  none                 -24.6                -31.8
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at fast_cold, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.004                  0.004                  none                 -106.7               -118.0
   -35.0          0.014                  0.014                  none                 -91.7                -103.1
   -30.0          0.043                  0.043                  none                 -76.8                -88.1
   -25.0          0.135                  0.135                  none                 -61.9                -73.3
   -20.0          0.412                  0.413                  none                 -47.4                -58.7
   -15.0          1.188                  1.192                  none                 -33.8                -45.1
   -10.0          2.964                  2.998                  none                 -22.3                -33.6
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at fast_cold, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.002                  0.002                  none                 -119.3               -125.4
   -35.0          0.006                  0.006                  none                 -104.4               -110.5
   -30.0          0.018                  0.018                  none                 -89.5                -95.5
   -25.0          0.058                  0.058                  none                 -74.5                -80.6
   -20.0          0.180                  0.180                  none                 -59.8                -65.8
   -15.0          0.544                  0.544                  none                 -45.4                -51.4
   -10.0          1.524                  1.529                  none                 -32.2                -38.2
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at fast_hot, high range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.006                  0.006                  none                 -105.3               -115.3
   -35.0          0.019                  0.019                  none                 -90.3                -100.3
   -30.0          0.059                  0.060                  none                 -75.4                -85.4
   -25.0          0.184                  0.185                  none                 -60.6                -70.6
   -20.0          0.558                  0.561                  none                 -46.2                -56.2
   -15.0          1.555                  1.564                  none                 -33.1                -43.0
   -10.0          3.652                  3.711                  none                 -22.5                -32.5
   =============  =====================  =====================  ===================  ===================  ============================

.. table:: Model figures from ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``), run on 2026-12-24, at fast_hot, low range

   =============  =====================  =====================  ===================  ===================  ============================
   Blocker (dBm)  Desense 0.93 GHz (dB)  Desense 1.10 GHz (dB)  Hole 0.93 GHz (dBV)  Hole 1.10 GHz (dBV)  Hole 1.10 GHz at input (dBm)
   =============  =====================  =====================  ===================  ===================  ============================
   -40.0          0.002                  0.002                  none                 -121.6               -126.6
   -35.0          0.005                  0.005                  none                 -106.6               -111.7
   -30.0          0.016                  0.016                  none                 -91.6                -96.7
   -25.0          0.050                  0.050                  none                 -76.7                -81.8
   -20.0          0.156                  0.157                  none                 -61.9                -67.0
   -15.0          0.476                  0.480                  none                 -47.4                -52.5
   -10.0          1.350                  1.359                  none                 -34.0                -39.1
   =============  =====================  =====================  ===================  ===================  ============================


Failures
--------

Every run of both benches was measured.

What was not run
----------------

These records run the fitted model alone. The transistors were not run at these levels,
no mismatch samples were drawn, and only the five corners of the fit (tt, slow_hot,
slow_cold, fast_cold and fast_hot) were covered.
