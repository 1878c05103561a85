SENBAL supply rejection bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings rail_acmag=1 range_high={range_high}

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
  * Probe the gate of M2 by its name in the extracted core, where xcs.g2 becomes xcs_g2
  let vg2 = v(xdut.xcore.xcs.g2)
  wrdata psrr_{$range}.txt vdd vop von vcg vcs vx vg2
  destroy all
end

.endc

.end
