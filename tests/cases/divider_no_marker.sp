resistor divider without the end marker
vin in 0 dc 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
