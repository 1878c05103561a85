* Constant-gm bias

.subckt bias icg ics vbleed vbleed_cas vcas_cg vcas_cs vfg vsf bypass bypass_n vdd vss

* Set the reference current
* The offset of this pair moves every bias current together, so it is long, wide and in
* moderate inversion, where its current still tracks the L 0.15 devices of the core over
* the corners. Every unit is its own nf=1 instance. Operating figures beside the devices
* are from a plain ngspice operating point of the whole circuit, schematic.
XMN1_1 drain1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 50 uA a unit, gm/Id 9.5 at tt
XMN1_2 drain1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_1 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; K = 24, 2.1 uA a unit, gm/Id 22 at tt
XMN2_2 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_3 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_4 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_5 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_6 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_7 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_8 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_9 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_10 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_11 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_12 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_13 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_14 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_15 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_16 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_17 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_18 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_19 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_20 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_21 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_22 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_23 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_24 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_25 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_26 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_27 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_28 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_29 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_30 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_31 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_32 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_33 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_34 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_35 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_36 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_37 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_38 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_39 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_40 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_41 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_42 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_43 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_44 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_45 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_46 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_47 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_48 drain2 gate_n source2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRref source2 vss vss sky130_fd_pr__res_high_po w=5.73 l=27.58 ; 1.63 kohm, 164 mV at 100 uA

* Cascode the reference pair
XMN3 gate_n cas_n drain1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; gm/gds 150 at tt
XMN4 gate_loop cas_n drain2 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Close the loop
* The pfet unit is sized for matching (0.8 % a unit at tt by the kit's mismatch model) and
* for a low Vsg (1.24 V at slow_cold), so the loop starts well below 1.61 V of a rising supply.
* Each branch carries 100 uA, so the diode settles gate_loop, and through the bypass the 55 pF
* on gate_p, in about 0.1 us.
XMP1_1 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 12.5 uA a unit, gm/Id 12, Vsd 0.20 V against vdsat 0.13 V at tt
XMP1_2 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_3 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_4 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_5 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_6 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_7 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1_8 mid1 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP1C_1 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; gm/gds 120
XMP1C_2 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_3 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_4 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_5 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_6 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_7 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C_8 gate_n cas_p mid1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2_1 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_2 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_3 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_4 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_5 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_6 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_7 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2_8 mid2 gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP2C_1 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_2 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_3 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_4 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_5 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_6 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_7 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C_8 gate_loop cas_p mid2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Bias the nfet cascodes
* drain1 and drain2 sit near 0.31 V, 130 mV above vdsat of MN1 at tt
* Four units charge the 5 pF of cascode gates on cas_n within the start-up, so MN3 conducts
* before gate_n runs up to vdd.
XMPnb_1 mid_nb gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPnb_2 mid_nb gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPnb_3 mid_nb gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPnb_4 mid_nb gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPnbC_1 cas_n cas_p mid_nb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPnbC_2 cas_n cas_p mid_nb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPnbC_3 cas_n cas_p mid_nb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPnbC_4 cas_n cas_p mid_nb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB cas_n cas_n cas_n_source vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; density of MN3 and MN4
XRnb cas_n_source vss vss sky130_fd_pr__res_high_po w=2.85 l=52.6 ; 6.25 kohm

* Bias the pfet cascodes
* MPB runs at the density of the cascodes, so Rpt alone sets the Vsd of every pfet unit.
XMPB cas_p_top cas_p_top vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRpt cas_p_top cas_p vss sky130_fd_pr__res_high_po w=0.69 l=48 ; 23 kohm
XMNpb cas_p cas_n cas_p_sink vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNpbm cas_p_sink gate_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; a quarter of an MN1 unit

* Drive cas_p faster during start-up
* An eightfold copy of the branch above drives cas_p through MNfs while the bypass is
* asserted, so cas_p and its 12 pF recover from the kick in about 50 ns, and MS7f pulls it
* down hard during the kick. Once released, the copy draws nothing.
XMPBf fast_top fast_top vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRptf fast_top fast_out vss sky130_fd_pr__res_high_po w=2.85 l=21.5 ; 2.57 kohm
XMNfc fast_out cas_n fast_cascode vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNfe fast_cascode bypass fast_sink vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XMNfm fast_sink gate_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; two MN1 units
XMS7f fast_out start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNfs fast_out bypass cas_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; cas_p sits at 0.33 to 0.47 V

* Bypass the bias lines
XCgp gate_loop vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, holds the loop units to vdd near 10 MHz
XCcp cas_p vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcn cas_n vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Start the loop
* While gate_n or cas_n is low, start stays high, MS3 pulls gate_loop down and MS7 pulls cas_p down.
* The sense needs both, because gate_n can float high while the cascodes are still off.
* No device of the start-up drives cas_n, because such a follower left gmin stepping
* without a path to the operating point.
XMS1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up, 2.8 uA at tt
XMS2 start gate_n sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2C sense cas_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 gate_loop start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off in operation, start near 30 mV
XMS7 cas_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so cas_p recovers quickly

* Filter the gate of the line sources
* Every source of a line mirrors gate_loop through Rgp, and the gates of those sources
* (about 35 pF, nearly all of it to vdd) with MCgp hold gate_p to vdd above 60 kHz. Their
* currents then carry the ripple of the loop no longer, which stops the ripple of icg and
* ics at its source. The source of vcas_cg stays on gate_loop, because it runs in triode
* near vdd and its overlap would carry level_cg onto gate_p.
XRgp gate_loop gate_p vdd sky130_fd_pr__res_high_po w=0.35 l=49.5 ; 50 kohm into 55 pF, 60 kHz
XMYgp gate_loop bypass gate_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8 ; gate_p sits 1.0 to 1.24 V under vdd
XMYgpp gate_loop bypass_n gate_p vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; passes the kick, while gate_p is still high
XMCgp vdd gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=10 nf=12 ad=34.8 as=37.7 pd=256 ps=280 ; 20 pF to vdd

* Hold the cascode gate to vdd
* The overlap of the cascodes couples their drains, all of them lines referred to vss, onto
* cas_p, and cas_p passes it to gate_p through the units.
XMCcp vdd cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=10 nf=6 ad=17.4 as=20.3 pd=128 ps=150 ; 10 pF, gate oxide four times as dense as a MIM

* Sense the supply
* The beta multiplier holds gate_n within 10 mV of 0.78 V at every corner, so half of vdd
* crosses it near 1.56 V.
XRv1 vdd supply_half vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm
XRv2 supply_half vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* Compare half the supply with gate_n
XMNct tail gate_n vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; a quarter of an MN1 unit
XMNca ready_n supply_half tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNcb compare_mirror gate_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPca compare_mirror compare_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPcb ready_n compare_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Time the release
* Rt charges Ct once the start-up is idle and half the supply is above gate_n. A resistor
* and not a copy of the loop current sets the delay, because the loop runs at several times
* its current just after the kick.
XRt vdd timer vss sky130_fd_pr__res_high_po w=0.35 l=290 ; 290 kohm
XCt timer vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 ; 2 pF, about 0.35 us to the inverter threshold
XMNrr timer ready_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNrs timer start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive the bypass
XMPi1 bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi1 bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPi2 bypass_n bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi2 bypass_n bypass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bypass the line filters
* Each switch is chosen by the level of its line: pfets for the cascode levels near
* 1.1 to 1.6 V, nfets for the bleed levels near 0.1 to 0.7 V.
XMYcg level_cg bypass_n vcas_cg vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYcs level_cs bypass_n vcas_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYbl level_bl bypass vbleed vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMYbc level_bc bypass vbleed_cas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clamp the replica nodes during start-up
* Until vcas_cg and vcas_cs are up, the replica cascodes are off and icg and ics would rise
* to vdd and overcharge the gates of M1 and M2. Each clamp then spills into its cascode line
* instead, and it is off in operation, where the replica node sits below the line.
XMCcg icg icg vcas_cg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCcs ics ics vcas_cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Source icg, 9 units of 12.5 uA
* Nine units give I1/10 to the CG replica, so I1 is near 1.13 mA at tt.
XMPcg_1 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_2 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_3 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_4 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_5 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_6 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_7 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_8 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcg_9 mid_cg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcgC_1 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; Vsd 0.45 V at tt, 0.32 V at slow_hot
XMPcgC_2 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_3 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_4 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_5 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_6 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_7 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_8 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcgC_9 icg cas_p mid_cg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Source ics, 50 units of 12.5 uA
* I2 is eight times ics plus the bleed, near 7.5 mA at tt.
XMPcs_1 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_2 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_3 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_4 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_5 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_6 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_7 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_8 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_9 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_10 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_11 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_12 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_13 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_14 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_15 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_16 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_17 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_18 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_19 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_20 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_21 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_22 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_23 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_24 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_25 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_26 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_27 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_28 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_29 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_30 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_31 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_32 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_33 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_34 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_35 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_36 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_37 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_38 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_39 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_40 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_41 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_42 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_43 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_44 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_45 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_46 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_47 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_48 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_49 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcs_50 mid_cs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPcsC_1 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_2 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_3 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_4 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_5 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_6 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_7 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_8 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_9 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_10 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_11 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_12 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_13 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_14 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_15 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_16 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_17 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_18 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_19 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_20 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_21 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_22 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_23 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_24 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_25 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_26 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_27 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_28 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_29 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_30 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_31 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_32 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_33 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_34 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_35 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_36 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_37 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_38 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_39 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_40 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_41 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_42 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_43 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_44 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_45 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_46 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_47 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_48 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_49 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPcsC_50 ics cas_p mid_cs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Set and filter vcas_cg
* The cascode bypass in the stage (5 pF) does the filtering, so the series resistor is small
* and vcas_cg settles within the power-up of the function bench.
* The source has no cascode, because level_cg sits within 0.25 V of a 1.71 V supply at
* 85 C, where a cascoded pair went into triode and passed -15 dB of the ripple.
XMPvcg_1 level_cg gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcg_2 level_cg gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcg_3 level_cg gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcg_4 level_cg gate_loop vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNcg1 level_cg level_cg source_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNcg2 level_cg level_cg source_cg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcg source_cg vss vss sky130_fd_pr__res_high_po w=1.41 l=49.595 ; 11.7 kohm, 50 mV per kohm
XClcg level_cg vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRfcg level_cg vcas_cg vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm into the 5 pF in the stage, 150 kHz

* Set and filter vcas_cs
* Set so M2 keeps about 0.11 V above vdsat at every corner; M2C takes what cs_out leaves.
XMPvcs_1 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcs_2 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcs_3 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcs_4 mid_vcs gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvcsC_1 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvcsC_2 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvcsC_3 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvcsC_4 level_cs cas_p mid_vcs vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNcs1 level_cs level_cs source_cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNcs2 level_cs level_cs source_cs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRcs source_cs vss vss sky130_fd_pr__res_high_po w=1.41 l=22.207 ; 5.4 kohm, 50 mV per kohm
XClcs level_cs vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XRfcs level_cs vcas_cs vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm into the 5 pF in the stage and M2C's 0.4 pF, 300 kHz

* Set vfg
* MNfg runs at the density of one follower unit, so the follower outputs sit near
* the drop across Rfg (50 mV per kohm).
XMPvfg_1 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvfg_2 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvfg_3 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvfg_4 mid_vfg gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvfgC_1 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvfgC_2 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvfgC_3 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvfgC_4 level_fg cas_p mid_vfg vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNfg level_fg level_fg source_fg source_fg sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 33 uA/um, the density of a follower finger, in the followers' isolated p-well
XRfg source_fg vss vss sky130_fd_pr__res_high_po w=1.41 l=27.84
XRffg level_fg vfg vss sky130_fd_pr__res_high_po w=0.69 l=20.086 ; 10 kohm, for settling; vfg reaches both followers alike
XCffg vfg vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Set vsf
* MNsf is the reference of the follower sinks. Each follower holds 29 units of MNsf,
* so each sink carries 29 times 100 uA less about 10 % for its lower Vds.
XMPvsf_1 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_2 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_3 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_4 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_5 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_6 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_7 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsf_8 mid_vsf gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPvsfC_1 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_2 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_3 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_4 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_5 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_6 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_7 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPvsfC_8 level_sf cas_p mid_vsf vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNsf level_sf level_sf source_sf vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 100 uA at 10 uA/um, so the sinks keep 100 mV above vdsat at slow_hot
XRsf source_sf vss vss sky130_fd_pr__res_high_po w=2.85 l=10.14 ; one follower degeneration unit
XRfsf level_sf vsf vss sky130_fd_pr__res_high_po w=0.69 l=41.29
XCfsf vsf vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47


* Set vbleed
* A cascoded third of a bleed slice takes two reference units, so the bleed carries
* 48 of them (2.46 mA at tt) and tracks the constant-gm currents. The sinks have no
* cascode, because level_bl falls to 0.3 V at slow_cold.
XMNbl_1 level_bl gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNbl_2 level_bl gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPblC level_bl vbleed_cas mid_bl mid_bl sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMPbl mid_bl level_bl sbl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRbl1 vdd sbl1 vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRbl2 sbl1 sbl2 vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRbl3 sbl2 sbl vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRfbl level_bl vbleed vdd sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kohm into Cfbl and 0.2 pF of MB and MBR, 180 kHz; body on vdd, drawn in an n-well
XCfbl vbleed vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Set vbleed_cas
* A third of a slice of MBC under three Rdb units and Rbcx, so the source of MBC sits at
* vdd less I_B Rdb less 0.4 V (Rbcx), which gives MB 100 mV over vdsat at every corner.
XMNbc_1 level_bc gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNbc_2 level_bc gate_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPbc level_bc level_bc top_bc top_bc sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRbc1 vdd sbc1 vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRbc2 sbc1 sbc2 vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRbc3 sbc2 sbc3 vss sky130_fd_pr__res_high_po w=5.73 l=11.427
XRbcx sbc3 top_bc vss sky130_fd_pr__res_high_po w=0.69 l=7.377 ; sets the Vsd of MB
XRfbc level_bc vbleed_cas vdd sky130_fd_pr__res_high_po w=0.35 l=400 ; 400 kohm into Cfbc and 0.3 pF of MBC and MBRC, 170 kHz; body on vdd
XCfbc vbleed_cas vdd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

.ends bias
