* Load-switching network

.subckt load_switch cg_out cs_out range vdd vss

* common-gate load, 495 ohm, two series parts with a tap
* Both loads are built from one 1.1 kohm unit, so they and their taps scale together.
* The part at vdd is 0.56 of each load, for a step of 5.1 to 5.6 dB at 1 GHz.
XR1A_1 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1A_2 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1A_3 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1A_4 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1B_1 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1B_2 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1B_3 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1B_4 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR1B_5 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4

* common-source load, 153 ohm
XR2A_1 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_2 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_3 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_4 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_5 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_6 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_7 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_8 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_9 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_10 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_11 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_12 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2A_13 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_1 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_2 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_3 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_4 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_5 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_6 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_7 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_8 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_9 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_10 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_11 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_12 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_13 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_14 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_15 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4
XR2B_16 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=8.4

* range switches at vdd, 12 um fingers
* Their widths scale as the parts at vdd, so the two stages step within 0.3 dB.
XMS1 t1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48
XMS2 t2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=0.15 nf=32 ad=55.68 as=59.16 pd=393.28 ps=417.86

* pin filter, capacitor returned to vdd
XRf range gate vss sky130_fd_pr__res_high_po w=0.69 l=41.286
XCf gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* weak pull-up, about 1.5 uA
* an open pin then gives the high range, and a driven low pin overrides it by 30 mV
XMPU gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends load_switch
