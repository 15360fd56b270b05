direct cell, no include

V1 vdd 0 {vdd}
X1 a vdd 0 plate
.end
