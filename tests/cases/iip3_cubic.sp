* Known-answer two-tone records through y = a1 x + a3 x^3 + m x r(t)
* r(t) is a 100 MHz square wave of unit swing up to its third harmonic, started at 1 ns or at
* 6 ns, and m puts its sideband of the 1.05 GHz tone at twice the IM3 product of the lower level.
.param a1h=4 a3h=-42.164 a1l=2 a3l=-6.6667
.param level1=12.619m level2=6.3246m
.param mh=8.0e-3 ml=1.262e-3

* Rail ripple, placed and half a period later
vrail1a rail1a 0 sin(0 0.63662 100meg 1n)
vrail1 rail1 rail1a sin(0 0.21221 300meg 1n)
vrail2a rail2a 0 sin(0 0.63662 100meg 6n)
vrail2 rail2 rail2a sin(0 0.21221 300meg 6n)

* Tones at both levels
v1a e1a 0 sin(0 {level1} 1g)
v1b emf1 e1a sin(0 {level1} 1.05g)
v2a e2a 0 sin(0 {level2} 1g)
v2b emf2 e2a sin(0 {level2} 1.05g)

* High range, both levels and both clocks
b11 od11 0 v = a1h*v(emf1) + a3h*v(emf1)*v(emf1)*v(emf1) + mh*v(emf1)*v(rail1)
b12 od12 0 v = a1h*v(emf1) + a3h*v(emf1)*v(emf1)*v(emf1) + mh*v(emf1)*v(rail2)
b21 od21 0 v = a1h*v(emf2) + a3h*v(emf2)*v(emf2)*v(emf2) + mh*v(emf2)*v(rail1)
b22 od22 0 v = a1h*v(emf2) + a3h*v(emf2)*v(emf2)*v(emf2) + mh*v(emf2)*v(rail2)

* Low range, both levels and both clocks
b31 od31 0 v = a1l*v(emf1) + a3l*v(emf1)*v(emf1)*v(emf1) + ml*v(emf1)*v(rail1)
b32 od32 0 v = a1l*v(emf1) + a3l*v(emf1)*v(emf1)*v(emf1) + ml*v(emf1)*v(rail2)
b41 od41 0 v = a1l*v(emf2) + a3l*v(emf2)*v(emf2)*v(emf2) + ml*v(emf2)*v(rail1)
b42 od42 0 v = a1l*v(emf2) + a3l*v(emf2)*v(emf2)*v(emf2) + ml*v(emf2)*v(rail2)

* Tones off: 1 uV at 0.95 GHz and 10 uV at 1.10 GHz
v5a f5a 0 sin(0 1u 0.95g)
v5b od5 f5a sin(0 10u 1.1g)
v5 emf5 0 0

.control
set num_threads=1
tran 10p 100n 0 10p
linearize
set wr_singlescale
set wr_vecnames
let vemf = v(emf1)
let vrail = v(rail1)
let vod = v(od11)
wrdata iip3_high_1.txt vod vemf vrail
let vod = v(od31)
wrdata iip3_low_1.txt vod vemf vrail
let vrail = v(rail2)
let vod = v(od12)
wrdata iip3_high_1_delayed.txt vod vemf vrail
let vod = v(od32)
wrdata iip3_low_1_delayed.txt vod vemf vrail
let vemf = v(emf2)
let vod = v(od22)
wrdata iip3_high_2_delayed.txt vod vemf vrail
let vod = v(od42)
wrdata iip3_low_2_delayed.txt vod vemf vrail
let vrail = v(rail1)
let vod = v(od21)
wrdata iip3_high_2.txt vod vemf vrail
let vod = v(od41)
wrdata iip3_low_2.txt vod vemf vrail
let vod = v(od5)
let vemf = v(emf5)
wrdata iip3_off.txt vod vemf vrail
.endc
.end
