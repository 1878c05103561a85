* Constant-gm bias

.subckt bias icg ics vcas_cg vcas_cs vfg vsf vdd vss

* Set the reference current
* Every unit is its own nf=1 instance, because nf above 1 moves the L 0.15 nfet
* of this kit by up to 25 mV in ngspice and would break the unit ratios.
XMN1 drain1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 50 uA, 10 uA/um, gm/Id 14, gm/gds 13 at tt
XMN2_1 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; K = 4 units of MN1, 2.5 uA/um, gm/Id 19
XMN2_2 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2_3 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2_4 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRref source2 vss vss sky130_fd_pr__res_high_po w=2.85 l=10.67 ; 1.36 kohm sets Iref = 50 uA at tt

* Cascode the reference pair
* MN3 and MN4 hold the drains of MN1 and MN2 at the same level, because the DIBL
* of MN2 at L 0.15 would otherwise give Iref a supply sensitivity of several %/V.
XMN3 gate_n cas_n drain1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2.5 uA/um, gm/gds 130
XMN4 gate_p cas_n drain2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Close the loop
XMP1_1 mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; 12.5 uA per unit, 0.25 uA/um, gm/Id 16, Vsd 0.18 V at tt
XMP1_2 mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_3 mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1_4 mid1 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP1C_1 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; 0.5 uA/um, gm/Id 15, gm/gds 140
XMP1C_2 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1C_3 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP1C_4 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2_1 mid2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_2 mid2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_3 mid2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2_4 mid2 gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2C_1 gate_p cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C_2 gate_p cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C_3 gate_p cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMP2C_4 gate_p cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Bias the nfet cascodes
XMPnb mid_nb gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPnbC cas_n cas_p mid_nb vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMNB cas_n cas_n cas_n_source vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same density as MN3
XRnb cas_n_source vss vss sky130_fd_pr__res_high_po w=1.41 l=102.84 ; 24 kohm puts drain1 and drain2 near 0.30 V

* Bias the pfet cascodes
XMPB cas_p_top cas_p_top vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.5 nf=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 ; 1.4 uA/um
XRpt cas_p_top cas_p vss sky130_fd_pr__res_high_po w=1.41 l=76.83 ; 18 kohm sets Vsd of every main pfet, 0.18 V at tt
XMNpb cas_p cas_n cas_p_sink vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNpbm cas_p_sink gate_n vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; about 9 uA

* Bypass the bias lines
XCgp gate_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcp cas_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcn cas_n vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Start the loop
* The start-up senses the current of a cascoded pfet copy rather than a gate voltage,
* because gate_n and gate_p float while the cascodes are off. Until that copy conducts,
* MS3 and MS4 inject into gate_n and cas_n and MS7 pulls cas_p down.
XMS1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pull-up, 2 uA
XMS5 sense_mid gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1.5 uA copy of the loop
XMS5C sense cas_p sense_mid vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS6 sense sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_1 start sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks 6 uA against the 2 uA pull-up
XMS2_2 start sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_3 start sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2_4 start sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 vdd start gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off in operation, Vgs = -0.76 V at tt
XMS4 vdd start cas_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 cas_p start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Source icg, 9 units of 12.5 uA
* Nine units give I1/10 to the CG replica, so I1 is near 1.13 mA at tt.
* The replica holds icg near 1.15 V, which leaves this pair about 0.5 V at 1.71 V.
XMPcg1 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg2 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg3 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg4 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg5 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg6 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg7 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg8 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcg9 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcgC1 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 ; Vsd 0.31 V at tt, 0.14 V at slow_hot
XMPcgC2 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC3 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC4 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC5 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC6 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC7 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC8 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcgC9 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Source ics, 25 units of 12.5 uA
* They give I2/26 to the CS replica, so I2 is near 8.1 mA at tt.
XMPcs1 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs2 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs3 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs4 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs5 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs6 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs7 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs8 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs9 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs10 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs11 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs12 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs13 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs14 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs15 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs16 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs17 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs18 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs19 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs20 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs21 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs22 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs23 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs24 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcs25 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPcsC1 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC2 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC3 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC4 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC5 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC6 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC7 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC8 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC9 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC10 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC11 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC12 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC13 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC14 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC15 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC16 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC17 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC18 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC19 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC20 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC21 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC22 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC23 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC24 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPcsC25 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Set and filter vcas_cg
* Four units charge the cascode bypass in the stages (about 7 pF) in about 0.2 us (C V / I),
* and the bypass there does the filtering, so the series resistor is only 10 kohm.
XMPvcg1 mid_vcg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcg2 mid_vcg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcg3 mid_vcg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcg4 mid_vcg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcgC1 level_cg cas_p mid_vcg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcgC2 level_cg cas_p mid_vcg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcgC3 level_cg cas_p mid_vcg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcgC4 level_cg cas_p mid_vcg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMNcg1 level_cg level_cg source_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNcg2 level_cg level_cg source_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcg source_cg vss vss sky130_fd_pr__res_high_po w=1.41 l=39.331 ; 9.35 kohm, 50 mV per kohm
XClcg level_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRfcg level_cg vcas_cg vss sky130_fd_pr__res_high_po w=0.69 l=20.086 ; 10 kohm
XCfcg vcas_cg vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Set and filter vcas_cs
* Set so M2 keeps about 0.11 V above vdsat at every corner; M2C takes what cs_out leaves.
XMPvcs1 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcs2 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcs3 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcs4 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvcsC1 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcsC2 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcsC3 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvcsC4 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMNcs1 level_cs level_cs source_cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNcs2 level_cs level_cs source_cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcs source_cs vss vss sky130_fd_pr__res_high_po w=1.41 l=22.207 ; 5.4 kohm, 50 mV per kohm
XClcs level_cs vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRfcs level_cs vcas_cs vss sky130_fd_pr__res_high_po w=0.69 l=20.086 ; 10 kohm
XCfcs vcas_cs vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Set vfg
* MNfg runs at the density of one follower unit, so the follower outputs sit near
* the drop across Rfg (50 mV per kohm).
XMPvfg1 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvfg2 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvfg3 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvfg4 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvfgC1 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvfgC2 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvfgC3 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvfgC4 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMNfg level_fg level_fg source_fg source_fg sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 33 uA/um, the density of a follower finger, in the followers' isolated p-well
XRfg source_fg vss vss sky130_fd_pr__res_high_po w=1.41 l=27.84
XRffg level_fg vfg vss sky130_fd_pr__res_high_po w=0.69 l=104.89
XCffg vfg vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Set vsf
* MNsf is the reference of the follower sinks. Each follower holds 29 units of MNsf,
* so each sink carries 29 times 100 uA less about 10 % for its lower Vds.
XMPvsf1 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf2 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf3 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf4 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf5 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf6 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf7 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsf8 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPvsfC1 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC2 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC3 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC4 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC5 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC6 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC7 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMPvsfC8 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMNsf level_sf level_sf source_sf vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 100 uA, 20 uA/um, vdsat 0.17 V
XRsf source_sf vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14 ; one follower degeneration unit
XRfsf level_sf vsf vss sky130_fd_pr__res_high_po w=0.69 l=41.29
XCfsf vsf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends bias
