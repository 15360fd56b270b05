caps only, a cell with a resistor named only in a comment

.include ../cells/plate.sp

V1 vdd 0 {vdd}
* res_scale is not read here
X1 a vdd 0 plate mult=2
.end
