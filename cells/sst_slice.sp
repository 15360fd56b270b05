.subckt sst_slice pad vdrv gu gd pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdd vss mult=1

* trim network shared by both legs, base finger and seven binary fingers
* each finger totals 332k/2^i at tt, its resistor less its p switch's 18.8k per fin
Rb pad mid {3250*res_scale} m={mult}
R0 pad f0 {(332k-18.8k)*res_scale} m={mult}
R1 pad f1 {(166k-18.8k)*res_scale} m={mult}
R2 pad f2 {(83k-18.8k/2)*res_scale} m={mult}
R3 pad f3 {(41.5k-18.8k/4)*res_scale} m={mult}
R4 pad f4 {(20.75k-18.8k/8)*res_scale} m={mult}
R5 pad f5 {(10.375k-18.8k/16)*res_scale} m={mult}
R6 pad f6 {(5.1875k-18.8k/32)*res_scale} m={mult}

* code switches, p on pub for the pull-up and n on pdv for the pull-down
* rvt keeps the switch that is gated on but has no drive, as mid sits at the other rail,
* under 2% of its finger at 105 C, so neither code leaks into the other leg's binary weights
Mp0 f0 pub0 mid vdrv pmos_rvt l=20n nfin=1 m={mult}
Mn0 f0 pdv0 mid vss nmos_rvt l=20n nfin=1 m={mult}
Mp1 f1 pub1 mid vdrv pmos_rvt l=20n nfin=1 m={mult}
Mn1 f1 pdv1 mid vss nmos_rvt l=20n nfin=1 m={mult}
Mp2 f2 pub2 mid vdrv pmos_rvt l=20n nfin=2 m={mult}
Mn2 f2 pdv2 mid vss nmos_rvt l=20n nfin=2 m={mult}
Mp3 f3 pub3 mid vdrv pmos_rvt l=20n nfin=4 m={mult}
Mn3 f3 pdv3 mid vss nmos_rvt l=20n nfin=4 m={mult}
Mp4 f4 pub4 mid vdrv pmos_rvt l=20n nfin=8 m={mult}
Mn4 f4 pdv4 mid vss nmos_rvt l=20n nfin=8 m={mult}
Mp5 f5 pub5 mid vdrv pmos_rvt l=20n nfin=16 m={mult}
Mn5 f5 pdv5 mid vss nmos_rvt l=20n nfin=16 m={mult}
Mp6 f6 pub6 mid vdrv pmos_rvt l=20n nfin=32 m={mult}
Mn6 f6 pdv6 mid vss nmos_rvt l=20n nfin=32 m={mult}

* data switches, about an eighth of the leg at tt
Mup mid gu vdrv vdrv pmos_slvt l=20n nfin=32 m={mult}
Mdn mid gd vss vss nmos_lvt l=20n nfin=16 m={mult}

* wire loads
Cw_mid mid vss {0.15f*cap_scale*wire_scale*mult}
Cw_f0 f0 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f1 f1 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f2 f2 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f3 f3 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f4 f4 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f5 f5 vss {0.15f*cap_scale*wire_scale*mult}
Cw_f6 f6 vss {0.15f*cap_scale*wire_scale*mult}

.ends sst_slice
