SENBAL core capacitance at node x
.include ../circuits/cg_stage.spice
.include ../circuits/cs_stage.spice
.include ../circuits/load_switch.spice
.include ../circuits/senbal_core.spice
.include ../circuits/bias.spice
.include env.spice

.param drive=1 probe=0

* Device under test
xdut rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs bypass bypass_n vdd vdd 0 senbal_core

* Supply and bias
* The bias block's schematic sets the operating point, because fixed tt levels put M1
* at the edge of triode at the slow corners, which the circuit never sees.
vsupply vdd 0 {vdd}
xbias icg ics vbleed vbleed_cas vcas_cg vcas_cs vfg vsf bypass bypass_n vdd 0 bias

* Output loads
cload_cg cg_out 0 100f
cload_cs cs_out 0 100f

* Drive rfin from 50 ohm, and inject a test current into x
xsource rfin rf_source acmag={drive}
iprobe 0 x dc 0 ac {probe}

.control
set num_threads=1

* Run once driven from rfin, once from the test current
ac lin 201 0.4g 2.4g
let vr1 = v(rfin)
let vx1 = v(x)
alterparam drive=0
alterparam probe=1
reset
ac lin 201 0.4g 2.4g

* Solve the two-port impedance matrix of rfin and x
let ir1 = (1 - ac1.vr1) / 50
let ir2 = -v(rfin) / 50
let z11 = ac1.vr1 / ir1
let z21 = ac1.vx1 / ir1
let z12 = v(rfin) - z11 * ir2
let z22 = v(x) - z21 * ir2
let det = z11 * z22 - z12 * z21

* Admittance of node x to ground, with the input capacitor's branch left out
let yx = (z11 - z21) / det
let cx = imag(yx) / (2 * pi * real(frequency)) * 1e15
let cx_max = vecmax(cx)
let gx = real(yx[60]) * 1e3
echo "cx_node_ff = $&cx_max"
echo "gx_node_1ghz_ms = $&gx"
.endc

.end
