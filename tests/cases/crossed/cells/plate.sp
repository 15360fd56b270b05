.subckt plate pad vdd vss mult=1
* sized with res_scale in mind
Cpad pad vss {150f*cap_scale*mult}
Xbleed pad vss bleed
.ends
