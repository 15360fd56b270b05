.subckt qsel_tree a0 a1 a2 a3 ck0 ck90 ck180 ck270 out vdd vss

* window gates, opening phase on top, data at the bottom
* three-fin stacks, so that a window opens as fast as its neighbour closes
Mw0n1 n0 ck0 w0a vss nmos_lvt l=20n nfin=3
Mw0n2 w0a ck270 w0b vss nmos_lvt l=20n nfin=3
Mw0n3 w0b a0 vss vss nmos_lvt l=20n nfin=3
Mw0p1 n0 ck0 vdd vdd pmos_lvt l=20n nfin=2
Mw0p2 n0 ck270 vdd vdd pmos_lvt l=20n nfin=2
Mw0p3 n0 a0 vdd vdd pmos_lvt l=20n nfin=2

Mw1n1 n1 ck90 w1a vss nmos_lvt l=20n nfin=3
Mw1n2 w1a ck0 w1b vss nmos_lvt l=20n nfin=3
Mw1n3 w1b a1 vss vss nmos_lvt l=20n nfin=3
Mw1p1 n1 ck90 vdd vdd pmos_lvt l=20n nfin=2
Mw1p2 n1 ck0 vdd vdd pmos_lvt l=20n nfin=2
Mw1p3 n1 a1 vdd vdd pmos_lvt l=20n nfin=2

Mw2n1 n2 ck180 w2a vss nmos_lvt l=20n nfin=3
Mw2n2 w2a ck90 w2b vss nmos_lvt l=20n nfin=3
Mw2n3 w2b a2 vss vss nmos_lvt l=20n nfin=3
Mw2p1 n2 ck180 vdd vdd pmos_lvt l=20n nfin=2
Mw2p2 n2 ck90 vdd vdd pmos_lvt l=20n nfin=2
Mw2p3 n2 a2 vdd vdd pmos_lvt l=20n nfin=2

Mw3n1 n3 ck270 w3a vss nmos_lvt l=20n nfin=3
Mw3n2 w3a ck180 w3b vss nmos_lvt l=20n nfin=3
Mw3n3 w3b a3 vss vss nmos_lvt l=20n nfin=3
Mw3p1 n3 ck270 vdd vdd pmos_lvt l=20n nfin=2
Mw3p2 n3 ck180 vdd vdd pmos_lvt l=20n nfin=2
Mw3p3 n3 a3 vdd vdd pmos_lvt l=20n nfin=2

* combine, four stacks in rotated order so that every window sees the same stack
* five-fin pull-ups balance the rising and falling output over the corners
Mcn1 t n0 c00 vss nmos_lvt l=20n nfin=2
Mcn2 c00 n1 c01 vss nmos_lvt l=20n nfin=2
Mcn3 c01 n2 c02 vss nmos_lvt l=20n nfin=2
Mcn4 c02 n3 vss vss nmos_lvt l=20n nfin=2
Mcn5 t n1 c10 vss nmos_lvt l=20n nfin=2
Mcn6 c10 n2 c11 vss nmos_lvt l=20n nfin=2
Mcn7 c11 n3 c12 vss nmos_lvt l=20n nfin=2
Mcn8 c12 n0 vss vss nmos_lvt l=20n nfin=2
Mcn9 t n2 c20 vss nmos_lvt l=20n nfin=2
Mcn10 c20 n3 c21 vss nmos_lvt l=20n nfin=2
Mcn11 c21 n0 c22 vss nmos_lvt l=20n nfin=2
Mcn12 c22 n1 vss vss nmos_lvt l=20n nfin=2
Mcn13 t n3 c30 vss nmos_lvt l=20n nfin=2
Mcn14 c30 n0 c31 vss nmos_lvt l=20n nfin=2
Mcn15 c31 n1 c32 vss nmos_lvt l=20n nfin=2
Mcn16 c32 n2 vss vss nmos_lvt l=20n nfin=2
Mcp0 t n0 vdd vdd pmos_lvt l=20n nfin=5
Mcp1 t n1 vdd vdd pmos_lvt l=20n nfin=5
Mcp2 t n2 vdd vdd pmos_lvt l=20n nfin=5
Mcp3 t n3 vdd vdd pmos_lvt l=20n nfin=5

* output, 48 predriver inputs and 5 fF of wire
Mon out t vss vss nmos_lvt l=20n nfin=10
Mop out t vdd vdd pmos_lvt l=20n nfin=13

Cw_n0 n0 vss {0.15f*cap_scale*wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
Cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
Cw_w0a w0a vss {0.15f*cap_scale*wire_scale}
Cw_w0b w0b vss {0.15f*cap_scale*wire_scale}
Cw_w1a w1a vss {0.15f*cap_scale*wire_scale}
Cw_w1b w1b vss {0.15f*cap_scale*wire_scale}
Cw_w2a w2a vss {0.15f*cap_scale*wire_scale}
Cw_w2b w2b vss {0.15f*cap_scale*wire_scale}
Cw_w3a w3a vss {0.15f*cap_scale*wire_scale}
Cw_w3b w3b vss {0.15f*cap_scale*wire_scale}
Cw_c00 c00 vss {0.15f*cap_scale*wire_scale}
Cw_c01 c01 vss {0.15f*cap_scale*wire_scale}
Cw_c02 c02 vss {0.15f*cap_scale*wire_scale}
Cw_c10 c10 vss {0.15f*cap_scale*wire_scale}
Cw_c11 c11 vss {0.15f*cap_scale*wire_scale}
Cw_c12 c12 vss {0.15f*cap_scale*wire_scale}
Cw_c20 c20 vss {0.15f*cap_scale*wire_scale}
Cw_c21 c21 vss {0.15f*cap_scale*wire_scale}
Cw_c22 c22 vss {0.15f*cap_scale*wire_scale}
Cw_c30 c30 vss {0.15f*cap_scale*wire_scale}
Cw_c31 c31 vss {0.15f*cap_scale*wire_scale}
Cw_c32 c32 vss {0.15f*cap_scale*wire_scale}
Cw_t t vss {0.15f*cap_scale*wire_scale}
.ends qsel_tree

.subckt qsel q0 q1 q2 q3 ck0 ck90 ck180 ck270 dm dmb dp dpb vdd vss

* complements of the retimed streams
Mb0n qb0 q0 vss vss nmos_lvt l=20n nfin=2
Mb0p qb0 q0 vdd vdd pmos_lvt l=20n nfin=2
Mb1n qb1 q1 vss vss nmos_lvt l=20n nfin=2
Mb1p qb1 q1 vdd vdd pmos_lvt l=20n nfin=2
Mb2n qb2 q2 vss vss nmos_lvt l=20n nfin=2
Mb2p qb2 q2 vdd vdd pmos_lvt l=20n nfin=2
Mb3n qb3 q3 vss vss nmos_lvt l=20n nfin=2
Mb3p qb3 q3 vdd vdd pmos_lvt l=20n nfin=2

* four matched trees; each selects the inverse of its output
Xmain qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270 dm vdd vss qsel_tree
Xmainb q0 q1 q2 q3 ck0 ck90 ck180 ck270 dmb vdd vss qsel_tree
Xpost q3 q0 q1 q2 ck0 ck90 ck180 ck270 dp vdd vss qsel_tree
Xpostb qb3 qb0 qb1 qb2 ck0 ck90 ck180 ck270 dpb vdd vss qsel_tree

Cw_qb0 qb0 vss {0.15f*cap_scale*wire_scale}
Cw_qb1 qb1 vss {0.15f*cap_scale*wire_scale}
Cw_qb2 qb2 vss {0.15f*cap_scale*wire_scale}
Cw_qb3 qb3 vss {0.15f*cap_scale*wire_scale}
.ends qsel
