* Load-switching network

.subckt load_switch cg_out cs_out range vdd vss
.param l1a=11.24 l1b=9.03 ws1=80 nfs1=8

* common-gate load, two series parts with a tap
XR1A_1 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1A_2 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1A_3 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1A_4 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1A_5 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1A_6 vdd t1 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR1B_1 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR1B_2 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR1B_3 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR1B_4 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR1B_5 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR1B_6 t1 cg_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}

* common-source load
XR2A_1 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_2 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_3 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_4 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_5 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_6 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_7 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_8 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_9 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_10 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_11 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_12 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_13 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_14 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_15 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_16 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_17 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2A_18 vdd t2 vss sky130_fd_pr__res_high_po w=2.85 l={l1a}
XR2B_1 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_2 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_3 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_4 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_5 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_6 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_7 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_8 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_9 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_10 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_11 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_12 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_13 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_14 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_15 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_16 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_17 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}
XR2B_18 t2 cs_out vss sky130_fd_pr__res_high_po w=2.85 l={l1b}

* range switches at vdd
XMS1 t1 gate vdd vdd sky130_fd_pr__pfet_01v8 w={ws1} l=0.15 nf={nfs1} ad={ws1*0.145} as={ws1*0.145} pd={2*ws1} ps={2*ws1}
XMS2 t2 gate vdd vdd sky130_fd_pr__pfet_01v8 w={3*ws1} l=0.15 nf={3*nfs1} ad={3*ws1*0.145} as={3*ws1*0.145} pd={6*ws1} ps={6*ws1}

* pin filter, capacitor returned to vdd
XRf range gate vss sky130_fd_pr__res_high_po w=0.69 l=41.286
XCf gate vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* weak pull-up, about 1.5 uA
* an open pin then gives the high range, and a driven low pin overrides it by 30 mV
XMPU gate vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends load_switch
