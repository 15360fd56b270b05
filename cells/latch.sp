.subckt latch d ck ckb q vdd vss

* input transmission gate, one fin, half a period to settle
Mtn d ck x vss nmos_lvt l=20n nfin=1
Mtp d ckb x vdd pmos_lvt l=20n nfin=1

* storage inverter
Mfn xb x vss vss nmos_lvt l=20n nfin=1
Mfp xb x vdd vdd pmos_lvt l=20n nfin=1

* keeper, on while ck is low, one fin each
Mkn1 kn xb vss vss nmos_lvt l=20n nfin=1
Mkn2 x ckb kn vss nmos_lvt l=20n nfin=1
Mkp1 kp xb vdd vdd pmos_lvt l=20n nfin=1
Mkp2 x ck kp vdd pmos_lvt l=20n nfin=1

* output inverter, drives one sel2 input
Mon q xb vss vss nmos_lvt l=20n nfin=1
Mop q xb vdd vdd pmos_lvt l=20n nfin=1

Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_kn kn vss {0.15f*cap_scale*wire_scale}
Cw_kp kp vss {0.15f*cap_scale*wire_scale}
.ends latch
