two sources in parallel
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
tran 1p 10p
echo mimet_done
.endc
.end
