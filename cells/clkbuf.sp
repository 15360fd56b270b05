.subckt clkbuf ck2_i ck2b_i ck0_i ck90_i ck180_i ck270_i idle ck2 ck2b ck0 ck90 ck180 ck270 vdd vss

* run enable of the 4 GHz phases
Menn en idle vss vss nmos_lvt l=20n nfin=1
Menp en idle vdd vdd pmos_lvt l=20n nfin=1

* ck2 pair, gate input tied high; sized down for the lighter retimer load so that
* its delay matches the phases
* ck2
Mgck2n1 gck2 ck2_i sck2 vss nmos_lvt l=20n nfin=3
Mgck2n2 sck2 vdd vss vss nmos_lvt l=20n nfin=3
Mgck2p1 gck2 ck2_i vdd vdd pmos_lvt l=20n nfin=3
Mgck2p2 gck2 vdd vdd vdd pmos_lvt l=20n nfin=3
Mdck2n ck2 gck2 vss vss nmos_lvt l=20n nfin=3
Mdck2p ck2 gck2 vdd vdd pmos_lvt l=20n nfin=4

* ck2b
Mgck2bn1 gck2b ck2b_i sck2b vss nmos_lvt l=20n nfin=3
Mgck2bn2 sck2b vdd vss vss nmos_lvt l=20n nfin=3
Mgck2bp1 gck2b ck2b_i vdd vdd pmos_lvt l=20n nfin=3
Mgck2bp2 gck2b vdd vdd vdd pmos_lvt l=20n nfin=3
Mdck2bn ck2b gck2b vss vss nmos_lvt l=20n nfin=3
Mdck2bp ck2b gck2b vdd vdd pmos_lvt l=20n nfin=4

* 4 GHz phases, held low in idle; gate and driver sized for equal rise and fall delay
* ck0
Mgck0n1 gck0 ck0_i sck0 vss nmos_lvt l=20n nfin=6
Mgck0n2 sck0 en vss vss nmos_lvt l=20n nfin=6
Mgck0p1 gck0 ck0_i vdd vdd pmos_lvt l=20n nfin=4
Mgck0p2 gck0 en vdd vdd pmos_lvt l=20n nfin=4
Mdck0n ck0 gck0 vss vss nmos_lvt l=20n nfin=9
Mdck0p ck0 gck0 vdd vdd pmos_lvt l=20n nfin=10

* ck90
Mgck90n1 gck90 ck90_i sck90 vss nmos_lvt l=20n nfin=6
Mgck90n2 sck90 en vss vss nmos_lvt l=20n nfin=6
Mgck90p1 gck90 ck90_i vdd vdd pmos_lvt l=20n nfin=4
Mgck90p2 gck90 en vdd vdd pmos_lvt l=20n nfin=4
Mdck90n ck90 gck90 vss vss nmos_lvt l=20n nfin=9
Mdck90p ck90 gck90 vdd vdd pmos_lvt l=20n nfin=10

* ck180
Mgck180n1 gck180 ck180_i sck180 vss nmos_lvt l=20n nfin=6
Mgck180n2 sck180 en vss vss nmos_lvt l=20n nfin=6
Mgck180p1 gck180 ck180_i vdd vdd pmos_lvt l=20n nfin=4
Mgck180p2 gck180 en vdd vdd pmos_lvt l=20n nfin=4
Mdck180n ck180 gck180 vss vss nmos_lvt l=20n nfin=9
Mdck180p ck180 gck180 vdd vdd pmos_lvt l=20n nfin=10

* ck270
Mgck270n1 gck270 ck270_i sck270 vss nmos_lvt l=20n nfin=6
Mgck270n2 sck270 en vss vss nmos_lvt l=20n nfin=6
Mgck270p1 gck270 ck270_i vdd vdd pmos_lvt l=20n nfin=4
Mgck270p2 gck270 en vdd vdd pmos_lvt l=20n nfin=4
Mdck270n ck270 gck270 vss vss nmos_lvt l=20n nfin=9
Mdck270p ck270 gck270 vdd vdd pmos_lvt l=20n nfin=10

Cw_en en vss {0.15f*cap_scale*wire_scale}
Cw_gck2 gck2 vss {0.15f*cap_scale*wire_scale}
Cw_sck2 sck2 vss {0.15f*cap_scale*wire_scale}
Cw_gck2b gck2b vss {0.15f*cap_scale*wire_scale}
Cw_sck2b sck2b vss {0.15f*cap_scale*wire_scale}
Cw_gck0 gck0 vss {0.15f*cap_scale*wire_scale}
Cw_sck0 sck0 vss {0.15f*cap_scale*wire_scale}
Cw_gck90 gck90 vss {0.15f*cap_scale*wire_scale}
Cw_sck90 sck90 vss {0.15f*cap_scale*wire_scale}
Cw_gck180 gck180 vss {0.15f*cap_scale*wire_scale}
Cw_sck180 sck180 vss {0.15f*cap_scale*wire_scale}
Cw_gck270 gck270 vss {0.15f*cap_scale*wire_scale}
Cw_sck270 sck270 vss {0.15f*cap_scale*wire_scale}
.ends clkbuf
