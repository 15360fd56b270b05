.subckt calswitch cal_en cal_sel0 cal_sel1 cal_sel2 top tap botr botd divh dhi div dlo divl inp inn gu gd vdd vss

* enable and leg gates
Mei enb cal_en vss vss nmos_lvt l=20n nfin=2
Mep enb cal_en vdd vdd pmos_lvt l=20n nfin=2
Meo en enb vss vss nmos_lvt l=20n nfin=4
Meq en enb vdd vdd pmos_lvt l=20n nfin=4
Mgun gu en vss vss nmos_lvt l=20n nfin=4
Mgup gu en vdd vdd pmos_lvt l=20n nfin=4
Msi s0b cal_sel0 vss vss nmos_lvt l=20n nfin=1
Msp s0b cal_sel0 vdd vdd pmos_lvt l=20n nfin=1

* rcal branch gate: en and not sel0
Mrp1 rn1 enb vdd vdd pmos_lvt l=20n nfin=4
Mrp2 selr cal_sel0 rn1 vdd pmos_lvt l=20n nfin=4
Mrn1 selr enb vss vss nmos_lvt l=20n nfin=2
Mrn2 selr cal_sel0 vss vss nmos_lvt l=20n nfin=2

* pull-down branch gate: en and sel0
Mgdp1 dn1 enb vdd vdd pmos_lvt l=20n nfin=4
Mgdp2 gd s0b dn1 vdd pmos_lvt l=20n nfin=4
Mgdn1 gd enb vss vss nmos_lvt l=20n nfin=2
Mgdn2 gd s0b vss vss nmos_lvt l=20n nfin=2

* chain switches, one each side of the tap so that both sit near vdrv/2 and match
* 1600 fins, about 4 ohm at tt, so their difference stays under 0.2 ohm
Mtop top en tap vss nmos_slvt l=20n nfin=16 m=100
Mbotr tap selr botr vss nmos_slvt l=20n nfin=16 m=100
Mbotd tap gd botd vss nmos_slvt l=20n nfin=16 m=100

* divider switches, likewise on each side of its taps, small against 4 kohm
Mdivh divh en dhi vss nmos_slvt l=20n nfin=16 m=6
Mdivl dlo en divl vss nmos_slvt l=20n nfin=16 m=6

* vdd divider for the ready check, taps at 13*vdd/32 and vdd/4
* 64k in all keeps the end switches under 1% of it and the current near 11 uA
* the top tap sits below 7*vdd/16 because a vref tied to vdd leaves the pass device in dropout
* under the calibration load, with VDRV only 560 mV at ss, and that must still fail the check
Mvt vt enb vdd vdd pmos_lvt l=20n nfin=16
Rv1 vt qhi {38k*res_scale}
Rv2 qhi qlo {10k*res_scale}
Rv3 qlo vb {16k*res_scale}
Mvb vb en vss vss nmos_lvt l=20n nfin=16

* both taps held against comparator kickback like the other sources
Cqhi qhi vss {2p*cap_scale}
Cqlo qlo vss {2p*cap_scale}

* input select, one gate of each kind on inp and on inn
* the input gates pass only the comparator's gate charge, so 4 fins suffice
* a: tap to inp, div to inn; b: div to inp, tap to inn
* c: dhi to inp, dlo to inn; d: dlo to inp, dhi to inn
* e: div to inp, qlo to inn; f: qhi to inp, div to inn
Mi1 s1b cal_sel1 vss vss nmos_lvt l=20n nfin=1
Mi2 s1b cal_sel1 vdd vdd pmos_lvt l=20n nfin=1
Mi3 s2b cal_sel2 vss vss nmos_lvt l=20n nfin=1
Mi4 s2b cal_sel2 vdd vdd pmos_lvt l=20n nfin=1
Map1 sa cal_sel1 ap1 vdd pmos_lvt l=20n nfin=2
Map2 ap1 cal_sel2 vdd vdd pmos_lvt l=20n nfin=2
Man1 sa cal_sel1 vss vss nmos_lvt l=20n nfin=1
Man2 sa cal_sel2 vss vss nmos_lvt l=20n nfin=1
Mai1 sab sa vss vss nmos_lvt l=20n nfin=1
Mai2 sab sa vdd vdd pmos_lvt l=20n nfin=1
Mbp1 sb s1b bp1 vdd pmos_lvt l=20n nfin=2
Mbp2 bp1 cal_sel2 vdd vdd pmos_lvt l=20n nfin=2
Mbn1 sb s1b vss vss nmos_lvt l=20n nfin=1
Mbn2 sb cal_sel2 vss vss nmos_lvt l=20n nfin=1
Mbi1 sbb sb vss vss nmos_lvt l=20n nfin=1
Mbi2 sbb sb vdd vdd pmos_lvt l=20n nfin=1
Mcp1 sc cal_sel1 cp1 vdd pmos_lvt l=20n nfin=3
Mcp2 cp1 s2b cp2 vdd pmos_lvt l=20n nfin=3
Mcp3 cp2 cal_sel0 vdd vdd pmos_lvt l=20n nfin=3
Mcn1 sc cal_sel1 vss vss nmos_lvt l=20n nfin=1
Mcn2 sc s2b vss vss nmos_lvt l=20n nfin=1
Mcn3 sc cal_sel0 vss vss nmos_lvt l=20n nfin=1
Mci1 scb sc vss vss nmos_lvt l=20n nfin=1
Mci2 scb sc vdd vdd pmos_lvt l=20n nfin=1
Mdp1 sd s1b dp1 vdd pmos_lvt l=20n nfin=3
Mdp2 dp1 s2b dp2 vdd pmos_lvt l=20n nfin=3
Mdp3 dp2 cal_sel0 vdd vdd pmos_lvt l=20n nfin=3
Mdn1 sd s1b vss vss nmos_lvt l=20n nfin=1
Mdn2 sd s2b vss vss nmos_lvt l=20n nfin=1
Mdn3 sd cal_sel0 vss vss nmos_lvt l=20n nfin=1
Mdi1 sdb sd vss vss nmos_lvt l=20n nfin=1
Mdi2 sdb sd vdd vdd pmos_lvt l=20n nfin=1
Mep1 se cal_sel1 ep1 vdd pmos_lvt l=20n nfin=3
Mep2 ep1 s2b ep2 vdd pmos_lvt l=20n nfin=3
Mep3 ep2 s0b vdd vdd pmos_lvt l=20n nfin=3
Men1 se cal_sel1 vss vss nmos_lvt l=20n nfin=1
Men2 se s2b vss vss nmos_lvt l=20n nfin=1
Men3 se s0b vss vss nmos_lvt l=20n nfin=1
Mei1 seb se vss vss nmos_lvt l=20n nfin=1
Mei2 seb se vdd vdd pmos_lvt l=20n nfin=1
Mfp1 sf s1b fp1 vdd pmos_lvt l=20n nfin=3
Mfp2 fp1 s2b fp2 vdd pmos_lvt l=20n nfin=3
Mfp3 fp2 s0b vdd vdd pmos_lvt l=20n nfin=3
Mfn1 sf s1b vss vss nmos_lvt l=20n nfin=1
Mfn2 sf s2b vss vss nmos_lvt l=20n nfin=1
Mfn3 sf s0b vss vss nmos_lvt l=20n nfin=1
Mfi1 sfb sf vss vss nmos_lvt l=20n nfin=1
Mfi2 sfb sf vdd vdd pmos_lvt l=20n nfin=1

Mtan tap sa inp vss nmos_lvt l=20n nfin=4
Mtap tap sab inp vdd pmos_slvt l=20n nfin=4
Mdan div sa inn vss nmos_lvt l=20n nfin=4
Mdap div sab inn vdd pmos_slvt l=20n nfin=4
Mdbn div sb inp vss nmos_lvt l=20n nfin=4
Mdbp div sbb inp vdd pmos_slvt l=20n nfin=4
Mtbn tap sb inn vss nmos_lvt l=20n nfin=4
Mtbp tap sbb inn vdd pmos_slvt l=20n nfin=4
Mhcn dhi sc inp vss nmos_lvt l=20n nfin=4
Mhcp dhi scb inp vdd pmos_slvt l=20n nfin=4
Mlcn dlo sc inn vss nmos_lvt l=20n nfin=4
Mlcp dlo scb inn vdd pmos_slvt l=20n nfin=4
Mldn dlo sd inp vss nmos_lvt l=20n nfin=4
Mldp dlo sdb inp vdd pmos_slvt l=20n nfin=4
Mhdn dhi sd inn vss nmos_lvt l=20n nfin=4
Mhdp dhi sdb inn vdd pmos_slvt l=20n nfin=4
Mden div se inp vss nmos_lvt l=20n nfin=4
Mdep div seb inp vdd pmos_slvt l=20n nfin=4
Mqen qlo se inn vss nmos_lvt l=20n nfin=4
Mqep qlo seb inn vdd pmos_slvt l=20n nfin=4
Mqfn qhi sf inp vss nmos_lvt l=20n nfin=4
Mqfp qhi sfb inp vdd pmos_slvt l=20n nfin=4
Mdfn div sf inn vss nmos_lvt l=20n nfin=4
Mdfp div sfb inn vdd pmos_slvt l=20n nfin=4

Cw_enb enb vss {0.15f*cap_scale*wire_scale}
Cw_en en vss {0.15f*cap_scale*wire_scale}
Cw_s0b s0b vss {0.15f*cap_scale*wire_scale}
Cw_selr selr vss {0.15f*cap_scale*wire_scale}
Cw_rn1 rn1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_s1b s1b vss {0.15f*cap_scale*wire_scale}
Cw_s2b s2b vss {0.15f*cap_scale*wire_scale}
Cw_sa sa vss {0.15f*cap_scale*wire_scale}
Cw_sab sab vss {0.15f*cap_scale*wire_scale}
Cw_ap1 ap1 vss {0.15f*cap_scale*wire_scale}
Cw_sb sb vss {0.15f*cap_scale*wire_scale}
Cw_sbb sbb vss {0.15f*cap_scale*wire_scale}
Cw_bp1 bp1 vss {0.15f*cap_scale*wire_scale}
Cw_sc sc vss {0.15f*cap_scale*wire_scale}
Cw_scb scb vss {0.15f*cap_scale*wire_scale}
Cw_cp1 cp1 vss {0.15f*cap_scale*wire_scale}
Cw_sd sd vss {0.15f*cap_scale*wire_scale}
Cw_sdb sdb vss {0.15f*cap_scale*wire_scale}
Cw_dp1 dp1 vss {0.15f*cap_scale*wire_scale}
Cw_cp2 cp2 vss {0.15f*cap_scale*wire_scale}
Cw_dp2 dp2 vss {0.15f*cap_scale*wire_scale}
Cw_se se vss {0.15f*cap_scale*wire_scale}
Cw_seb seb vss {0.15f*cap_scale*wire_scale}
Cw_ep1 ep1 vss {0.15f*cap_scale*wire_scale}
Cw_ep2 ep2 vss {0.15f*cap_scale*wire_scale}
Cw_sf sf vss {0.15f*cap_scale*wire_scale}
Cw_sfb sfb vss {0.15f*cap_scale*wire_scale}
Cw_fp1 fp1 vss {0.15f*cap_scale*wire_scale}
Cw_fp2 fp2 vss {0.15f*cap_scale*wire_scale}
Cw_vt vt vss {0.15f*cap_scale*wire_scale}
Cw_qhi qhi vss {0.15f*cap_scale*wire_scale}
Cw_qlo qlo vss {0.15f*cap_scale*wire_scale}
Cw_vb vb vss {0.15f*cap_scale*wire_scale}
.ends calswitch
