.subckt strongarm inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 trim6 out vdd vss

* strobe gate, evaluation while evb is low
Mgp1 evb clk vdd vdd pmos_lvt l=20n nfin=3
Mgp2 evb en vdd vdd pmos_lvt l=20n nfin=3
Mgn1 evb clk gmid vss nmos_lvt l=20n nfin=4
Mgn2 gmid en vss vss nmos_lvt l=20n nfin=4
Cw_evb evb vss {0.15f*cap_scale*wire_scale}
Cw_gmid gmid vss {0.15f*cap_scale*wire_scale}

* tail and input pair
Mtail tail evb vdd vdd pmos_slvt l=20n nfin=48
Min1 p inp tail vdd pmos_slvt l=20n nfin=24
Min2 q inn tail vdd pmos_slvt l=20n nfin=24
Cw_tail tail vss {0.15f*cap_scale*wire_scale}

* regeneration, xp rises when inp is above inn
Mlp xn xp p vdd pmos_lvt l=20n nfin=2
Mlq xp xn q vdd pmos_lvt l=20n nfin=2
Mnp xn xp vss vss nmos_lvt l=20n nfin=2
Mnq xp xn vss vss nmos_lvt l=20n nfin=2
Cw_xp xp vss {0.15f*cap_scale*wire_scale}
Cw_xn xn vss {0.15f*cap_scale*wire_scale}

* reset to vss
Mrp p evb vss vss nmos_lvt l=20n nfin=24
Mrq q evb vss vss nmos_lvt l=20n nfin=24
Mrxp xp evb vss vss nmos_lvt l=20n nfin=2
Mrxn xn evb vss vss nmos_lvt l=20n nfin=2

* integration load, sets the trim step
Cfp p vss {30f*cap_scale}
Cfq q vss {30f*cap_scale}
Cw_p p vss {0.15f*cap_scale*wire_scale}
Cw_q q vss {0.15f*cap_scale*wire_scale}

* offset trim: bit i puts 2^i unit cells, switch and capacitor, on p when set, on q when clear
* gate inverters, one fin a unit cell on each side, so every unit's gate is held alike
* one fin a bit let the 64 gates of bit 6 follow q during evaluation, and bit 6 then weighed
* less than bits 0 to 5, so the trim stepped backwards from code 63 to 64
Mti0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=1 m=1
Mtp0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=1 m=1
Mdi0 trimd0 trimb0 vss vss nmos_lvt l=20n nfin=1 m=1
Mdp0 trimd0 trimb0 vdd vdd pmos_lvt l=20n nfin=1 m=1
Mti1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=1 m=2
Mtp1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=1 m=2
Mdi1 trimd1 trimb1 vss vss nmos_lvt l=20n nfin=1 m=2
Mdp1 trimd1 trimb1 vdd vdd pmos_lvt l=20n nfin=1 m=2
Mti2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=1 m=4
Mtp2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=1 m=4
Mdi2 trimd2 trimb2 vss vss nmos_lvt l=20n nfin=1 m=4
Mdp2 trimd2 trimb2 vdd vdd pmos_lvt l=20n nfin=1 m=4
Mti3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=1 m=8
Mtp3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=1 m=8
Mdi3 trimd3 trimb3 vss vss nmos_lvt l=20n nfin=1 m=8
Mdp3 trimd3 trimb3 vdd vdd pmos_lvt l=20n nfin=1 m=8
Mti4 trimb4 trim4 vss vss nmos_lvt l=20n nfin=1 m=16
Mtp4 trimb4 trim4 vdd vdd pmos_lvt l=20n nfin=1 m=16
Mdi4 trimd4 trimb4 vss vss nmos_lvt l=20n nfin=1 m=16
Mdp4 trimd4 trimb4 vdd vdd pmos_lvt l=20n nfin=1 m=16
Mti5 trimb5 trim5 vss vss nmos_lvt l=20n nfin=1 m=32
Mtp5 trimb5 trim5 vdd vdd pmos_lvt l=20n nfin=1 m=32
Mdi5 trimd5 trimb5 vss vss nmos_lvt l=20n nfin=1 m=32
Mdp5 trimd5 trimb5 vdd vdd pmos_lvt l=20n nfin=1 m=32
Mti6 trimb6 trim6 vss vss nmos_lvt l=20n nfin=1 m=64
Mtp6 trimb6 trim6 vdd vdd pmos_lvt l=20n nfin=1 m=64
Mdi6 trimd6 trimb6 vss vss nmos_lvt l=20n nfin=1 m=64
Mdp6 trimd6 trimb6 vdd vdd pmos_lvt l=20n nfin=1 m=64
Cw_trimb0 trimb0 vss {1*0.15f*cap_scale*wire_scale}
Cw_trimd0 trimd0 vss {1*0.15f*cap_scale*wire_scale}
Cw_trimb1 trimb1 vss {2*0.15f*cap_scale*wire_scale}
Cw_trimd1 trimd1 vss {2*0.15f*cap_scale*wire_scale}
Cw_trimb2 trimb2 vss {4*0.15f*cap_scale*wire_scale}
Cw_trimd2 trimd2 vss {4*0.15f*cap_scale*wire_scale}
Cw_trimb3 trimb3 vss {8*0.15f*cap_scale*wire_scale}
Cw_trimd3 trimd3 vss {8*0.15f*cap_scale*wire_scale}
Cw_trimb4 trimb4 vss {16*0.15f*cap_scale*wire_scale}
Cw_trimd4 trimd4 vss {16*0.15f*cap_scale*wire_scale}
Cw_trimb5 trimb5 vss {32*0.15f*cap_scale*wire_scale}
Cw_trimd5 trimd5 vss {32*0.15f*cap_scale*wire_scale}
Cw_trimb6 trimb6 vss {64*0.15f*cap_scale*wire_scale}
Cw_trimd6 trimd6 vss {64*0.15f*cap_scale*wire_scale}

Msp0 p trimd0 c0 vss nmos_lvt l=20n nfin=1 m=1
Msq0 q trimb0 c0 vss nmos_lvt l=20n nfin=1 m=1
Msp1 p trimd1 c1 vss nmos_lvt l=20n nfin=1 m=2
Msq1 q trimb1 c1 vss nmos_lvt l=20n nfin=1 m=2
Msp2 p trimd2 c2 vss nmos_lvt l=20n nfin=1 m=4
Msq2 q trimb2 c2 vss nmos_lvt l=20n nfin=1 m=4
Msp3 p trimd3 c3 vss nmos_lvt l=20n nfin=1 m=8
Msq3 q trimb3 c3 vss nmos_lvt l=20n nfin=1 m=8
Msp4 p trimd4 c4 vss nmos_lvt l=20n nfin=1 m=16
Msq4 q trimb4 c4 vss nmos_lvt l=20n nfin=1 m=16
Msp5 p trimd5 c5 vss nmos_lvt l=20n nfin=1 m=32
Msq5 q trimb5 c5 vss nmos_lvt l=20n nfin=1 m=32
Msp6 p trimd6 c6 vss nmos_lvt l=20n nfin=1 m=64
Msq6 q trimb6 c6 vss nmos_lvt l=20n nfin=1 m=64

* each bit stands for 2^i unit cells, so its node carries 2^i wire loads
* unit capacitor 0.2 fF, 0.35 fF with its nominal wire
Ct0 c0 vss {1*0.2f*cap_scale}
Ct1 c1 vss {2*0.2f*cap_scale}
Ct2 c2 vss {4*0.2f*cap_scale}
Ct3 c3 vss {8*0.2f*cap_scale}
Ct4 c4 vss {16*0.2f*cap_scale}
Ct5 c5 vss {32*0.2f*cap_scale}
Ct6 c6 vss {64*0.2f*cap_scale}
Cw_c0 c0 vss {1*0.15f*cap_scale*wire_scale}
Cw_c1 c1 vss {2*0.15f*cap_scale*wire_scale}
Cw_c2 c2 vss {4*0.15f*cap_scale*wire_scale}
Cw_c3 c3 vss {8*0.15f*cap_scale*wire_scale}
Cw_c4 c4 vss {16*0.15f*cap_scale*wire_scale}
Cw_c5 c5 vss {32*0.15f*cap_scale*wire_scale}
Cw_c6 c6 vss {64*0.15f*cap_scale*wire_scale}

* output buffers, equal loads on xp and xn
Mbp1 setb xp vdd vdd pmos_lvt l=20n nfin=1
Mbn1 setb xp vss vss nmos_lvt l=20n nfin=1
Mbp2 rstb xn vdd vdd pmos_lvt l=20n nfin=1
Mbn2 rstb xn vss vss nmos_lvt l=20n nfin=1
Cw_setb setb vss {0.15f*cap_scale*wire_scale}
Cw_rstb rstb vss {0.15f*cap_scale*wire_scale}

* sr latch, held at 0 while en is low
Mhp1 hq setb vdd vdd pmos_lvt l=20n nfin=1
Mhp2 hq hqb vdd vdd pmos_lvt l=20n nfin=1
Mhn1 hq setb hn1 vss nmos_lvt l=20n nfin=2
Mhn2 hn1 hqb vss vss nmos_lvt l=20n nfin=2
Mkp1 hqb rstb vdd vdd pmos_lvt l=20n nfin=1
Mkp2 hqb hq vdd vdd pmos_lvt l=20n nfin=1
Mkp3 hqb en vdd vdd pmos_lvt l=20n nfin=1
Mkn1 hqb rstb kn1 vss nmos_lvt l=20n nfin=3
Mkn2 kn1 hq kn2 vss nmos_lvt l=20n nfin=3
Mkn3 kn2 en vss vss nmos_lvt l=20n nfin=3
Cw_hq hq vss {0.15f*cap_scale*wire_scale}
Cw_hqb hqb vss {0.15f*cap_scale*wire_scale}
Cw_hn1 hn1 vss {0.15f*cap_scale*wire_scale}
Cw_kn1 kn1 vss {0.15f*cap_scale*wire_scale}
Cw_kn2 kn2 vss {0.15f*cap_scale*wire_scale}

Mop out hqb vdd vdd pmos_lvt l=20n nfin=2
Mon out hqb vss vss nmos_lvt l=20n nfin=2

.ends strongarm
