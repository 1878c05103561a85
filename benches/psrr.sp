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

.save v(vdd_rail) v(outp) v(outn) v(xdut.cg_out) v(xdut.cs_out) v(xdut.x) v(xdut.xcore.xcs.g2)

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

  * Keep the largest ripple on the gate of M2 over the sweep
  let gate2 = vecmax(db(v(xdut.xcore.xcs.g2)/vdd))
  set gate2_{$range} = $&gate2
  destroy all
end

* Print the gate ripple of M2, worst of both ranges
let gate2_high = $gate2_high
let gate2_low = $gate2_low
let gate2_worst = gate2_high
if gate2_low > gate2_high
  let gate2_worst = gate2_low
end
echo "gate2_ripple_high_db = $&gate2_high"
echo "gate2_ripple_low_db = $&gate2_low"
echo "gate2_ripple_max_db = $&gate2_worst"
.endc

.end
