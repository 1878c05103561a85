* Common-source noise-cancelling stage

.subckt cs_stage x cs_out ics vcas vdd vss

* coupling from x, bottom plates on the gate side
XCc1 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCc3 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* input device, 8 mA at 31 uA/um
* gm2 near 67 mS; its channel noise is the largest term of the noise figure
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=260 l=0.15 nf=26 ad=37.7 as=40.6 pd=268 ps=288

* cascode with its own gate level, since the source of M2 is at ground
* L 0.3 raises its gm/gds to about 25 for supply rejection; the width keeps vdsat near 0.17 V
* and its drain capacitance balances the cs_out pole against cg_out
XM2C cs_out vcas d2 vss sky130_fd_pr__nfet_01v8 w=360 l=0.3 nf=36 ad=52.2 as=55.1 pd=371 ps=391

* replica, two 10 um fingers of M2 and 1/13 of M2C; ics = I2/13
* two fingers, because the offset of a single finger against M2 alone moved I2 by more
* than the 5 % its spread row allows; each finger costs 0.31 mA
XM2R d2r ics vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XM2RC ics vcas d2r vss sky130_fd_pr__nfet_01v8 w=27.7 l=0.3 nf=2 ad=4.02 as=8.03 pd=28.3 ps=56.6

* replica node bypass, 5 pF
XCr1 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr2 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr3 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* gate feed, 10 kohm
* the coupling capacitor ties the gate to x from 3.2 MHz up, where the replica ripple rises;
* 20 kohm left the gate settling beyond the 1 us power-up of the function bench at slow_hot
XRg ics g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.086

* cascode gate bypass, 5 pF
* Cgd of M2C carries the whole cs_out ripple onto vcas, which the 2 pF filter capacitor alone passes at -28 dB
XCv1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends cs_stage
