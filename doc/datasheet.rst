SENBAL datasheet
================

SENBAL is an inductorless wideband balun-LNA, delivered as hard IP on SKY130,
for the spectrum-sensing path of a cognitive-radio handset. It takes a
single-ended 50 ohm antenna port to a differential output that drives a
passive mixer, from 0.4 to 2.4 GHz. A common-gate stage matches the antenna,
and a common-source stage of equal gain senses the same input node. The
channel noise and the distortion of the common-gate transistor therefore leave
as common mode, while the signal adds in antiphase. A constant-gm bias holds
the gains over process, supply and temperature, and source followers drive the
mixer. One static pin halves both loads for a low range about 6 dB below the
high range.

SENBAL has no pad, ESD protection or power-down mode. It draws its bias
current whenever vdd is up, and it starts by itself as the supply rises.

Using SENBAL
------------

You connect the antenna port to ``rfin``. The input is DC-blocked on chip, so
no external capacitor is needed, and the common-gate stage matches it to
50 ohm over the band. You connect ``outp`` and ``outn`` to the two switch quads
of the passive mixer. The outputs are DC-coupled, at the level given in the
table, and ``outp`` carries the common-gate path and ``outn`` the
common-source path.

You select the range with the ``range`` pin. A high level, or a pin left open,
gives the high range, and a low level gives the low range. The pin is static
and must be held at a CMOS level of the supply.

SENBAL shares its 1.8 V supply with the digital baseband. Every testbench
feeds it through that rail and its decoupling (see `Operating conditions`_).
The transient testbenches (function, iip3 and startup) run with a digital
neighbour switching on the rail, and the small-signal testbenches see the
impedance of the rail.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - rfin
     - input
     - Single-ended 50 ohm RF input, DC-blocked on chip (15.1 pF)
   * - outp, outn
     - output
     - Differential output to the mixer, outp from the common-gate path
   * - range
     - input
     - Static CMOS level. A high level or an open pin gives the high range, a low level the low range
   * - vdd
     - supply
     - 1.71 to 1.89 V, shared with the digital baseband
   * - vss
     - supply
     - Ground

Operating conditions
--------------------

SENBAL is specified at the five corners below, which cover the supply and
temperature range together with the process and passive-component spread of
the PDK.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 46

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - slow_hot
     - ss
     - 1.71 V
     - 85 C
     - high
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - fast_cold
     - ff
     - 1.89 V
     - -40 C
     - low
   * - fast_hot
     - ff
     - 1.71 V
     - 85 C
     - low

Every testbench places SENBAL in the same surroundings, and your system
should be no easier on it than these.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Source
     - 50 ohm
   * - Load, each output
     - Four on-state nfet_01v8 mixer switches (W 8 um, L 0.15 um), each on 100 fF
   * - Supply rail
     - 0.2 ohm and 1 nH to a 1 nF decoupling capacitor with 0.1 ohm ESR
   * - Neighbour on the rail
     - A sky130_fd_sc_hd inverter chain (inv_2 to inv_16 into 2 pF) switching at 100 MHz
   * - Supply ramp at power-up
     - 10 us and 100 ns (start-up bench), 100 ns (whole-circuit function bench)

Electrical characteristics
--------------------------

The table gives the figures of the sign-off runs. Min and Max are the least and
greatest value over the five corners, and Typ is the value at tt. A row with a
Typ alone is specified at tt only, and a row over mismatch samples gives the
least, mean and greatest of the samples. The Status column is the verdict of
the run on each row of the specification, and a stretch row gates nothing.

The Source column says where each figure comes from:

* extracted: the core (``senbal_core``) is drawn and extracted with
  capacitance only, and the bias and followers are simulated from their
  schematics with junction areas and the estimated wire loads outside the core
  (``signoff/senbal.toml``). For the node x row the core is simulated alone
  (``signoff/core.toml``).
* schematic: every block is simulated from its schematic (``signoff/dc.toml``).
  The operating-point rows are judged there, because the extraction keeps
  neither the device names that the op bench reads nor any resistance.
* model: the Verilog-A model, with its parameters fitted by the model bench to
  block simulations of the extracted core at the same corner.
* layout: the drawn core of ``make layout``.

The list of runs names every input file of a run that differs from this work
tree. Magic stamps every GDS that it writes with the time, so the GDS of another
``make layout`` from the same sources is listed as differing.

.. datasheet table: generated by make datasheet, do not edit by hand

The table below is generated by ``make datasheet`` from these runs:

* ``signoff run signoff/senbal.toml`` (signoff 1.6c) ended in SIGNOFF OPEN. Its 20 input files are identical to those of this work tree.
* ``signoff run signoff/core.toml`` (signoff 1.6c) ended in SIGNOFF PASS. Its 13 input files are identical to those of this work tree.
* ``signoff run signoff/dc.toml`` (signoff 1.6c) ended in SIGNOFF PASS. Its 14 input files are identical to those of this work tree.
* ``make linearity`` (``python3 -m measure.linearity --fit build/model_fit --out build/linearity -j 3``) ran on 2026-12-24 on the model parameters that the model bench fitted at each corner (``make fit``).
* ``make blocker`` (``python3 -m measure.blocker --fit build/model_fit --out build/blocker -j 3``) ran on 2026-12-24 on the model parameters that the model bench fitted at each corner (``make fit``).

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 6 12 8 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Status
     - Source
     - Run
   * - Gain, whole circuit from power-up, high range, 1 GHz tone at -40 dBm
     - 14.14
     - 15.71
     - 16.33
     - dB
     - at least 10
     - met
     - extracted
     - senbal.toml
   * - Gain from source EMF to differential output, smallest from 0.4 to 2.4 GHz, high range
     - 10.83
     - 11.82
     - 13.11
     - dB
     - at least 10
     - met
     - extracted
     - senbal.toml
   * - The same, low range
     - 7.73
     - 8.74
     - 9.17
     - dB
     -
     -
     - extracted
     - senbal.toml
   * - Range step at 1 GHz (high range gain less low range gain)
     - 4.92
     - 5.25
     - 5.44
     - dB
     - 4.5 to 7.5
     - met
     - extracted
     - senbal.toml
   * - S11, largest from 0.4 to 2.4 GHz, high range
     - -10.61
     - -10.61
     - -9.69
     - dB
     - at most -8
     - met
     - extracted
     - senbal.toml
   * - S11, largest from 0.4 to 2.4 GHz, low range
     - -10.67
     - -10.67
     - -9.68
     - dB
     - at most -8
     - met
     - extracted
     - senbal.toml
   * - Noise figure, largest from 0.4 to 2.4 GHz, high range
     - 3.86
     - 4.51
     - 5.39
     - dB
     - at most 5
     - missed
     - extracted
     - senbal.toml
   * - Noise figure at 1 GHz, high range
     -
     - 4.04
     -
     - dB
     - at most 3.5 (stretch)
     - missed (stretch)
     - extracted
     - senbal.toml
   * - IIP3, low range, tones at 1.00 and 1.05 GHz
     - -2.24
     - 0.86
     - 3.75
     - dBm
     - at least -6
     - met
     - extracted
     - senbal.toml
   * - IIP3, high range, tones at 1.00 and 1.05 GHz
     - -6.53
     - -3.30
     - -0.32
     - dBm
     - at least -8 (stretch)
     - met (stretch)
     - extracted
     - senbal.toml
   * - Supply gain, vdd pin to differential output, largest from 1 MHz to 1 GHz, both ranges
     - -31.0
     - -31.0
     - -26.0
     - dB
     - at most -25
     - met
     - extracted
     - senbal.toml
   * - Supply gain over 20 mismatch samples at tt
     - -31.4
     - -30.9
     - -30.2
     - dB
     - at most -25
     - met
     - extracted
     - senbal.toml
   * - Output phase error at 2.4 GHz, untrimmed, both ranges
     - 6.7
     - 8.1
     - 8.6
     - deg
     - at most 10
     - met
     - extracted
     - senbal.toml
   * - Power, high range
     -
     - 28.6
     -
     - mW
     - at most 30
     - met
     - extracted
     - senbal.toml
   * - Output DC level, outp
     - 0.311
     - 0.390
     - 0.485
     - V
     -
     -
     - extracted
     - senbal.toml
   * - Pole of cg_out, from node x
     - 1.74
     - 2.13
     - 2.68
     - GHz
     -
     -
     - extracted
     - senbal.toml
   * - Pole of cs_out, from node x
     - 2.11
     - 2.65
     - 3.45
     - GHz
     -
     -
     - extracted
     - senbal.toml
   * - Rollett K, smallest from 1 MHz to 10 GHz, both ranges
     - 593
     - 1237
     - 1237
     -
     - at least 1
     - met
     - extracted
     - senbal.toml
   * - Largest abs(delta) from 1 MHz to 10 GHz
     - 0.38
     - 0.43
     - 0.45
     -
     -
     -
     - extracted
     - senbal.toml
   * - Start-up settling after vdd reaches 90 % of a 10 us ramp
     - 0.00
     - 0.00
     - 0.00
     - us
     - at most 5
     - met
     - extracted
     - senbal.toml
   * - Supply at which the common-gate current first reaches half its final value, 10 us ramp
     - 1.33
     - 1.36
     - 1.39
     - V
     -
     -
     - extracted
     - senbal.toml
   * - Start-up settling after vdd reaches 90 % of a 100 ns ramp
     - 0.29
     - 0.29
     - 0.61
     - us
     - at most 5
     - met
     - extracted
     - senbal.toml
   * - Model gain against the transistors at 1 GHz, worst of both ranges
     - 0.06
     - 0.06
     - 0.08
     - dB
     - at most 1
     - met
     - model against extracted
     - senbal.toml
   * - Model gain at 1 GHz, high range
     - 14.11
     - 15.66
     - 16.28
     - dB
     -
     -
     - model
     - senbal.toml
   * - Model gain at 1 GHz, low range
     - 9.12
     - 10.53
     - 11.34
     - dB
     -
     -
     - model
     - senbal.toml
   * - Model IIP3, high range
     - -7.53
     - -4.04
     - -0.90
     - dBm
     -
     -
     - model
     - senbal.toml
   * - Model IIP3, low range
     - -3.19
     - 0.26
     - 3.42
     - dBm
     -
     -
     - model
     - senbal.toml
   * - Model supply gain, largest from 1 MHz to 1 GHz
     - -31.5
     - -31.5
     - -26.0
     - dB
     -
     -
     - model
     - senbal.toml
   * - Input 1 dB compression point, high range, 1 GHz tone
     - -16.59
     - -13.10
     - -9.91
     - dBm
     -
     -
     - model
     - make linearity
   * - Input 1 dB compression point, low range, 1 GHz tone
     - -12.26
     - -8.82
     - -5.62
     - dBm
     -
     -
     - model
     - make linearity
   * - Blocker level per tone at 0.90 and 1.00 GHz for 1 dB loss of a -80 dBm tone at 0.93 GHz, high range
     - -23.0
     - -19.3
     - -16.2
     - dBm
     -
     -
     - model
     - make blocker
   * - The same, low range
     - -18.6
     - -14.8
     - -12.0
     - dBm
     -
     -
     - model
     - make blocker
   * - Blocker level per tone at which their IM3 at 1.10 GHz equals a -80 dBm input tone, high range
     - -31.7
     - -29.3
     - -27.3
     - dBm
     -
     -
     - model
     - make blocker
   * - The same, low range
     - -28.8
     - -26.5
     - -24.4
     - dBm
     -
     -
     - model
     - make blocker
   * - Vds less vdsat of M1, high range
     - 100
     - 192
     - 199
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vds less vdsat of M1C, high range
     - 228
     - 506
     - 791
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vds less vdsat of M2, high range
     - 136
     - 156
     - 181
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vds less vdsat of M2C, high range
     - 244
     - 590
     - 871
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vsd less vdsat of the bleed source MB, high range
     - 118
     - 168
     - 186
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vsd less vdsat of the bleed cascode MBC, high range
     - 423
     - 703
     - 904
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vds less vdsat of the outp follower's sink, high range
     - 119
     - 134
     - 175
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Vds less vdsat of the outn follower's sink, high range
     - 119
     - 134
     - 175
     - mV
     - at least 100
     - met
     - schematic
     - dc.toml
   * - Largest gate drive of a filter bypass switch in operation
     - -787
     - -726
     - -679
     - mV
     - at most -300
     - met
     - schematic
     - dc.toml
   * - Drain current of M1 over 20 mismatch samples at tt
     - 1.088
     - 1.125
     - 1.154
     - mA
     - 1.077 to 1.191
     - met
     - schematic
     - dc.toml
   * - Drain current of M2 over 20 mismatch samples at tt
     - 7.20
     - 7.50
     - 7.71
     - mA
     - 7.12 to 7.87
     - met
     - schematic
     - dc.toml
   * - Capacitance from node x to ground, core alone, largest from 0.4 to 2.4 GHz
     - 587
     - 587
     - 610
     - fF
     - at most 690
     - met
     - extracted
     - core.toml
   * - Core area
     -
     - 71,983
     -
     - um2
     -
     -
     - layout
     - core.toml

These rows are missed in the runs above:

* The row nf_high is missed with 5.39 dB at slow_hot against at most 5 dB (extracted, 4.51 dB typical).
* The stretch row nf_1ghz is missed with 4.04 dB at tt against at most 3.5 dB (extracted, 4.04 dB typical).

.. end of the generated datasheet table

Typical performance curves
--------------------------

The curves are generated by ``make datasheet`` from the run folders of the
``signoff run signoff/senbal.toml`` named above the table. The tt corner is
drawn solid and black, the other corners lighter, and the dotted lines are the
limits of the specification. Where the model is shown, it is the Verilog-A
model at tt with the parameters that the model bench fitted in the same run.
The band from 0.4 to 2.4 GHz is shaded.

.. figure:: datasheet/gain_s11_high.png

   Gain from the source EMF to the differential output, and S11, in the high
   range. Extracted core from the sparam bench, model from the model bench.

.. figure:: datasheet/gain_s11_low.png

   The same in the low range.

.. figure:: datasheet/noise_figure.png

   Noise figure in the high range, extracted core, from .noise in the noise
   bench with the source resistor at 290 K.

.. figure:: datasheet/im3.png

   Fundamental at 1.00 GHz and IM3 product at 0.95 GHz against the power of
   each tone, extracted core, from the two levels 6 dB apart of the iip3
   bench. The solid and dashed lines have slopes of 1 and 3 through the lower
   level at tt, and they meet at the IIP3 of the table. The orange dashed
   curves are the fitted model's sweep at tt from ``make linearity``.

.. figure:: datasheet/supply_gain.png

   Gain from the vdd pin to the differential output in both ranges, extracted
   core from the psrr bench, model from the model bench.

.. figure:: datasheet/startup.png

   Supply and common-gate current during a 10 us supply ramp at tt, extracted
   core, from the startup bench. The current is V(x) over the 260 ohm of Rb.

Behavioural model
-----------------

The Verilog-A model (``model/senbal.va``, compiled by ``make model``) holds the
gain of each range, the input match, a cubic term and the supply coupling. The
model bench fits its parameters at every corner from block simulations of the
transistors with the extracted core, writes them to ``model.spice`` in the run
folder, and then simulates the fitted model in the same surroundings. The
model rows of the table come from that second simulation, except the 1 dB
compression points, which come from the model's sweep of input level
(``make linearity``). The model's compression follows from a single tanh
fitted to the third-order products, and at tt the transistors lose 1 dB of
gain at a lower input level than the two compression rows give, so you should
read those rows as estimates and confirm any compression level that you rely
on against the transistors. The model holds no noise.

The long records that the transistors cannot carry in CI run on the fitted
model, and the guide Model records gives them in
full with their commands and corners. ``make linearity`` sweeps the input
from -40 to 0 dBm per tone for the IIP3 and the 1 dB compression point.
``make blocker`` places two primary users at 0.90 and 1.00 GHz and a -80 dBm
weak tone in each of the spectrum holes at 0.93 and 1.10 GHz, and reports the
weak tones' desensitization and the intermodulation that falls into the holes
against the blocker level. The weak tone sits at 0.93 GHz and not at the
blockers' midpoint of 0.95 GHz, where the product 0.90 + 1.00 - 0.95 GHz would
land on the weak tone itself and the loss would depend on the tones' starting
phases.

Layout
------

.. figure:: core_layout.png

   The drawn core (``senbal_core``), from ``make plot``. Its area is in the
   table.

The core is drawn by ``layout/core.tcl`` in Magic, and ``signoff run
signoff/core.toml`` checks its DRC and LVS and extracts it. The bias, the
followers and the wiring outside the core are not drawn yet, so the figures of
the whole circuit carry estimated wire loads for them.

What was simulated
------------------

Every figure of this datasheet is simulated with ngspice and the SKY130 models.
No silicon has been measured. Note the following limits of the runs:

* The noise figure comes from .noise alone. ngspice devices are silent in a
  transient, so the noise of the switching neighbour on the rail is not
  simulated.
* IM3 of the transistors is simulated at two levels per range, and the IIP3
  is extrapolated from them. The full sweep against input level and the
  blocker records run on the model alone.
* Mismatch is simulated only for the supply gain and the bias currents, with
  20 fixed-seed samples at tt.
* The crossings of the corner ranges (``make crossings``) are run outside the
  sign-off and are not in the table.

Regenerating this datasheet
---------------------------

You regenerate the curves and the table with ``make datasheet`` after
``make signoff``. It reads ``build/signoff`` by default, and you can point it
at other run folders with ``RUNS``, for example
``make datasheet RUNS="../other/build/signoff build/signoff"``. Each
configuration is taken from the first folder that holds its run. The command
fails on a missing record, figure or row and on a line that it cannot read.
