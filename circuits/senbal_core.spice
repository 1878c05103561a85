* SENBAL noise-cancelling core

.subckt senbal_core rfin x cg_out cs_out icg ics vbleed vbleed_cas vcas_cg vcas_cs bypass bypass_n range vdd vss
Xcg rfin x cg_out icg vcas_cg bypass_n vdd vss cg_stage
Xcs x cs_out ics vbleed vbleed_cas vcas_cs bypass bypass_n vdd vss cs_stage
Xload cg_out cs_out range vdd vss load_switch
.ends senbal_core
