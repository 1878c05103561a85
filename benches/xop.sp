SENBAL exploration op
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice
.param range_high=1
xdut rfin outp outn range vdd_rail 0 senbal
xsurroundings rfin outp outn range vdd_rail surroundings range_high={range_high}
.control
set num_threads=1
op
set devices = ( xcore.xcg.xm1 xcore.xcg.xm1c xcore.xcs.xm2 xcore.xcs.xm2c xfollowers.xmsp xcore.xcg.xm1r xcore.xcs.xm2r xcore.xcs.xm2rc )
set labels = ( m1 m1c m2 m2c sink m1r m2r m2rc )
let index = 1
repeat 8
  set device = $devices[$&index]
  set label = $labels[$&index]
  let id = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id]*1e3
  let gm = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gm]*1e3
  let gds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[gds]*1e3
  let vds = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds]*1e3
  let margin = (@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "X $label id=$&id gm=$&gm gds=$&gds vds=$&vds margin=$&margin"
  let index = index + 1
end
set devices = ( xcore.xcs.xmb xcore.xcs.xmbc xcore.xcs.xmbr xcore.xcs.xmbrc )
set labels = ( mb mbc mbr mbrc )
let index = 1
repeat 4
  set device = $devices[$&index]
  set label = $labels[$&index]
  let id = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id]*1e3
  let gm = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[gm]*1e3
  let gds = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[gds]*1e3
  let vds = @m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]*1e3
  let margin = (abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
  echo "X $label id=$&id gm=$&gm gds=$&gds vds=$&vds margin=$&margin"
  let index = index + 1
end
echo "X nodes x=$&v(xdut.x) d1=$&v(xdut.xcore.xcg.d1) cg_out=$&v(xdut.cg_out) d2=$&v(xdut.xcore.xcs.d2) d2r=$&v(xdut.xcore.xcs.d2r) cs_out=$&v(xdut.cs_out) outp=$&v(outp) vcas_cg=$&v(xdut.vcas_cg) vcas_cs=$&v(xdut.vcas_cs) vbleed=$&v(xdut.vbleed) vbc=$&v(xdut.vbleed_cas) ics=$&v(xdut.ics)"
let supply = -@v.xsurroundings.xrail.vsupply[i]*1e3
echo "X supply_ma=$&supply"
.endc
.end
