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
* The sink units match MNsf in bias (W 5, L 0.3, 100 uA), so 29 units give
* about 2.6 mA at tt.
XMSP outp vsf vss vss sky130_fd_pr__nfet_01v8 w=145 l=0.3 nf=29 ad=21.8 as=22.5 pd=159 ps=170

* Couple and bias the outn gate
XCinn cs_out gate_n sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRgn gate_n vfg vss sky130_fd_pr__res_high_po w=0.69 l=41.29
Xwiren gate_n vss wire_loads_follower_gate

* Drive outn
XMFN vdd gate_n outn outn sky130_fd_pr__nfet_01v8 w=78 l=0.15 nf=13 ad=12.2 as=13.2 pd=92 ps=106

* Sink the outn current
XMSN outn vsf vss vss sky130_fd_pr__nfet_01v8 w=145 l=0.3 nf=29 ad=21.8 as=22.5 pd=159 ps=170

.ends followers
