* SENBAL balun-LNA

.subckt senbal rfin outp outn range vdd vss
Xcore rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs bypass bypass_n range vdd vss senbal_core
Xbias icg ics vbleed vbleed_cas vcas_cg vcas_cs vfg vsf bypass bypass_n vdd vss bias
Xfollowers cg_out cs_out outp outn vfg vsf vdd vss followers
Xwires outp outn vdd vss wire_loads_top
.ends senbal
