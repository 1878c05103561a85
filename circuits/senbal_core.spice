* SENBAL noise-cancelling core

.subckt senbal_core rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs range vdd vss
Xcg rfin x cg_out icg vcas_cg vdd vss cg_stage
Xcs x cs_out ics vbleed vbleed_cas vcas_cs vdd vss cs_stage
Xload cg_out cs_out range vdd vss load_switch
.ends senbal_core
