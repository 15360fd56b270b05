.subckt predriver dm dp sel idle gu gd vdd vss mult=1

* static select and idle complements
Mselbn selb sel vss vss nmos_lvt l=20n nfin=1 m={mult}
Mselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Midlebn idleb idle vss vss nmos_lvt l=20n nfin=1 m={mult}
Midlebp idleb idle vdd vdd pmos_lvt l=20n nfin=1 m={mult}

* tap select, one fin of each type on dm and dp because the mux drives 48 units
* static enables at the rails, so both taps see the same stack
Mmn y dm ma vss nmos_lvt l=20n nfin=1 m={mult}
Mmen ma selb vss vss nmos_lvt l=20n nfin=2 m={mult}
Mmp y dm mb vdd pmos_lvt l=20n nfin=1 m={mult}
Mmep mb sel vdd vdd pmos_lvt l=20n nfin=4 m={mult}
Mpn y dp pa vss nmos_lvt l=20n nfin=1 m={mult}
Mpen pa sel vss vss nmos_lvt l=20n nfin=2 m={mult}
Mpp y dp pb vdd pmos_lvt l=20n nfin=1 m={mult}
Mpep pb selb vdd vdd pmos_lvt l=20n nfin=4 m={mult}

* pull-up gate, low for data 1, sized for 24 p fins of slice gate
Muln ul y vss vss nmos_lvt l=20n nfin=2 m={mult}
Muli ul idle vss vss nmos_lvt l=20n nfin=2 m={mult}
Mulp ul y ut vdd pmos_lvt l=20n nfin=4 m={mult}
Muip ut idle vdd vdd pmos_lvt l=20n nfin=4 m={mult}
Mgun gu ul vss vss nmos_lvt l=20n nfin=3 m={mult}
Mgup gu ul vdd vdd pmos_lvt l=20n nfin=6 m={mult}

* pull-down gate, high for data 0, sized for 12 n fins of slice gate
Mdln dl y dt vss nmos_lvt l=20n nfin=2 m={mult}
Mdin dt idleb vss vss nmos_lvt l=20n nfin=2 m={mult}
Mdlp dl y vdd vdd pmos_lvt l=20n nfin=2 m={mult}
Mdip dl idleb vdd vdd pmos_lvt l=20n nfin=2 m={mult}
Mgdn gd dl vss vss nmos_lvt l=20n nfin=3 m={mult}
Mgdp gd dl vdd vdd pmos_lvt l=20n nfin=4 m={mult}

* wire loads
Cw_selb selb vss {0.15f*cap_scale*wire_scale*mult}
Cw_idleb idleb vss {0.15f*cap_scale*wire_scale*mult}
Cw_ma ma vss {0.15f*cap_scale*wire_scale*mult}
Cw_mb mb vss {0.15f*cap_scale*wire_scale*mult}
Cw_pa pa vss {0.15f*cap_scale*wire_scale*mult}
Cw_pb pb vss {0.15f*cap_scale*wire_scale*mult}
Cw_y y vss {0.15f*cap_scale*wire_scale*mult}
Cw_ul ul vss {0.15f*cap_scale*wire_scale*mult}
Cw_ut ut vss {0.15f*cap_scale*wire_scale*mult}
Cw_dl dl vss {0.15f*cap_scale*wire_scale*mult}
Cw_dt dt vss {0.15f*cap_scale*wire_scale*mult}

.ends predriver
