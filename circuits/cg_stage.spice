* Common-gate input stage

.subckt cg_stage rfin x cg_out icg vcas vdd vss
.param lrb=10.63 wm1=110

* input DC block, bottom plates on rfin
* 15.1 pF holds S11 near -10 dB at 0.4 GHz; more costs bottom-plate capacitance at 2.4 GHz
XCin1 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin2 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin3 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin4 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin5 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin6 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin7 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin8 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCin9 x rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* source bias, 270 ohm as two 540 ohm units
* V(x) = I1 Rb near 0.3 V keeps vcas below 1.45 V at 1.71 V and -40 C
XRb1 x vss vss sky130_fd_pr__res_high_po w=5.73 l={lrb}
XRb2 x vss vss sky130_fd_pr__res_high_po w=5.73 l={lrb}

* input device, 1.1 mA at 11 uA/um
* gm + gmb near 16 mS with 1/Rb gives the 50 ohm match
XM1 d1 g x vss sky130_fd_pr__nfet_01v8 w={wm1} l=0.15 nf=10 ad={wm1*0.174} as={wm1*0.145} pd={wm1*1.23} ps={wm1*1.03}

* cascode, 19 uA/um
* 60 um lifts d1, so M1 stays out of triode at the slow corners with tt cascode levels.
* Four 15 um fingers keep the drains inside both halves, for the cg_out pole.
XM1C cg_out vcas d1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.1 pd=61.2 ps=91.7

* replica, a tenth of M1 and of M1C over 10 Rb
* cascoded so the replica sees the same Vds as M1; icg = I1/10
* 10 Rb is five units of Rb in series, so the ratio holds over the corners and the resistor
* mismatch stays under a third of that of the 10 um finger
XM1R d1r icg xr vss sky130_fd_pr__nfet_01v8 w={wm1/10} l=0.15 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1RC icg vcas d1r vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRr1 xr xr1 vss sky130_fd_pr__res_high_po w=5.73 l={lrb}
XRr2 xr1 xr2 vss sky130_fd_pr__res_high_po w=5.73 l={lrb}
XRr3 xr2 xr3 vss sky130_fd_pr__res_high_po w=5.73 l={lrb}
XRr4 xr3 xr4 vss sky130_fd_pr__res_high_po w=5.73 l={lrb}
XRr5 xr4 vss vss sky130_fd_pr__res_high_po w=5.73 l={lrb}

* replica node bypass, 5 pF
* the pfet sources of icg carry supply ripple that rises with frequency
XCr1 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr2 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr3 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* gate feed and bypass, 10 kohm and 10 pF
XRg icg g vss sky130_fd_pr__res_high_po w=0.69 l=20.086
XCg1 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCg2 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCg3 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCg4 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCg5 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCg6 g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* cascode gate bypass, 5 pF
XCv1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends cg_stage
