* Common-gate input stage

.subckt cg_stage rfin x cg_out icg vcas bypass_n vdd vss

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

* source bias, 260 ohm as two 520 ohm units
* V(x) = I1 Rb stays near 0.37 V at fast_hot, where constant-gm raises I1 by 39 %,
* so M1 keeps 100 mV under the highest vcas_cg that its source gives at 1.71 V
XRb1 x vss vss sky130_fd_pr__res_high_po w=5.73 l=7.896
XRb2 x vss vss sky130_fd_pr__res_high_po w=5.73 l=7.896

* input device, 1.13 mA at 15 uA/um
* gm + gmb near 16 mS with 1/Rb puts Re(Zin) near 46 ohm at tt and 53 ohm at slow_hot,
* which holds S11 there. L 0.18 holds gm/gds near 11 at fast_hot, where the d1 ripple
* passed through gds into node x and the CS gain multiplied it.
XM1 d1 g x vss sky130_fd_pr__nfet_01v8 w=76 l=0.18 nf=10 ad=13.224 as=11.02 pd=94.68 ps=78.9

* cascode, 18 uA/um
* L 0.18 holds gm/gds near 18 at fast_hot and halves the supply ripple at d1 against
* L 0.15; 64 um keeps its Vgs low enough to leave M1 its headroom there.
XM1C cg_out vcas d1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.18 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74

* replica, a tenth of M1 and of M1C over 10 Rb
* cascoded so the replica sees the same Vds as M1; icg = I1/10
* 10 Rb is five units of Rb in series, so the ratio holds over the corners and the resistor
* mismatch stays under a third of that of the M1 finger
XM1R d1r icg xr vss sky130_fd_pr__nfet_01v8 w=7.6 l=0.18 nf=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
XM1RC icg vcas d1r vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.18 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38
XRr1 xr xr1 vss sky130_fd_pr__res_high_po w=5.73 l=7.896
XRr2 xr1 xr2 vss sky130_fd_pr__res_high_po w=5.73 l=7.896
XRr3 xr2 xr3 vss sky130_fd_pr__res_high_po w=5.73 l=7.896
XRr4 xr3 xr4 vss sky130_fd_pr__res_high_po w=5.73 l=7.896
XRr5 xr4 vss vss sky130_fd_pr__res_high_po w=5.73 l=7.896

* replica node bypass, 5 pF
* the pfet sources of icg carry supply ripple that rises with frequency
XCr1 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr2 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr3 icg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* gate feed and bypass, 100 kohm and 10 pF
* The 160 kHz corner keeps the supply ripple of icg off the gate of M1. The start-up shorts
* the feed with MYg, a pfet because the line sits 1.2 to 1.4 V above vss.
XRg icg g vss sky130_fd_pr__res_high_po w=0.35 l=100
XMYg icg bypass_n g vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
