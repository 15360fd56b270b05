v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements of the retimed streams} 80 -120 0 0 0.25 0.25 {}
T {four matched trees, each selects the inverse of its output} 620 -120 0 0 0.25 0.25 {}
T {wire loads} 180 1030 0 0 0.25 0.25 {}
N 180 -40 180 10 {lab=q0}
N 180 10 180 60 {lab=q0}
N 220 -10 220 10 {lab=qb0}
N 220 10 220 30 {lab=qb0}
N 120 10 180 10 {lab=q0}
N 220 10 300 10 {lab=qb0}
N 180 220 180 270 {lab=q1}
N 180 270 180 320 {lab=q1}
N 220 250 220 270 {lab=qb1}
N 220 270 220 290 {lab=qb1}
N 120 270 180 270 {lab=q1}
N 220 270 300 270 {lab=qb1}
N 180 480 180 530 {lab=q2}
N 180 530 180 580 {lab=q2}
N 220 510 220 530 {lab=qb2}
N 220 530 220 550 {lab=qb2}
N 120 530 180 530 {lab=q2}
N 220 530 300 530 {lab=qb2}
N 180 740 180 790 {lab=q3}
N 180 790 180 840 {lab=q3}
N 220 770 220 790 {lab=qb3}
N 220 790 220 810 {lab=qb3}
N 120 790 180 790 {lab=q3}
N 220 790 300 790 {lab=qb3}
N 1000 -10 1060 -10 {lab=dm}
N 1000 250 1060 250 {lab=dmb}
N 1000 510 1060 510 {lab=dp}
N 1000 770 1060 770 {lab=dpb}
N 200 1170 430 1170 {lab=vss}
N 430 1170 660 1170 {lab=vss}
N 660 1170 890 1170 {lab=vss}
C {iopin.sym} -100 -330 0 1 {name=p1 lab=ck0}
C {iopin.sym} -100 -300 0 1 {name=p2 lab=ck90}
C {iopin.sym} -100 -270 0 1 {name=p3 lab=ck180}
C {iopin.sym} -100 -240 0 1 {name=p4 lab=ck270}
C {iopin.sym} -100 -210 0 1 {name=p5 lab=vdd}
C {iopin.sym} -100 -180 0 1 {name=p6 lab=vss}
C {symbols/pfet.sym} 200 -40 0 0 {name=Mb0p model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 200 60 0 0 {name=Mb0n model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 -70 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 90 3 0 {name=l9 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=vss}
C {iopin.sym} 120 10 0 1 {name=p11 lab=q0}
C {lab_pin.sym} 300 10 0 1 {name=l12 lab=qb0}
C {symbols/pfet.sym} 200 220 0 0 {name=Mb1p model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 200 320 0 0 {name=Mb1n model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 190 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 220 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 220 350 3 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l16 lab=vss}
C {iopin.sym} 120 270 0 1 {name=p17 lab=q1}
C {lab_pin.sym} 300 270 0 1 {name=l18 lab=qb1}
C {symbols/pfet.sym} 200 480 0 0 {name=Mb2p model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 200 580 0 0 {name=Mb2n model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 450 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 480 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 220 610 3 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 580 0 1 {name=l22 lab=vss}
C {iopin.sym} 120 530 0 1 {name=p23 lab=q2}
C {lab_pin.sym} 300 530 0 1 {name=l24 lab=qb2}
C {symbols/pfet.sym} 200 740 0 0 {name=Mb3p model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 200 840 0 0 {name=Mb3n model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 220 710 1 0 {name=l25 lab=vdd}
C {lab_pin.sym} 220 740 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 870 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 840 0 1 {name=l28 lab=vss}
C {iopin.sym} 120 790 0 1 {name=p29 lab=q3}
C {lab_pin.sym} 300 790 0 1 {name=l30 lab=qb3}
C {qsel_tree.sym} 900 60 0 0 {name=Xmain}
C {lab_pin.sym} 800 -10 0 0 {name=l31 lab=qb0}
C {lab_pin.sym} 800 10 0 0 {name=l32 lab=qb1}
C {lab_pin.sym} 800 30 0 0 {name=l33 lab=qb2}
C {lab_pin.sym} 800 50 0 0 {name=l34 lab=qb3}
C {lab_pin.sym} 800 70 0 0 {name=l35 lab=ck0}
C {lab_pin.sym} 800 90 0 0 {name=l36 lab=ck90}
C {lab_pin.sym} 800 110 0 0 {name=l37 lab=ck180}
C {lab_pin.sym} 800 130 0 0 {name=l38 lab=ck270}
C {iopin.sym} 1060 -10 0 0 {name=p39 lab=dm}
C {lab_pin.sym} 1000 10 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1000 30 0 1 {name=l41 lab=vss}
C {qsel_tree.sym} 900 320 0 0 {name=Xmainb}
C {lab_pin.sym} 800 250 0 0 {name=l42 lab=q0}
C {lab_pin.sym} 800 270 0 0 {name=l43 lab=q1}
C {lab_pin.sym} 800 290 0 0 {name=l44 lab=q2}
C {lab_pin.sym} 800 310 0 0 {name=l45 lab=q3}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=ck0}
C {lab_pin.sym} 800 350 0 0 {name=l47 lab=ck90}
C {lab_pin.sym} 800 370 0 0 {name=l48 lab=ck180}
C {lab_pin.sym} 800 390 0 0 {name=l49 lab=ck270}
C {iopin.sym} 1060 250 0 0 {name=p50 lab=dmb}
C {lab_pin.sym} 1000 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1000 290 0 1 {name=l52 lab=vss}
C {qsel_tree.sym} 900 580 0 0 {name=Xpost}
C {lab_pin.sym} 800 510 0 0 {name=l53 lab=q3}
C {lab_pin.sym} 800 530 0 0 {name=l54 lab=q0}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 800 570 0 0 {name=l56 lab=q2}
C {lab_pin.sym} 800 590 0 0 {name=l57 lab=ck0}
C {lab_pin.sym} 800 610 0 0 {name=l58 lab=ck90}
C {lab_pin.sym} 800 630 0 0 {name=l59 lab=ck180}
C {lab_pin.sym} 800 650 0 0 {name=l60 lab=ck270}
C {iopin.sym} 1060 510 0 0 {name=p61 lab=dp}
C {lab_pin.sym} 1000 530 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1000 550 0 1 {name=l63 lab=vss}
C {qsel_tree.sym} 900 840 0 0 {name=Xpostb}
C {lab_pin.sym} 800 770 0 0 {name=l64 lab=qb3}
C {lab_pin.sym} 800 790 0 0 {name=l65 lab=qb0}
C {lab_pin.sym} 800 810 0 0 {name=l66 lab=qb1}
C {lab_pin.sym} 800 830 0 0 {name=l67 lab=qb2}
C {lab_pin.sym} 800 850 0 0 {name=l68 lab=ck0}
C {lab_pin.sym} 800 870 0 0 {name=l69 lab=ck90}
C {lab_pin.sym} 800 890 0 0 {name=l70 lab=ck180}
C {lab_pin.sym} 800 910 0 0 {name=l71 lab=ck270}
C {iopin.sym} 1060 770 0 0 {name=p72 lab=dpb}
C {lab_pin.sym} 1000 790 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1000 810 0 1 {name=l74 lab=vss}
C {capa.sym} 200 1140 0 0 {name=Cw_qb0 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 1110 1 0 {name=l75 lab=qb0}
C {capa.sym} 430 1140 0 0 {name=Cw_qb1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 430 1110 1 0 {name=l76 lab=qb1}
C {capa.sym} 660 1140 0 0 {name=Cw_qb2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 660 1110 1 0 {name=l77 lab=qb2}
C {capa.sym} 890 1140 0 0 {name=Cw_qb3 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 890 1110 1 0 {name=l78 lab=qb3}
C {lab_pin.sym} 200 1170 0 0 {name=l79 lab=vss}
