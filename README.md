# SENBAL

SENBAL is an inductorless wideband balun-LNA for the spectrum-sensing path of a
cognitive-radio handset, built as hard IP on SKY130. It takes a single-ended
50 ohm antenna port to a differential output that drives a passive mixer, from
0.4 to 2.4 GHz. A common-gate stage matches the antenna, and a common-source
stage of equal gain senses the same input node, so the channel noise and the
distortion of the common-gate transistor leave as common mode while the signal
adds in antiphase. A constant-gm bias holds the gains over process, supply and
temperature, one static pin halves both loads for a low range about 6 dB
below the high range, and source followers drive the mixer. SENBAL shares its
1.8 V supply with the digital baseband.

```
                      vdd (1.71 to 1.89 V, shared with the digital baseband)
                       |
               load_switch (R1 433 ohm, R2 130 ohm, halved when range = 0) <-- range
                  | cg_out                        | cs_out
                  M1C (cascode, vcas_cg)          M2C (cascode, vcas_cs)
 rfin --Cin--+--  M1 (CG, 1.1 mA)                 |
             |    gate: replica icg, 10 pF        |
             Rb 270 ohm                           |
             +--Cc 5 pF-- M2 (CS, 8.1 mA) --------+
                          gate: replica ics
 cg_out --1 pF-- follower --> outp      cs_out --1 pF-- follower --> outn
 bias: beta multiplier (K = 24) with start-up --> icg, ics, vcas_cg, vcas_cs, vfg, vsf
```

## Results

Every figure below is from the schematic (transistors with junction areas and
estimated wire loads), in the `signoff run` that `.ci/run` made of these
circuits at the four corners of the specification (verdict SIGNOFF OPEN). None is from an extracted layout or the model.
The benches of `signoff/senbal.toml` now simulate the extracted core instead,
and the first figures of that are in the Layout section. The corners are tt (1.8 V, 27 C), slow_hot (ss, 1.71 V, 85 C, high R and
C), slow_cold (ss, 1.71 V, -40 C, high R and C) and fast_cold (ff, 1.89 V,
-40 C, low R and C).

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| Function gain, whole circuit from power-up | at least 10 dB | 13.38 dB | 13.25 dB | slow_hot | met |
| S11, high range | at most -8 dB | -8.92 dB | -8.66 dB | fast_cold | met |
| S11, low range | at most -8 dB | -9.04 dB | -8.59 dB | fast_cold | met |
| Gain from EMF to differential output, high range | at least 10 dB | 9.88 dB | 8.18 dB | slow_hot | missed |
| Range step at 1 GHz | 4.5 to 7.5 dB | 4.82 dB | 3.98 dB | slow_hot | missed |
| Noise figure, high range | at most 5 dB | 4.78 dB | 5.91 dB | slow_hot | missed |
| Noise figure at 1 GHz (stretch) | at most 3.5 dB | 4.16 dB | | tt only | missed |
| IIP3, low range | at least -6 dBm | 1.92 dBm | -0.91 dBm | fast_cold | met |
| IIP3, high range (stretch) | at least -8 dBm | -1.85 dBm | -6.96 dBm | slow_hot | met |
| Supply to differential output, 1 MHz to 1 GHz | at most -25 dB | -25.3 dB | -20.5 dB | slow_hot | missed |
| The same over 20 mismatch samples | at most -25 dB | | -16.3 dB | tt sample 15 | missed |
| Output phase error at 2.4 GHz, untrimmed | at most 10 deg | 5.0 deg | 6.86 deg | slow_cold | met |
| Power, high range | at most 30 mW | 27.5 mW | | tt only | met |
| Rollett K, 1 MHz to 10 GHz (largest abs(delta) 0.91) | at least 1 | 619 | 469 | fast_cold | met |
| Start-up settling | at most 5 us | 0.35 us | 2.00 us | slow_cold | met |
| Model gain against transistors | at most 1 dB | | | | not built |
| Vds less vdsat of M1, M1C, M2 (project row) | at least 50 mV | 129, 674, 115 mV | 117, 465, 110 mV | slow_cold, slow_hot, fast_cold | met |
| Vds less vdsat of M2C (project row) | at least 50 mV | 306 mV | 39 mV | slow_hot | missed |

The missed rows and the parts not yet built are listed in `signoff/pending`
with their best figures.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rfin | input | single-ended 50 ohm RF input, DC-blocked on chip (15.1 pF) |
| outp, outn | output | differential output to the mixer, outp from the common-gate path, DC 0.3 to 0.5 V |
| range | input | static CMOS level; 1 or open gives the high range, 0 the low range |
| vdd, vss | supply | 1.71 to 1.89 V |

SENBAL has no pad, ESD protection or power-down mode.

## Layout

The core (`senbal_core`) is drawn by `layout/core.tcl` in Magic from the kit's
device generators, with `cg_stage`, `cs_stage` and `load_switch` as subcells
and plain drawn metal between them. Every device size is in the tables at the
top of the script. The input capacitor columns sit next to the coupling
capacitor column, so node x is one short metal4 strap. M1 and M2 are each split
in two halves round their replicas M1R and M2R, with the cascodes and their
replicas arranged the same way in the row below, and a dummy at both ends of
every row. The load units of R1 and R2 are interleaved in one array, and the
R1L and R2L branch units follow in two arrays of their own, each array with a
dummy at both ends. Each range switch sits under its own branch array. The
common-gate output runs along the top of the arrays and the common-source output
along the bottom, because two antiphase tracks side by side couple about 20 fF.
The separate branch arrays keep the R1L switch node away from cs_out and the R2L
switch node away from cg_out, which would otherwise couple about 7 fF and 5 fF.

![Core layout](doc/core_layout.png)

`signoff/core.toml` checks the drawn core (DRC, LVS, extraction) and holds one
row on the core alone: the capacitance from node x to ground, measured by
`benches/core.sp` from the two-port of rfin and x so that the input
capacitor's branch is left out. The core is extracted with capacitance only.

| Figure | Extracted | Schematic | Run |
|---|---|---|---|
| Core area | 57,541 um2 (329.4 x 174.7 um) | | `signoff run signoff/core.toml` |
| DRC (KLayout deck, Magic full rules), LVS | clean, match | | `signoff run signoff/core.toml` |
| Capacitance at node x, tt | 649 fF | 664 fF | `signoff run signoff/core.toml`; schematic: the core bench on the commit before the layout |
| Capacitance at node x, slow_cold | 715 fF | 727 fF | the same |
| S11, high range, tt | -10.3 dB | -8.9 dB | `signoff sim signoff/senbal.toml sparam --corner tt` |
| Gain from EMF, high range, tt | 8.8 dB | 9.9 dB | the same |
| Range step, tt | 4.4 dB | 4.8 dB | the same |
| Output phase error, tt | 3.5 deg | 5.0 deg | the same |

The schematic figures are from the commit before the layout, with the
estimated wire loads that the extracted core replaces. The high-range gain loses
most at 2.4 GHz, where the wiring and the full-length source and drain metal of
the generator cells add about 16 fF at cg_out and 27 fF at the R1L switch node.

## Using the project

The project needs the sign-off command `signoff`, ngspice 45, the SKY130 PDK
under `$PDK_ROOT`, and Python 3.11 with the packages of `requirements.txt`
(numpy, scipy, scikit-rf, pytest). Only a `signoff run` that ends in
`SIGNOFF PASS` is signed off. Every item that is not met yet stands in
`signoff/pending` with its reason and best figure, and a run that ends in
`SIGNOFF OPEN` has failed only on those items.

| Command | What it does |
|---|---|
| `make layout` | draws the core in Magic and writes `build/layout/senbal_core.gds` |
| `make plot` | redraws `doc/core_layout.png` from that GDS with the klayout module of `$PYTHON_EXE` |
| `make function` | runs the whole circuit from power-up at tt and prints the gain and power |
| `make review` | runs the operating-point table at every corner and the whole circuit with the range pin open |
| `make test` | runs the pytest cases of the measurement code, draws the core, then runs `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/senbal.toml BENCH --corner tt` | runs one bench at one corner while you design |

`make test` is the test command, and `.ci/run` installs what it needs and
calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, the core and top-level assemblies, and the wire-load estimates of the nets outside the core |
| `layout/` | the Magic script that draws the core and the script of its plot |
| `benches/` | the ngspice benches and the bench surroundings in `env.spice` |
| `measure/` | the Python measurement code that the benches run as their post script |
| `tests/` | pytest cases of the measurement code; records that the project writes are in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the whole circuit and of the drawn core, the copy of the locked limits, and the pending list |
| `doc/` | the design review and one note for each design failure |

## Benches

Every bench drives rfin from a 50 ohm port, feeds vdd through a shared rail
(0.2 ohm and 1 nH to a 1 nF decoupling capacitor with 0.1 ohm ESR) on which a
sky130_fd_sc_hd inverter chain (inv_2 to inv_16 into 2 pF) switches at
100 MHz, and loads each output with four on-state nfet_01v8 mixer switches
(W 8 um, L 0.15 um) on 100 fF each.

| Bench | Analysis | Figures |
|---|---|---|
| op | operating point | gm, gmb, gds, Cgg and Vds margin of M1, M1C, M2, M2C and one follower and sink unit; overdrive and on-resistance of every mixer switch; drain currents of M1 and M2 and the reference current of the bias |
| sparam | .ac, 10 MHz to 3 GHz, both ranges | S11, gain from source EMF to the differential output, range step, output phase error, gains of each path |
| noise | .noise, high range, source at 290 K | noise figure over the band and at 1 GHz |
| iip3 | two-tone transient at 1.00 and 1.05 GHz, two levels per range | IIP3 from the product at 0.95 GHz, IM3 slope, tones-off floor |
| psrr | .ac on the supply, both ranges | gain from the vdd pin to the differential output, ripple at cg_out, cs_out, x and the gate of M2 |
| stability | three-port .sp with DC-blocked output ports, both ranges, to 10 GHz | smallest Rollett K and largest abs(delta) of the single-ended to differential two-port |
| startup | 10 us supply ramp, 15 us | settling time of the common-gate current, and the supply at which it first reaches half its final value |
| function | whole circuit from a 100 ns supply ramp, -40 dBm tone at 1 GHz, 1 us | gain and power over the last 200 ns |
| core | .ac of the core alone, 0.4 to 2.4 GHz, bias from bench sources | capacitance and conductance from node x to ground |

The noise of a clocked circuit is not simulated, because ngspice devices are
silent in a transient. The noise figure comes from .noise alone.

## What is not built yet

The Verilog-A model and its agreement row, the planted circuit faults, the
runs at the crossings of the corner ranges and the datasheet are not built
yet. The op bench reads M1, M1C, M2 and M2C by their schematic device names,
which the extracted core does not keep, so its headroom rows are not measured. They stand in `signoff/pending`, with every row not yet met.
