ideal only

V1 a 0 {vdd}
R1 a 0 1k
.end
