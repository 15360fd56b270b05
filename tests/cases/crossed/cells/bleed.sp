.subckt bleed a b
Rb a b {1meg*res_scale}
.ends
