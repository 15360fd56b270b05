resistor divider with a measurement that cannot trigger
vin in 0 pulse(0 1 100p 20p 20p 480p 1n)
r1 in out 1k
r2 out 0 3k
c1 out 0 20f
.control
tran 1p 1n
meas tran never_s when v(out)=2 rise=1
echo mimet_done
.endc
.end
