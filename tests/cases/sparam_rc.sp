* Known-answer sparam records: 50 ohm and 580 fF at x behind a 15.1 pF block, 257 fF on rfin
.subckt source pin
vemf emf 0 dc 0 ac 1
rsource emf pin 50
.ends source
xsource rfin source
crfin rfin 0 257f
cin rfin x 15.1p
rx x 0 50
cx x 0 580f
iinject 0 x dc 0 ac 0

* Cascode nodes inside a hierarchy as the schematic names them: gains 1.5 and 1, poles at 7.958 and 11.94 GHz
.subckt cg_rc x
ed1b d1b 0 x 0 1.5
rd1 d1b d1 1k
cd1 d1 0 20f
.ends cg_rc
.subckt cs_rc x
ed2b d2b 0 x 0 1
rd2 d2b d2 1k
cd2 d2 0 13.33333333f
.ends cs_rc
.subckt core_rc x
xcg x cg_rc
xcs x cs_rc
.ends core_rc
.subckt dut_rc x
xcore x core_rc
.ends dut_rc
xdut x dut_rc
.save v(rfin) v(x) v(op) v(on) v(opl) v(onl) v(cg) v(cs) i(v.xsource.vemf)
.save v(xdut.xcore.xcg.d1) v(xdut.xcore.xcg_d1) v(xdut.xcore.xcs.d2) v(xdut.xcore.xcs_d2)

* High range: outp gain 2, outn gain -2 behind a 10 ps lag
eop op 0 rfin 0 2
elag buffer 0 rfin 0 1
rlag buffer lag 1k
clag lag 0 10f
eon on 0 lag 0 -2

* Low range: half the gain, same lag
eopl opl 0 rfin 0 1
eonl onl 0 lag 0 -1

* Core outputs: gains 3 and 2.5 from x, poles at 3.183 and 3.979 GHz
ecgb cgb 0 x 0 3
rcg cgb cg 1k
ccg cg 0 50f
ecsb csb 0 x 0 2.5
rcs csb cs 1k
ccs cs 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac lin 300 10meg 3g
let vin = v(rfin)
let vop = v(op)
let von = v(on)
let vcg = v(cg)
let vcs = v(cs)
wrdata sparam_high.txt vin vop von vcg vcs
let vop = v(opl)
let von = v(onl)
wrdata sparam_low.txt vin vop von vcg vcs

* Drive x alone, as the bench does
alter @v.xsource.vemf[acmag] = 0
alter @r.xsource.rsource[resistance] = 1m
alter @iinject[acmag] = 1
ac dec 50 10meg 30g
set filetype=ascii
write sparam_node_nets.raw
let vx = v(x)
let vcg = v(cg)
let vcs = v(cs)
let ibranch = i(v.xsource.vemf)
let vin = v(rfin)
wrdata sparam_node.txt vx vcg vcs ibranch vin
.endc
.end
