.subckt sst_slice pad vdrv gu gd pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 vdd vss mult=1

* pull-up leg, the pad resistor keeps the switches behind it
Rup pad up {800*res_scale} m={mult}
* data switch, about a fifth of the leg at tt
Mup up gu us vdrv pmos_slvt l=20n nfin=24 m={mult}
* trim network, conductance binary in pu_code
Rus us vdrv {2210*res_scale} m={mult}
Rpu0 vdrv pu_f0 {69k*res_scale} m={mult}
Rpu1 vdrv pu_f1 {34.5k*res_scale} m={mult}
Rpu2 vdrv pu_f2 {17.25k*res_scale} m={mult}
Rpu3 vdrv pu_f3 {8.625k*res_scale} m={mult}
Rpu4 vdrv pu_f4 {4.3125k*res_scale} m={mult}
Rpu5 vdrv pu_f5 {2.1563k*res_scale} m={mult}
Rpu6 vdrv pu_f6 {1.0781k*res_scale} m={mult}
* wide switches, vgs is only about 0.3 V
Mpu0 pu_f0 pu0 us vss nmos_slvt l=20n nfin=1 m={mult}
Mpu1 pu_f1 pu1 us vss nmos_slvt l=20n nfin=1 m={mult}
Mpu2 pu_f2 pu2 us vss nmos_slvt l=20n nfin=2 m={mult}
Mpu3 pu_f3 pu3 us vss nmos_slvt l=20n nfin=4 m={mult}
Mpu4 pu_f4 pu4 us vss nmos_slvt l=20n nfin=8 m={mult}
Mpu5 pu_f5 pu5 us vss nmos_slvt l=20n nfin=16 m={mult}
Mpu6 pu_f6 pu6 us vss nmos_slvt l=20n nfin=32 m={mult}

* pull-down leg, same order as the pull-up
Rdn pad dn {800*res_scale} m={mult}
* data switch, matched to the pull-up at tt
Mdn dn gd ds vss nmos_lvt l=20n nfin=12 m={mult}
* trim network, conductance binary in pd_code
Rds ds vss {2030*res_scale} m={mult}
Rpd0 ds pd_f0 {100k*res_scale} m={mult}
Rpd1 ds pd_f1 {50k*res_scale} m={mult}
Rpd2 ds pd_f2 {25k*res_scale} m={mult}
Rpd3 ds pd_f3 {12.5k*res_scale} m={mult}
Rpd4 ds pd_f4 {6.25k*res_scale} m={mult}
Rpd5 ds pd_f5 {3.125k*res_scale} m={mult}
Rpd6 ds pd_f6 {1.5625k*res_scale} m={mult}
* switches about a fifth of their finger
Mpd0 pd_f0 pd0 vss vss nmos_slvt l=20n nfin=1 m={mult}
Mpd1 pd_f1 pd1 vss vss nmos_slvt l=20n nfin=1 m={mult}
Mpd2 pd_f2 pd2 vss vss nmos_slvt l=20n nfin=1 m={mult}
Mpd3 pd_f3 pd3 vss vss nmos_slvt l=20n nfin=2 m={mult}
Mpd4 pd_f4 pd4 vss vss nmos_slvt l=20n nfin=4 m={mult}
Mpd5 pd_f5 pd5 vss vss nmos_slvt l=20n nfin=8 m={mult}
Mpd6 pd_f6 pd6 vss vss nmos_slvt l=20n nfin=16 m={mult}

* wire loads
Cw_up up vss {0.15f*cap_scale*wire_scale*mult}
Cw_us us vss {0.15f*cap_scale*wire_scale*mult}
Cw_dn dn vss {0.15f*cap_scale*wire_scale*mult}
Cw_ds ds vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f0 pu_f0 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f1 pu_f1 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f2 pu_f2 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f3 pu_f3 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f4 pu_f4 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f5 pu_f5 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pu_f6 pu_f6 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f0 pd_f0 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f1 pd_f1 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f2 pd_f2 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f3 pd_f3 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f4 pd_f4 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f5 pd_f5 vss {0.15f*cap_scale*wire_scale*mult}
Cw_pd_f6 pd_f6 vss {0.15f*cap_scale*wire_scale*mult}

.ends sst_slice
