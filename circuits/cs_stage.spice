* Common-source noise-cancelling stage

.subckt cs_stage x cs_out ics vcas vdd vss

* coupling from x, bottom plates on the gate side
XCc1 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
Xwire g2 vss wire_loads_cs_gate

* input device, 8 mA at 31 uA/um
* gm2 near 67 mS; its channel noise is the largest term of the noise figure
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=324 l=0.15 nf=24 ad=43.5 as=47.0 pd=336 ps=363

* cascode with its own gate level, since the source of M2 is at ground
* L 0.3 raises its gm/gds to about 25 for supply rejection; the width keeps vdsat near 0.17 V
* and its drain capacitance balances the cs_out pole against cg_out
XM2C cs_out vcas d2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=24 ad=34.8 as=37.7 pd=250 ps=270

* replica, one 10 um finger of M2 and 1/26 of M2C; ics = I2/26
XM2R d2r ics vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=1 ad=3.9 as=3.9 pd=27.6 ps=27.6
XM2RC ics vcas d2r vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* replica node bypass, 5 pF
XCr1 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr2 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr3 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* gate feed, 20 kohm
* the coupling capacitor then ties the gate to x from 1.6 MHz up, where the replica ripple is largest
XRg ics g2 vss sky130_fd_pr__res_high_po w=0.69 l=41.286

* cascode gate bypass, 5 pF
* Cgd of M2C carries the whole cs_out ripple onto vcas, which the 2 pF filter capacitor alone passes at -28 dB
XCv1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends cs_stage
