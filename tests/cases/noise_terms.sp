* Known-answer noise factor terms, every device a resistor named as in SENBAL
.options temp=16.85

* Resistor unit, named like a kit resistor body
.subckt unit a b params: r=1k
rbody a b {r}
.ends unit

* Surroundings: 50 ohm source and 116.1 ohm in series with outn
.subckt source pin
vemf emf 0 dc 0 ac 1
rsource emf pin 50
.ends source
.subckt surroundings rfin out_dut out
xsource rfin source
xmixer out_dut out unit r=116.1
.ends surroundings

* Input shunts, Rb 400 ohm twice and M1 800 ohm
.subckt cg x
xrb1 x 0 unit r=400
xrb2 x 0 unit r=400
xm1 x 0 unit r=800
.ends cg

* Outputs: 20 times v(x) across two series chains
.subckt core x outp outn
xcg x cg
ep drivep 0 x 0 10
en driven 0 x 0 -10
xload drivep outp driven loadn load
xcs loadn outn cs
.ends core
.subckt load drivep outp driven outn
xr1a_1 drivep middle unit r=1k
xr1b_1 middle outp unit r=1k
xr2a_1 driven tap unit r=580
xr2b_1 tap outn unit r=580
.ends load
.subckt cs a b
xm2 a d2 unit r=8700
xrdb_1 d2 b unit r=870
.ends cs
.subckt followers a b
xmfn a b unit r=3483
.ends followers
.subckt bias a b
xrest a b unit r=1161
.ends bias
.subckt senbal rfin outp outn
xcore rfin outp core_n core
xfollowers core_n middle followers
xbias middle outn bias
.ends senbal

xdut rfin outp outn_dut senbal
xsurroundings rfin outn_dut outn surroundings

.control
set num_threads=1
noise v(outp,outn) v.xsurroundings.xsource.vemf lin 2 1g 2.4g 1
setplot noise1
set filetype=ascii
write noise_terms.raw
noise v(outp,outn) v.xsurroundings.xsource.vemf lin 300 10meg 3g
setplot noise3
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
