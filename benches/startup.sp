SENBAL start-up bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings rail_start=0 rail_ramp=10u

.save v(vdd_rail) v(xdut.x) v(xdut.xbias.bypass)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply and write the CG source node
* The record ends 6 us after VDD reaches 90 %, 1 us past the 5 us the settling row allows.
tran 1n 15u
linearize v(vdd_rail) v(xdut.x) v(xdut.xbias.bypass)
let vdd = v(vdd_rail)
let vx = v(xdut.x)
wrdata startup.txt vdd vx

* Print the supply at which the CG current first reaches half its final value
* V(x) is I1 times Rb, so half of its final value marks half the current.
let half = vx[length(vx) - 1]/2
meas tran vdd_half_v find v(vdd_rail) when v(xdut.x)=half rise=1

* Print the release of the filter bypass
* A failed measure keeps its old value, so a release that never came prints -1.
let release_s = -1e-6
let release_vdd_v = -1
meas tran release_s when v(xdut.xbias.bypass)=0.8 fall=last
meas tran release_vdd_v find v(vdd_rail) when v(xdut.xbias.bypass)=0.8 fall=last
let release_us = release_s*1e6
let bypass = v(xdut.xbias.bypass)
let bypass_end_v = bypass[length(bypass) - 1]
echo "release_us = $&release_us"
echo "bypass_end_v = $&bypass_end_v"
.endc

.end
