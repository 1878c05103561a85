SENBAL followers unit by unit
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

* Write the followers as separate one-finger units
* Each follower is 13 units of 6 um, and each sink 29 units of 5 um, each on its own 1300 ohm
* degeneration unit, so no finger shares a source node or a diffusion with another.
.subckt followers_units cg_out cs_out outp outn vfg vsf vdd vss
XCinp cg_out gate_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgp gate_p vfg vss sky130_fd_pr__res_high_po w=0.69 l=41.29
Xwirep gate_p vss wire_loads_follower_gate
XCinn cs_out gate_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgn gate_n vfg vss sky130_fd_pr__res_high_po w=0.69 l=41.29
Xwiren gate_n vss wire_loads_follower_gate

* Drive and sink outp
XMFP_1 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_2 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_3 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_4 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_5 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_6 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_7 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_8 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_9 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_10 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_11 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_12 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFP_13 vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSP_1 outp vsf sink_p_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_1 sink_p_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_2 outp vsf sink_p_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_2 sink_p_2 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_3 outp vsf sink_p_3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_3 sink_p_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_4 outp vsf sink_p_4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_4 sink_p_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_5 outp vsf sink_p_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_5 sink_p_5 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_6 outp vsf sink_p_6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_6 sink_p_6 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_7 outp vsf sink_p_7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_7 sink_p_7 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_8 outp vsf sink_p_8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_8 sink_p_8 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_9 outp vsf sink_p_9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_9 sink_p_9 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_10 outp vsf sink_p_10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_10 sink_p_10 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_11 outp vsf sink_p_11 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_11 sink_p_11 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_12 outp vsf sink_p_12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_12 sink_p_12 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_13 outp vsf sink_p_13 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_13 sink_p_13 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_14 outp vsf sink_p_14 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_14 sink_p_14 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_15 outp vsf sink_p_15 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_15 sink_p_15 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_16 outp vsf sink_p_16 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_16 sink_p_16 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_17 outp vsf sink_p_17 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_17 sink_p_17 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_18 outp vsf sink_p_18 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_18 sink_p_18 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_19 outp vsf sink_p_19 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_19 sink_p_19 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_20 outp vsf sink_p_20 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_20 sink_p_20 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_21 outp vsf sink_p_21 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_21 sink_p_21 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_22 outp vsf sink_p_22 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_22 sink_p_22 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_23 outp vsf sink_p_23 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_23 sink_p_23 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_24 outp vsf sink_p_24 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_24 sink_p_24 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_25 outp vsf sink_p_25 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_25 sink_p_25 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_26 outp vsf sink_p_26 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_26 sink_p_26 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_27 outp vsf sink_p_27 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_27 sink_p_27 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_28 outp vsf sink_p_28 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_28 sink_p_28 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSP_29 outp vsf sink_p_29 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSP_29 sink_p_29 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14

* Drive and sink outn
XMFN_1 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_2 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_3 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_4 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_5 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_6 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_7 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_8 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_9 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_10 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_11 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_12 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN_13 vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSN_1 outn vsf sink_n_1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_1 sink_n_1 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_2 outn vsf sink_n_2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_2 sink_n_2 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_3 outn vsf sink_n_3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_3 sink_n_3 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_4 outn vsf sink_n_4 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_4 sink_n_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_5 outn vsf sink_n_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_5 sink_n_5 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_6 outn vsf sink_n_6 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_6 sink_n_6 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_7 outn vsf sink_n_7 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_7 sink_n_7 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_8 outn vsf sink_n_8 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_8 sink_n_8 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_9 outn vsf sink_n_9 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_9 sink_n_9 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_10 outn vsf sink_n_10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_10 sink_n_10 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_11 outn vsf sink_n_11 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_11 sink_n_11 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_12 outn vsf sink_n_12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_12 sink_n_12 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_13 outn vsf sink_n_13 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_13 sink_n_13 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_14 outn vsf sink_n_14 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_14 sink_n_14 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_15 outn vsf sink_n_15 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_15 sink_n_15 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_16 outn vsf sink_n_16 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_16 sink_n_16 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_17 outn vsf sink_n_17 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_17 sink_n_17 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_18 outn vsf sink_n_18 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_18 sink_n_18 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_19 outn vsf sink_n_19 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_19 sink_n_19 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_20 outn vsf sink_n_20 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_20 sink_n_20 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_21 outn vsf sink_n_21 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_21 sink_n_21 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_22 outn vsf sink_n_22 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_22 sink_n_22 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_23 outn vsf sink_n_23 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_23 sink_n_23 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_24 outn vsf sink_n_24 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_24 sink_n_24 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_25 outn vsf sink_n_25 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_25 sink_n_25 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_26 outn vsf sink_n_26 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_26 sink_n_26 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_27 outn vsf sink_n_27 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_27 sink_n_27 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_28 outn vsf sink_n_28 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_28 sink_n_28 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XMSN_29 outn vsf sink_n_29 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRSN_29 sink_n_29 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14

.ends followers_units

* Place the product beside a copy whose followers are written unit by unit
.subckt senbal_units rfin outp outn range vdd vss
Xcore rfin x cg_out cs_out icg ics vcas_cg vcas_cs range vdd vss senbal_core
Xbias icg ics vcas_cg vcas_cs vfg vsf vdd vss bias
Xfollowers cg_out cs_out outp outn vfg vsf vdd vss followers_units
Xwires outp outn vdd vss wire_loads_top
.ends senbal_units

xdut rfin outp outn range vdd_rail 0 senbal
xsurroundings rfin outp outn range vdd_rail surroundings
xunits rfin_units outp_units outn_units range_units vdd_units 0 senbal_units
xsurroundings_units rfin_units outp_units outn_units range_units vdd_units surroundings

.control
set num_threads=1
op

* Print the product's currents
let follower_p = @m.xdut.xfollowers.xmfp.msky130_fd_pr__nfet_01v8[id]*1e3
let follower_n = @m.xdut.xfollowers.xmfn.msky130_fd_pr__nfet_01v8[id]*1e3
let sink_p = @m.xdut.xfollowers.xmsp.msky130_fd_pr__nfet_01v8[id]*1e3
let sink_n = @m.xdut.xfollowers.xmsn.msky130_fd_pr__nfet_01v8[id]*1e3
echo "product_follower_p_ma = $&follower_p"
echo "product_follower_n_ma = $&follower_n"
echo "product_sink_p_ma = $&sink_p"
echo "product_sink_n_ma = $&sink_n"

* Sum the units
let units_follower_p = 0
let units_follower_n = 0
let index = 1
repeat 13
  let units_follower_p = units_follower_p + @m.xunits.xfollowers.xmfp_{$&index}.msky130_fd_pr__nfet_01v8[id]*1e3
  let units_follower_n = units_follower_n + @m.xunits.xfollowers.xmfn_{$&index}.msky130_fd_pr__nfet_01v8[id]*1e3
  let index = index + 1
end
let units_sink_p = 0
let units_sink_n = 0
let index = 1
repeat 29
  let units_sink_p = units_sink_p + @m.xunits.xfollowers.xmsp_{$&index}.msky130_fd_pr__nfet_01v8[id]*1e3
  let units_sink_n = units_sink_n + @m.xunits.xfollowers.xmsn_{$&index}.msky130_fd_pr__nfet_01v8[id]*1e3
  let index = index + 1
end
echo "units_follower_p_ma = $&units_follower_p"
echo "units_follower_n_ma = $&units_follower_n"
echo "units_sink_p_ma = $&units_sink_p"
echo "units_sink_n_ma = $&units_sink_n"

* Print the differences and the output levels
let difference_follower = (units_follower_p/follower_p - 1)*100
let difference_sink = (units_sink_p/sink_p - 1)*100
echo "units_follower_p_difference_pct = $&difference_follower"
echo "units_sink_p_difference_pct = $&difference_sink"
echo "product_outp_v = $&v(outp)"
echo "units_outp_v = $&v(outp_units)"
.endc

.end
