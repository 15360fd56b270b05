.subckt cap_only pad vdd vss
* res_scale has nothing to scale here
Cpad pad vss {150f*cap_scale}
.ends
