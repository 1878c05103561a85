* Known-answer sparam records from a 50 ohm, 400 fF input
vemf emf 0 dc 0 ac 1
rs emf rfin 50
rin rfin 0 50
cin rfin 0 400f

* High range: outp gain 2, outn gain -2 behind a 10 ps lag
eop op 0 rfin 0 2
elag buffer 0 rfin 0 1
rlag buffer lag 1k
clag lag 0 10f
eon on 0 lag 0 -2

* Low range: half the gain, same lag
eopl opl 0 rfin 0 1
eonl onl 0 lag 0 -1

* Core outputs
ecg cg 0 rfin 0 3
ecs cs 0 rfin 0 2.5

.control
set num_threads=1
ac lin 300 10meg 3g
set wr_singlescale
set wr_vecnames
set numdgt=15
let vin = v(rfin)
let vop = v(op)
let von = v(on)
let vcg = v(cg)
let vcs = v(cs)
wrdata sparam_high.txt vin vop von vcg vcs
let vop = v(opl)
let von = v(onl)
wrdata sparam_low.txt vin vop von vcg vcs
.endc
.end
