.subckt latch d ck ckb q vdd vss

* hold delay on d, two inverters of stacked single fins
* d reaches the pins as early as the ck2 edge while the latch closes on the buffered clock,
* about 10 ps later. This stage holds the old bit past that closing at every corner.
Mhn1 db d hn vss nmos_lvt l=20n nfin=1
Mhn2 hn d vss vss nmos_lvt l=20n nfin=1
Mhp1 db d hp vdd pmos_lvt l=20n nfin=1
Mhp2 hp d vdd vdd pmos_lvt l=20n nfin=1
Mhn3 dd db hn2 vss nmos_lvt l=20n nfin=1
Mhn4 hn2 db vss vss nmos_lvt l=20n nfin=1
Mhp3 dd db hp2 vdd pmos_lvt l=20n nfin=1
Mhp4 hp2 db vdd vdd pmos_lvt l=20n nfin=1

* input transmission gate, one fin, half a period to settle
Mtn dd ck x vss nmos_lvt l=20n nfin=1
Mtp dd ckb x vdd pmos_lvt l=20n nfin=1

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

Cw_db db vss {0.15f*cap_scale*wire_scale}
Cw_dd dd vss {0.15f*cap_scale*wire_scale}
Cw_hn hn vss {0.15f*cap_scale*wire_scale}
Cw_hp hp vss {0.15f*cap_scale*wire_scale}
Cw_hn2 hn2 vss {0.15f*cap_scale*wire_scale}
Cw_hp2 hp2 vss {0.15f*cap_scale*wire_scale}
Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_kn kn vss {0.15f*cap_scale*wire_scale}
Cw_kp kp vss {0.15f*cap_scale*wire_scale}
.ends latch
