resistor divider with a pulsed source
vin in 0 pulse(0 1 100p 20p 20p 480p 1n)
r1 in out 1k
r2 out 0 3k
c1 out 0 20f
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n
meas tran vout_max_v max v(out)
meas tran vout_settled_v avg v(out) from=400p to=600p
echo "gain_ratio = 0.75"
wrdata divider.txt v(in) v(out) vin#branch
echo mimet_done
.endc
.end
