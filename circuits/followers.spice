* Output source followers

.subckt followers cg_out cs_out outp outn vfg vsf vdd vss

* Couple and bias the outp gate
XCinp cg_out gate_p sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, bottom plate on the gate
XRgp gate_p vfg vss sky130_fd_pr__res_high_po w=0.69 l=41.29 ; 20 kohm
Xwirep gate_p vss wire_loads_follower_gate

* Drive outp
* The body is tied to the output in an isolated p-well, which removes the gmb loss (gmb/gm 0.11).
XMFP vdd gate_p outp outp sky130_fd_pr__nfet_01v8 w=78 l=0.15 nf=13 ad=12.2 as=13.2 pd=92 ps=106

* Sink the outp current
* Each of the 29 fingers and 1300 ohm units copies MNsf and its degeneration in bias
* (W 10, L 0.3, 100 uA). The 45 ohm source resistor drops 0.13 V and cuts the sink's
* drain noise, which took as much of the noise figure as the follower itself. The fingers
* are 10 um, so vdsat stays 100 mV under Vds at slow_hot; 5 um fingers kept 74 mV.
XMSP outp vsf sink_p vss sky130_fd_pr__nfet_01v8 w=290 l=0.3 nf=29 ad=43.5 as=45 pd=309 ps=331
XRSP_1 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_2 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_3 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_4 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_5 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_6 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_7 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_8 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_9 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_10 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_11 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_12 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_13 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_14 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_15 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_16 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_17 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_18 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_19 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_20 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_21 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_22 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_23 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_24 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_25 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_26 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_27 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_28 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSP_29 sink_p vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14

* Couple and bias the outn gate
XCinn cs_out gate_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgn gate_n vfg vss sky130_fd_pr__res_high_po w=0.69 l=41.29
Xwiren gate_n vss wire_loads_follower_gate

* Drive outn
XMFN vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=78 l=0.15 nf=13 ad=12.2 as=13.2 pd=92 ps=106

* Sink the outn current
XMSN outn vsf sink_n vss sky130_fd_pr__nfet_01v8 w=290 l=0.3 nf=29 ad=43.5 as=45 pd=309 ps=331
XRSN_1 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_2 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_3 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_4 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_5 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_6 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_7 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_8 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_9 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_10 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_11 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_12 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_13 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_14 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_15 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_16 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_17 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_18 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_19 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_20 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_21 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_22 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_23 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_24 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_25 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_26 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_27 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_28 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14
XRSN_29 sink_n vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14

.ends followers
