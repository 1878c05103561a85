SENBAL start-up bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param ramp=10u

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings rail_start=0 rail_ramp={ramp}

.save v(vdd_rail) v(xdut.x)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply over 10 us and write the CG source node
* The record ends 6 us after VDD reaches 90 %, 1 us past the 5 us the settling row allows.
tran 1n 15u
linearize v(vdd_rail) v(xdut.x)
let vdd = v(vdd_rail)
let vx = v(xdut.x)
wrdata startup.txt vdd vx
destroy all

* Ramp it over 100 ns
* This record ends 6 us after VDD reaches 90 % at 90 ns.
alterparam ramp=100n
reset
tran 1n 6.09u
linearize v(vdd_rail) v(xdut.x)
let vdd = v(vdd_rail)
let vx = v(xdut.x)
wrdata startup_fast.txt vdd vx
.endc

.end
