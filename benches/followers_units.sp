SENBAL followers unit by unit
.include ../circuits/wire_loads.spice
.include ../circuits/senbal_core.spice
.include ../circuits/senbal.spice
.include env.spice
.include ../build/records/followers_units.spice

* Place the product beside a copy whose followers are written unit by unit
.subckt senbal_units rfin outp outn range vdd vss
Xcore rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs bypass bypass_n range vdd vss senbal_core
Xbias icg ics vbleed vbleed_cas vcas_cg vcas_cs vfg vsf bypass bypass_n vdd vss bias
Xfollowers cg_out cs_out outp outn vfg vsf vdd vss followers_units
Xwires outp outn vdd vss wire_loads_top
.ends senbal_units

xdut rfin outp outn range vdd_rail 0 senbal
xsurroundings rfin outp outn range vdd_rail surroundings
xunits rfin_units outp_units outn_units range_units vdd_units 0 senbal_units
xsurroundings_units rfin_units outp_units outn_units range_units vdd_units surroundings

.control
set num_threads=1
op

* Print the product's currents
let follower_p = @m.xdut.xfollowers.xmfp.msky130_fd_pr__nfet_01v8[id]*1e3
let sink_p = @m.xdut.xfollowers.xmsp.msky130_fd_pr__nfet_01v8[id]*1e3
echo "product_follower_p_ma = $&follower_p"
echo "product_sink_p_ma = $&sink_p"

* Take the units' follower current from the difference of the two supplies
* Only the followers differ between the copies, and each follower carries its sink's current
* at DC, so half the difference of the supply currents falls on each follower.
let product_supply = -@v.xsurroundings.xrail.vsupply[i]*1e3
let units_supply = -@v.xsurroundings_units.xrail.vsupply[i]*1e3
let units_follower_p = follower_p + (units_supply - product_supply)/2
echo "units_follower_p_ma = $&units_follower_p"

* Print the difference and the output levels
let difference = (units_follower_p/follower_p - 1)*100
echo "units_follower_p_difference_pct = $&difference"
echo "product_outp_v = $&v(outp)"
echo "units_outp_v = $&v(outp_units)"
.endc

.end
