SENBAL S-parameter bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
xsurroundings rfin outp outn range vdd_rail surroundings source_acmag=1 range_high={range_high}

* Inject at node x for its admittance and its transfers
iinject 0 xdut.x dc 0 ac 0

.save v(rfin) v(outp) v(outn) v(xdut.x) v(xdut.cg_out) v(xdut.cs_out) i(v.xsurroundings.xsource.vemf)

* Save the cascode nodes d1 and d2 under their schematic and extracted names
* ngspice skips a saved net that the netlist lacks, and the post takes the one that was written.
.save v(xdut.xcore.xcg.d1) v(xdut.xcore.xcg_d1) v(xdut.xcore.xcs.d2) v(xdut.xcore.xcs_d2)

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

* Drive node x alone, high range
* The source resistor drops to 1 milliohm to hold rfin at ground, so the current of the
* source is the current that leaves x through the input block.
alterparam range_high=1
reset
alter @v.xsurroundings.xsource.vemf[acmag] = 0
alter @r.xsurroundings.xsource.rsource[resistance] = 1m
alter @iinject[acmag] = 1
ac dec 50 10meg 30g
set filetype=ascii
write sparam_node_nets.raw
let vx = v(xdut.x)
let vcg = v(xdut.cg_out)
let vcs = v(xdut.cs_out)
let ibranch = i(v.xsurroundings.xsource.vemf)
let vin = v(rfin)
wrdata sparam_node.txt vx vcg vcs ibranch vin
.endc

.end
