.subckt codebuf pu0 pu1 pu2 pu3 pu4 pu5 pu6 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pub0 pub1 pub2 pub3 pub4 pub5 pub6 pdv0 pdv1 pdv2 pdv3 pdv4 pdv5 pdv6 vdrv vdd vss

* pull-up lines, active low
* static lines, 2 fins settle every gate of a bit within a few ns
Mun0 pub0 pu0 vss vss nmos_lvt l=20n nfin=2
Mup0 pub0 pu0 vdd vdd pmos_lvt l=20n nfin=2
Mun1 pub1 pu1 vss vss nmos_lvt l=20n nfin=2
Mup1 pub1 pu1 vdd vdd pmos_lvt l=20n nfin=2
Mun2 pub2 pu2 vss vss nmos_lvt l=20n nfin=2
Mup2 pub2 pu2 vdd vdd pmos_lvt l=20n nfin=2
Mun3 pub3 pu3 vss vss nmos_lvt l=20n nfin=2
Mup3 pub3 pu3 vdd vdd pmos_lvt l=20n nfin=2
Mun4 pub4 pu4 vss vss nmos_lvt l=20n nfin=2
Mup4 pub4 pu4 vdd vdd pmos_lvt l=20n nfin=2
Mun5 pub5 pu5 vss vss nmos_lvt l=20n nfin=2
Mup5 pub5 pu5 vdd vdd pmos_lvt l=20n nfin=2
Mun6 pub6 pu6 vss vss nmos_lvt l=20n nfin=2
Mup6 pub6 pu6 vdd vdd pmos_lvt l=20n nfin=2

* pull-down lines, active high at the vdrv level
* a high gate at vdrv gives the n switches the same drive as the p ones and keeps them off
* while the slice pulls up
* first stage drives only the second, 1 fin
Mdn0 pdb0 pd0 vss vss nmos_lvt l=20n nfin=1
Mdp0 pdb0 pd0 vdd vdd pmos_lvt l=20n nfin=1
Mdn1 pdb1 pd1 vss vss nmos_lvt l=20n nfin=1
Mdp1 pdb1 pd1 vdd vdd pmos_lvt l=20n nfin=1
Mdn2 pdb2 pd2 vss vss nmos_lvt l=20n nfin=1
Mdp2 pdb2 pd2 vdd vdd pmos_lvt l=20n nfin=1
Mdn3 pdb3 pd3 vss vss nmos_lvt l=20n nfin=1
Mdp3 pdb3 pd3 vdd vdd pmos_lvt l=20n nfin=1
Mdn4 pdb4 pd4 vss vss nmos_lvt l=20n nfin=1
Mdp4 pdb4 pd4 vdd vdd pmos_lvt l=20n nfin=1
Mdn5 pdb5 pd5 vss vss nmos_lvt l=20n nfin=1
Mdp5 pdb5 pd5 vdd vdd pmos_lvt l=20n nfin=1
Mdn6 pdb6 pd6 vss vss nmos_lvt l=20n nfin=1
Mdp6 pdb6 pd6 vdd vdd pmos_lvt l=20n nfin=1

* second stage on vdrv, 2 fins as for the pull-up lines
Mvn0 pdv0 pdb0 vss vss nmos_lvt l=20n nfin=2
Mvp0 pdv0 pdb0 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn1 pdv1 pdb1 vss vss nmos_lvt l=20n nfin=2
Mvp1 pdv1 pdb1 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn2 pdv2 pdb2 vss vss nmos_lvt l=20n nfin=2
Mvp2 pdv2 pdb2 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn3 pdv3 pdb3 vss vss nmos_lvt l=20n nfin=2
Mvp3 pdv3 pdb3 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn4 pdv4 pdb4 vss vss nmos_lvt l=20n nfin=2
Mvp4 pdv4 pdb4 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn5 pdv5 pdb5 vss vss nmos_lvt l=20n nfin=2
Mvp5 pdv5 pdb5 vdrv vdrv pmos_lvt l=20n nfin=2
Mvn6 pdv6 pdb6 vss vss nmos_lvt l=20n nfin=2
Mvp6 pdv6 pdb6 vdrv vdrv pmos_lvt l=20n nfin=2

Cw_pdb0 pdb0 vss {0.15f*cap_scale*wire_scale}
Cw_pdb1 pdb1 vss {0.15f*cap_scale*wire_scale}
Cw_pdb2 pdb2 vss {0.15f*cap_scale*wire_scale}
Cw_pdb3 pdb3 vss {0.15f*cap_scale*wire_scale}
Cw_pdb4 pdb4 vss {0.15f*cap_scale*wire_scale}
Cw_pdb5 pdb5 vss {0.15f*cap_scale*wire_scale}
Cw_pdb6 pdb6 vss {0.15f*cap_scale*wire_scale}

.ends codebuf
