* Common-source noise-cancelling stage

.subckt cs_stage x cs_out ics vbleed vbleed_cas vcas vdd vss
.param ldeg=11.3 wb=16 lb=0.15 nfb=2 wbc=24 lbc=0.15

* coupling from x, 3.4 pF, bottom plates on the gate side
* two units hold 0.93 of the x swing at the gate and keep C at node x down
XCc1 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* input device, 7.5 mA at 27 uA/um
* gm2 near 66 mS; its channel noise is the largest term of the noise figure. Its gate
* capacitance lies behind Cc at node x, so the fingers are 11.5 um and not wider.
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=276 l=0.15 nf=24 ad=40.0 as=43.4 pd=283 ps=307

* cascode with its own gate level, since the source of M2 is at ground
* L 0.3 raises its gm/gds to about 40 for supply rejection; 240 um keeps its drain
* capacitance low enough for a cs_out pole near the cg_out pole
XM2C cs_out vcas d2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.3 nf=24 ad=34.8 as=37.7 pd=250 ps=270

* replica, two 11.5 um fingers of M2 and 1/12 of M2C; ics = I2/12
* two fingers, because the offset of a single finger against M2 alone moved I2 by more
* than the 5 % its spread row allows
XM2R d2r ics vss vss sky130_fd_pr__nfet_01v8 w=23 l=0.15 nf=2 ad=3.34 as=6.67 pd=23.58 ps=47.16
XM2RC ics vcas d2r vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2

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


* bleed into d2, twelve slices of the replica bleed
XRdb_1 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_2 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_3 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_4 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_5 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_6 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_7 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_8 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_9 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_10 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_11 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XRdb_12 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XMB sbc vbleed sb vdd sky130_fd_pr__pfet_01v8 w={12*wb} l={lb} nf={12*nfb} ad={12*wb*0.145} as={12*wb*0.145} pd={24*wb} ps={24*wb}
XMBC d2 vbleed_cas sbc vdd sky130_fd_pr__pfet_01v8 w={12*wbc} l={lbc} nf={12*nfb} ad={12*wbc*0.145} as={12*wbc*0.145} pd={24*wbc} ps={24*wbc}

* replica bleed
XRdbr vdd sbr vss sky130_fd_pr__res_high_po w=5.73 l={ldeg}
XMBR sbrc vbleed sbr vdd sky130_fd_pr__pfet_01v8 w={wb} l={lb} nf={nfb} ad={wb*0.145} as={wb*0.145} pd={2*wb} ps={2*wb}
XMBRC d2r vbleed_cas sbrc vdd sky130_fd_pr__pfet_01v8 w={wbc} l={lbc} nf={nfb} ad={wbc*0.145} as={wbc*0.145} pd={2*wbc} ps={2*wbc}

.ends cs_stage
