.subckt flop d ck ckb q vdd vss

* master, open while ck is low; slvt to pull the sampling aperture towards the edge
Mmn d ckb x vss nmos_slvt l=20n nfin=2
Mmp d ck x vdd pmos_slvt l=20n nfin=2
Mxn xb x vss vss nmos_slvt l=20n nfin=2
Mxp xb x vdd vdd pmos_slvt l=20n nfin=2

* master keeper, on while ck is high
Mkmn1 kmn xb vss vss nmos_lvt l=20n nfin=1
Mkmn2 x ck kmn vss nmos_lvt l=20n nfin=1
Mkmp1 kmp xb vdd vdd pmos_lvt l=20n nfin=1
Mkmp2 x ckb kmp vdd pmos_lvt l=20n nfin=1

* slave, open while ck is high
Msn xb ck y vss nmos_lvt l=20n nfin=2
Msp xb ckb y vdd pmos_lvt l=20n nfin=2

* slave keeper, on while ck is low
Mksn1 ksn q vss vss nmos_lvt l=20n nfin=1
Mksn2 y ckb ksn vss nmos_lvt l=20n nfin=1
Mksp1 ksp q vdd vdd pmos_lvt l=20n nfin=1
Mksp2 y ck ksp vdd pmos_lvt l=20n nfin=1

* output, two select inputs and an inverter
Mqn q y vss vss nmos_lvt l=20n nfin=3
Mqp q y vdd vdd pmos_lvt l=20n nfin=3

Cw_x x vss {0.15f*cap_scale*wire_scale}
Cw_xb xb vss {0.15f*cap_scale*wire_scale}
Cw_y y vss {0.15f*cap_scale*wire_scale}
Cw_kmn kmn vss {0.15f*cap_scale*wire_scale}
Cw_kmp kmp vss {0.15f*cap_scale*wire_scale}
Cw_ksn ksn vss {0.15f*cap_scale*wire_scale}
Cw_ksp ksp vss {0.15f*cap_scale*wire_scale}
.ends flop
