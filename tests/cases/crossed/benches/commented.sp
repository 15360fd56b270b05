a passive named only in comments

V1 vdd 0 {vdd}
* res_scale is not read here
X1 a vdd 0 cap_only
.end
