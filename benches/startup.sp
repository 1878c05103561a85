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

.save v(vdd_rail) v(xdut.x) v(xdut.bypass)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach record 1 2

  * Ramp the supply over 10 us, then over 100 ns
  * Each record ends 6 us after VDD reaches 90 %, 1 us past the 5 us its row allows.
  if $record = 1
    set name = startup
    tran 1n 15u
  else
    set name = startup_fast
    alterparam ramp=100n
    reset
    tran 1n 6.09u
  end

  * Write the CG source node
  linearize v(vdd_rail) v(xdut.x) v(xdut.bypass)
  let vdd = v(vdd_rail)
  let vx = v(xdut.x)
  wrdata {$name}.txt vdd vx

  * Print the release of the filter bypass
  * A failed measure keeps its old value, so a release that never came prints -1.
  let release_s = -1e-6
  let release_vdd_v = -1
  meas tran release_s when v(xdut.bypass)=0.8 fall=last
  meas tran release_vdd_v find v(vdd_rail) when v(xdut.bypass)=0.8 fall=last
  let release_us = release_s*1e6
  let bypass = v(xdut.bypass)
  let bypass_end_v = bypass[length(bypass) - 1]
  echo "{$name}_release_us = $&release_us"
  echo "{$name}_release_vdd_v = $&release_vdd_v"
  echo "{$name}_bypass_end_v = $&bypass_end_v"
  destroy all
end
.endc

.end
