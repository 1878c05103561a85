* SENBAL bench surroundings

* Drive the input from 50 ohm
.subckt rf_source pin params: acmag=0 tone1=0 tone2=0 freq1=1g freq2=1.05g
vemf emf second dc 0 ac {acmag} sin(0 {tone1} {freq1})
vsecond second 0 dc 0 sin(0 {tone2} {freq2})
rsource emf pin 50
.ends rf_source

* Feed the shared rail
* The source holds {vdd} unless start and ramp are given, which ramp it up from start.
.subckt supply_rail vdd_rail params: acmag=0 start={vdd} ramp=1n
vsupply supply 0 dc {vdd} ac {acmag} pwl(0 {start} {ramp} {vdd})
rseries supply series 0.2
lseries series vdd_rail 1n
cdecouple vdd_rail esr 1n
resr esr 0 0.1
.ends supply_rail

* Tie the range pin
* With open=1 the pin is left open but for 1 Gohm of leakage to ground.
.subckt range_tie range vdd_rail params: high=1 open=0
rhigh range vdd_rail {open ? 1e12 : (high ? 1 : 1e12)}
rlow range 0 {open ? 1e9 : (high ? 1e12 : 1)}
.ends range_tie

* Switch the inverter chain
.subckt aggressor vdd_rail params: delay=1n
vclock clock_source 0 pulse(0 {vdd} {delay} 100p 100p 4.9n 10n)
rclock clock_source clock 100
xinv2 clock 0 0 vdd_rail vdd_rail stage1 sky130_fd_sc_hd__inv_2
xinv4 stage1 0 0 vdd_rail vdd_rail stage2 sky130_fd_sc_hd__inv_4
xinv8 stage2 0 0 vdd_rail vdd_rail stage3 sky130_fd_sc_hd__inv_8
xinv16 stage3 0 0 vdd_rail vdd_rail load sky130_fd_sc_hd__inv_16
xload load 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends aggressor

* Load an output with a switch quad
.subckt mixer_load out vdd_rail
xswitch1 out vdd_rail far1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch2 out vdd_rail far2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch3 out vdd_rail far3 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch4 out vdd_rail far4 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcap1 far1 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
xcap2 far2 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
xcap3 far3 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
xcap4 far4 0 sky130_fd_pr__cap_mim_m3_1 w=6.93 l=6.93
.ends mixer_load

* Surround the device under test
.subckt surroundings source outp outn range vdd_rail
+ params: source_acmag=0 tone1=0 tone2=0 freq1=1g freq2=1.05g
+ rail_acmag=0 rail_start={vdd} rail_ramp=1n range_high=1 range_open=0 clock_delay=1n
xsource source rf_source acmag={source_acmag} tone1={tone1} tone2={tone2} freq1={freq1} freq2={freq2}
xrail vdd_rail supply_rail acmag={rail_acmag} start={rail_start} ramp={rail_ramp}
xrange range vdd_rail range_tie high={range_high} open={range_open}
xaggressor vdd_rail aggressor delay={clock_delay}
xloadp outp vdd_rail mixer_load
xloadn outn vdd_rail mixer_load
.ends surroundings
