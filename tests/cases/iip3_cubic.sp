* Known-answer two-tone records through y = a1 x + a3 x^3
.param a1h=4 a3h=-42.164 a1l=2 a3l=-6.6667
.param level1=12.619m level2=6.3246m

* High range, both levels
v1a e1a 0 sin(0 {level1} 1g)
v1b emf1 e1a sin(0 {level1} 1.05g)
b1 od1 0 v = a1h*v(emf1) + a3h*v(emf1)*v(emf1)*v(emf1)
v2a e2a 0 sin(0 {level2} 1g)
v2b emf2 e2a sin(0 {level2} 1.05g)
b2 od2 0 v = a1h*v(emf2) + a3h*v(emf2)*v(emf2)*v(emf2)

* Low range, both levels
b3 od3 0 v = a1l*v(emf1) + a3l*v(emf1)*v(emf1)*v(emf1)
b4 od4 0 v = a1l*v(emf2) + a3l*v(emf2)*v(emf2)*v(emf2)

* Tones off: 1 uV at 0.95 GHz and 10 uV at 1.10 GHz
v5a f5a 0 sin(0 1u 0.95g)
v5b od5 f5a sin(0 10u 1.1g)
v5 emf5 0 0

.control
set num_threads=1
tran 10p 100n 0 10p
linearize v(od1) v(emf1) v(od2) v(emf2) v(od3) v(od4) v(od5) v(emf5)
set wr_singlescale
set wr_vecnames
let vod = v(od1)
let vemf = v(emf1)
wrdata iip3_high_1.txt vod vemf
let vod = v(od2)
let vemf = v(emf2)
wrdata iip3_high_2.txt vod vemf
let vod = v(od3)
let vemf = v(emf1)
wrdata iip3_low_1.txt vod vemf
let vod = v(od4)
let vemf = v(emf2)
wrdata iip3_low_2.txt vod vemf
let vod = v(od5)
let vemf = v(emf5)
wrdata iip3_off.txt vod vemf
.endc
.end
