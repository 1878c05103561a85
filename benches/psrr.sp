SENBAL supply rejection bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsource rfin rf_source
xrail vdd_rail supply_rail acmag=1
xrange range vdd_rail range_tie high={range_high}
xaggressor vdd_rail aggressor
xloadp outp vdd_rail mixer_load
xloadn outn vdd_rail mixer_load

.save v(vdd_rail) v(outp) v(outn) v(xdut.cg_out) v(xdut.cs_out) v(xdut.x)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach high 1 0

  * Set the range pin
  if $high = 1
    set range = high
  else
    set range = low
  end
  alterparam range_high=$high
  reset

  * Sweep and write the supply transfers
  ac dec 40 1meg 1g
  let vdd = v(vdd_rail)
  let vop = v(outp)
  let von = v(outn)
  let vcg = v(xdut.cg_out)
  let vcs = v(xdut.cs_out)
  let vx = v(xdut.x)
  wrdata psrr_{$range}.txt vdd vop von vcg vcs vx
  destroy all
end
.endc

.end
