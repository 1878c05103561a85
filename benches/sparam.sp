SENBAL S-parameter bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsource rfin rf_source acmag=1
xrail vdd_rail supply_rail
xrange range vdd_rail range_tie high={range_high}
xaggressor vdd_rail aggressor
xloadp outp vdd_rail mixer_load
xloadn outn vdd_rail mixer_load

.save v(rfin) v(outp) v(outn) v(xdut.cg_out) v(xdut.cs_out)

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

  * Print the follower operating point
  op
  let follower_p = @m.xdut.xfollowers.xmfp.msky130_fd_pr__nfet_01v8[id]*1000
  let follower_n = @m.xdut.xfollowers.xmfn.msky130_fd_pr__nfet_01v8[id]*1000
  let outp_dc = v(outp)
  let outn_dc = v(outn)
  echo "follower_p_{$range}_ma = $&follower_p"
  echo "follower_n_{$range}_ma = $&follower_n"
  echo "outp_dc_{$range}_v = $&outp_dc"
  echo "outn_dc_{$range}_v = $&outn_dc"

  * Sweep and write the gains
  ac lin 300 10meg 3g
  let vin = v(rfin)
  let vop = v(outp)
  let von = v(outn)
  let vcg = v(xdut.cg_out)
  let vcs = v(xdut.cs_out)
  wrdata sparam_{$range}.txt vin vop von vcg vcs
  destroy all
end
.endc

.end
