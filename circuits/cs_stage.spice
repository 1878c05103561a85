* Common-source noise-cancelling stage

.subckt cs_stage x cs_out ics vbleed vbleed_cas vcas bypass bypass_n vdd vss

* coupling from x, 3.4 pF, bottom plates on the gate side
* two units hold 0.88 of the x swing at the gate and keep C at node x down
XCc1 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCc2 x g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* input device, 7.45 mA at 27 uA/um
* gm2 near 67 mS; its channel noise is the largest term of the noise figure. Its gate
* capacitance lies behind Cc at node x, so the fingers are 11.5 um and not wider.
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=276 l=0.15 nf=24 ad=40.02 as=43.355 pd=282.96 ps=306.54

* cascode, two thirds of I2 at 17 uA/um
* L 0.25 puts the d2 pole near 7 to 10 GHz on the drawn core, so the CS path lags at d2
* by part of what the slower cg_out costs the CG path. Longer cascodes matched the phase
* better, but their channel noise, lifted by the d2 capacitance at 2.4 GHz, cost 0.2 to
* 0.4 dB of noise figure at slow_hot.
XM2C cs_out vcas d2 vss sky130_fd_pr__nfet_01v8 w=300 l=0.25 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54

* bleed into d2, a third of I2 in eight slices of the replica bleed
* A third leaves cs_out near 0.9 V at fast_hot and keeps the bleed's noise and its
* capacitance at d2 small. MB at L 0.2 over 90 ohm (0.22 V) holds the bleed's output
* conductance at 22 to 82 uS, under 0.012 of 1/R2. MBC sits in its own n-well on its
* source, which takes its body effect off vbleed_cas (0.21 V at slow_cold) and its
* drain junction off vdd.
XRdb_1 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_2 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_3 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_4 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_5 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_6 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_7 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRdb_8 vdd sb vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XMB sbc vbleed sb vdd sky130_fd_pr__pfet_01v8 w=288 l=0.2 nf=24 ad=41.76 as=45.24 pd=294.96 ps=319.54
XMBC d2 vbleed_cas sbc sbc sky130_fd_pr__pfet_01v8 w=384 l=0.15 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5

* supply trim on the bleed source, 44 fF to vss
* It shunts the ripple that Rdb passes to the source of MB above 0.3 GHz. Without it the
* ripple fractions at cg_out and cs_out part by 0.035 at 1 GHz at tt and 0.047 at fast_cold.
XCsb sb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* replica, three fingers of M2, one slice of the bleed and 1/8 of M2C
* ics = I2/8 less the replica bleed, so M2RC carries the same fraction as M2C,
* d2r follows d2 and I2 does not rise with d2
XM2R d2r ics vss vss sky130_fd_pr__nfet_01v8 w=34.5 l=0.15 nf=3 ad=6.67 as=6.67 pd=47.16 ps=47.16
XM2RC ics vcas d2r vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.25 nf=3 ad=7.25 as=7.25 pd=51.16 ps=51.16
XRdbr vdd sbr vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XMBR sbrc vbleed sbr vdd sky130_fd_pr__pfet_01v8 w=36 l=0.2 nf=3 ad=6.96 as=6.96 pd=49.16 ps=49.16
XMBRC d2r vbleed_cas sbrc sbrc sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* replica node bypass, 5 pF
XCr1 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr2 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCr3 ics vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

* gate feed, 100 kohm
* Behind the coupling capacitor the feed passes ics ripple to the gate of M2 only below
* 0.5 MHz. The start-up shorts it with a transmission gate, because the line sits near
* 0.85 V, where neither device alone conducts at a low supply.
XRg ics g2 vss sky130_fd_pr__res_high_po w=0.35 l=100
XMYgn ics bypass g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMYgp ics bypass_n g2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bypass, 5 pF
XCv1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28
XCv3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28

.ends cs_stage
