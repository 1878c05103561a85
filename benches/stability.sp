SENBAL stability bench
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Place the device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Place the surroundings
* Port 1 drives rfin, so the bench source is left on a spare node.
xsurroundings spare_source outp outn range vdd_rail surroundings range_high={range_high}

* Add the three ports
* An ngspice port keeps its 50 ohm as a DC path, so the outputs are blocked to hold the follower bias.
* A 1 uF block is open in the operating point and 0.16 ohm at 1 MHz against the 50 ohm port.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 portp 0 dc 0 ac 1 portnum 2 z0 50
vport3 portn 0 dc 0 ac 1 portnum 3 z0 50
cblockp outp portp 1u
cblockn outn portn 1u

* Every vector is saved, because .save drops the S-parameter vectors.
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

  * Sweep and write the three-port
  sp dec 100 1meg 10g
  let s11 = s_1_1
  let s12 = s_1_2
  let s13 = s_1_3
  let s21 = s_2_1
  let s22 = s_2_2
  let s23 = s_2_3
  let s31 = s_3_1
  let s32 = s_3_2
  let s33 = s_3_3
  wrdata stability_{$range}.txt s11 s12 s13 s21 s22 s23 s31 s32 s33
  destroy all
end
.endc

.end
