SENBAL operating-point table
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice

.param range_high=1

* Device under test
xdut rfin outp outn range vdd_rail 0 senbal

* Surroundings
xsurroundings rfin outp outn range vdd_rail surroundings range_high={range_high}

.control
set num_threads=1

foreach high 1 0

  * Set the range pin
  if $high = 1
    set range = high
  else
    set range = low
  end
  alterparam range_high=$high
  reset
  op

  * Print the outputs and the mixer switches in both ranges
  let outp_dc = v(outp)
  let outn_dc = v(outn)
  echo "op_outp_{$range}_v = $&outp_dc"
  echo "op_outn_{$range}_v = $&outn_dc"
  foreach load xloadp xloadn
    foreach switch xswitch1 xswitch2 xswitch3 xswitch4
      let overdrive = (@m.xsurroundings.{$load}.{$switch}.msky130_fd_pr__nfet_01v8[vgs] - @m.xsurroundings.{$load}.{$switch}.msky130_fd_pr__nfet_01v8[vth])*1e3
      let ron = 1/@m.xsurroundings.{$load}.{$switch}.msky130_fd_pr__nfet_01v8[gds]
      echo "op_{$load}_{$switch}_overdrive_{$range}_mv = $&overdrive"
      echo "op_{$load}_{$switch}_ron_{$range}_ohm = $&ron"
    end
  end
end

* Return to the high range for the device table
alterparam range_high=1
reset
op

* Print small-signal parameters of the main devices
set devices = ( xcore.xcg.xm1 xcore.xcg.xm1c xcore.xcs.xm2 xcore.xcs.xm2c xfollowers.xmfp xfollowers.xmfn xfollowers.xmsp xfollowers.xmsn )
set labels = ( m1 m1c m2 m2c follower_p follower_n sink_p sink_n )
let index = 1
repeat 8
  set device = $devices[$&index]
  set label = $labels[$&index]
  let id = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]*1e3
  let gm = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gmb = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gmbs]*1e3
  let gds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gds]*1e3
  let cgg = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[cgg]*1e15
  let margin = (@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "op_{$label}_id_ma = $&id"
  echo "op_{$label}_gm_ms = $&gm"
  echo "op_{$label}_gmb_ms = $&gmb"
  echo "op_{$label}_gds_ms = $&gds"
  echo "op_{$label}_cgg_ff = $&cgg"
  echo "op_{$label}_vds_margin_mv = $&margin"
  let index = index + 1
end

* Print the drop across each sink's degeneration
* The 29 degeneration units of each sink share its source node, which sits above vss (0).
let drop_p = v(xdut.xfollowers.sink_p)*1e3
let drop_n = v(xdut.xfollowers.sink_n)*1e3
echo "op_sink_p_degeneration_mv = $&drop_p"
echo "op_sink_n_degeneration_mv = $&drop_n"

* Print the stage and reference currents
* The reference branch is the two MN1 units of the bias.
let i1 = @m.xdut.xcore.xcg.xm1.msky130_fd_pr__nfet_01v8[id]*1e3
let i2 = @m.xdut.xcore.xcs.xm2.msky130_fd_pr__nfet_01v8[id]*1e3
let iref = (@m.xdut.xbias.xmn1_1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmn1_2.msky130_fd_pr__nfet_01v8[id])*1e6
echo "op_i1_ma = $&i1"
echo "op_i2_ma = $&i2"
echo "op_iref_ua = $&iref"

* Print the nodes
echo "op_x_v = $&v(xdut.x)"
echo "op_cg_out_v = $&v(xdut.cg_out)"
echo "op_cs_out_v = $&v(xdut.cs_out)"
let supply = -@v.xsurroundings.xrail.vsupply[i]*1e3
echo "op_supply_ma = $&supply"
.endc

.end
