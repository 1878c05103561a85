* Load-switching network

.subckt load_switch cg_out cs_out range vdd vss

* common-gate load, three 1300 ohm units (433 ohm)
* every load is built of the same unit so R1/R2 holds over process and layout
XR1_1 vdd cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR1_2 vdd cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR1_3 vdd cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14

* common-source load, ten units (130 ohm)
XR2_1 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_2 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_3 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_4 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_5 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_6 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_7 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_8 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_9 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2_10 vdd cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14

* low-range branches, each unit count short of its load by the switch Ron
* A switch at about 25 % of the branch costs a third of the width of one at 9 %,
* so the off branch loads cg_out and cs_out with a third of the junction.
XR1L_1 s1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR1L_2 s1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR1L_3 s1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR1L_4 s1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_1 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_2 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_3 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_4 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_5 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_6 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_7 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_8 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_9 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_10 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_11 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_12 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XR2L_13 s2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l=10.14

* range switches at vdd, widths in the ratio of their Ron shares
XMS1 s1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=4.6 as=5.8 pd=37 ps=47 ; 108 ohm, R1L + Ron = R1
XMS2 s2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=19.7 pd=126 ps=139 ; 29 ohm, R2L + Ron = R2

* pin filter, capacitor returned to vdd
XRf range gate vss sky130_fd_pr__res_high_po w=0.69 l=41.286
XCf gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* weak pull-up, about 1.5 uA
* an open pin then gives the high range, and a driven low pin overrides it by 30 mV
XMPU gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends load_switch
