resistor divider with a broken element line
vin in 0 dc 1
r1 in out 1k
r2 out 0 3k
q1 out in
.control
op
print v(out)
echo mimet_done
.endc
.end
