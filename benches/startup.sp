SENBAL start-up bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings rail_start=0 rail_ramp=10u

.save v(vdd_rail) v(xdut.x)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the supply and write the CG source node
tran 1n 30u
linearize v(vdd_rail) v(xdut.x)
let vdd = v(vdd_rail)
let vx = v(xdut.x)
wrdata startup.txt vdd vx
.endc

.end
