.subckt sel2 a b ck ckb y vdd vss

* clocked inverter on a, on while ck is low, clock devices at m
Man1 an a vss vss nmos_lvt l=20n nfin=2
Man2 m ckb an vss nmos_lvt l=20n nfin=2
Map1 ap a vdd vdd pmos_lvt l=20n nfin=2
Map2 m ck ap vdd pmos_lvt l=20n nfin=2

* clocked inverter on b, on while ck is high
Mbn1 bn b vss vss nmos_lvt l=20n nfin=2
Mbn2 m ck bn vss nmos_lvt l=20n nfin=2
Mbp1 bp b vdd vdd pmos_lvt l=20n nfin=2
Mbp2 m ckb bp vdd pmos_lvt l=20n nfin=2

* output inverter, two fins for a flop input and wire
Myn y m vss vss nmos_lvt l=20n nfin=2
Myp y m vdd vdd pmos_lvt l=20n nfin=2

Cw_m m vss {0.15f*cap_scale*wire_scale}
Cw_an an vss {0.15f*cap_scale*wire_scale}
Cw_ap ap vss {0.15f*cap_scale*wire_scale}
Cw_bn bn vss {0.15f*cap_scale*wire_scale}
Cw_bp bp vss {0.15f*cap_scale*wire_scale}
.ends sel2
