v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold delay, two inverters of stacked single fins} 120 -290 0 0 0.2 0.2 {}
T {d can move with the ck2 edge, about 10 ps before the latch
closes on the buffered clock, and this stage holds the old bit
past that closing at every corner} 120 -265 0 0 0.2 0.2 {}
T {input gate, one fin
half a period to settle} 540 -160 0 0 0.2 0.2 {}
T {storage inverter} 700 -160 0 0 0.2 0.2 {}
T {keeper, on while ck is low
one fin each} 880 -290 0 0 0.2 0.2 {}
T {output inverter
drives one sel2 input} 1100 -160 0 0 0.2 0.2 {}
T {wire loads} 180 330 0 0 0.2 0.2 {}
N 220 -120 220 -110 {lab=}
N 220 -110 220 -100 {lab=}
N 220 -110 240 -110 {lab=hp}
N 220 100 220 110 {lab=}
N 220 110 220 120 {lab=}
N 220 110 240 110 {lab=hn}
N 220 -40 220 0 {lab=}
N 220 0 220 40 {lab=}
N 180 -150 180 -70 {lab=}
N 180 -70 180 0 {lab=}
N 180 0 180 70 {lab=}
N 180 70 180 150 {lab=}
N 40 0 180 0 {lab=}
N 420 -120 420 -110 {lab=}
N 420 -110 420 -100 {lab=}
N 420 -110 440 -110 {lab=hp2}
N 420 100 420 110 {lab=}
N 420 110 420 120 {lab=}
N 420 110 440 110 {lab=hn2}
N 420 -40 420 0 {lab=}
N 420 0 420 40 {lab=}
N 380 -150 380 -70 {lab=}
N 380 -70 380 0 {lab=}
N 380 0 380 70 {lab=}
N 380 70 380 150 {lab=}
N 220 0 300 0 {lab=}
N 300 0 380 0 {lab=}
N 300 0 300 -20 {lab=db}
N 420 0 530 0 {lab=}
N 530 0 570 0 {lab=}
N 530 0 530 -20 {lab=dd}
N 570 -80 570 0 {lab=}
N 570 0 570 80 {lab=}
N 630 -80 630 0 {lab=}
N 630 0 630 80 {lab=}
N 780 -40 780 0 {lab=}
N 780 0 780 40 {lab=}
N 740 -70 740 0 {lab=}
N 740 0 740 70 {lab=}
N 630 0 680 0 {lab=}
N 680 0 740 0 {lab=}
N 680 0 680 -20 {lab=x}
N 960 -120 960 -110 {lab=}
N 960 -110 960 -100 {lab=}
N 960 -110 980 -110 {lab=kp}
N 960 100 960 110 {lab=}
N 960 110 960 120 {lab=}
N 960 110 980 110 {lab=kn}
N 960 -40 960 0 {lab=}
N 960 0 960 40 {lab=}
N 780 0 840 0 {lab=}
N 920 -150 840 -150 {lab=}
N 840 -150 840 0 {lab=}
N 840 0 840 150 {lab=}
N 840 150 920 150 {lab=}
N 840 0 840 -20 {lab=xb}
N 960 0 1000 0 {lab=x}
N 1180 -40 1180 0 {lab=}
N 1180 0 1180 40 {lab=}
N 1140 -70 1140 0 {lab=}
N 1140 0 1140 70 {lab=}
N 1140 0 1100 0 {lab=xb}
N 1180 0 1260 0 {lab=}
N 200 390 200 370 {lab=db}
N 200 450 200 470 {lab=vss}
N 360 390 360 370 {lab=dd}
N 360 450 360 470 {lab=vss}
N 520 390 520 370 {lab=hn}
N 520 450 520 470 {lab=vss}
N 680 390 680 370 {lab=hp}
N 680 450 680 470 {lab=vss}
N 840 390 840 370 {lab=hn2}
N 840 450 840 470 {lab=vss}
N 1000 390 1000 370 {lab=hp2}
N 1000 450 1000 470 {lab=vss}
N 1160 390 1160 370 {lab=x}
N 1160 450 1160 470 {lab=vss}
N 1320 390 1320 370 {lab=xb}
N 1320 450 1320 470 {lab=vss}
N 1480 390 1480 370 {lab=kn}
N 1480 450 1480 470 {lab=vss}
N 1640 390 1640 370 {lab=kp}
N 1640 450 1640 470 {lab=vss}
N 220 -180 220 -200 {lab=vdd}
N 220 -150 240 -150 {lab=vdd}
N 220 -70 240 -70 {lab=vdd}
N 220 70 240 70 {lab=vss}
N 220 180 220 200 {lab=vss}
N 220 150 240 150 {lab=vss}
N 420 -180 420 -200 {lab=vdd}
N 420 -150 440 -150 {lab=vdd}
N 420 -70 440 -70 {lab=vdd}
N 420 70 440 70 {lab=vss}
N 420 180 420 200 {lab=vss}
N 420 150 440 150 {lab=vss}
N 600 -120 600 -140 {lab=ckb}
N 600 -80 600 -60 {lab=vdd}
N 600 120 600 140 {lab=ck}
N 600 80 600 60 {lab=vss}
N 780 -100 780 -120 {lab=vdd}
N 780 -70 800 -70 {lab=vdd}
N 780 100 780 120 {lab=vss}
N 780 70 800 70 {lab=vss}
N 960 -180 960 -200 {lab=vdd}
N 960 -150 980 -150 {lab=vdd}
N 920 -70 900 -70 {lab=ck}
N 960 -70 980 -70 {lab=vdd}
N 920 70 900 70 {lab=ckb}
N 960 70 980 70 {lab=vss}
N 960 180 960 200 {lab=vss}
N 960 150 980 150 {lab=vss}
N 1180 -100 1180 -120 {lab=vdd}
N 1180 -70 1200 -70 {lab=vdd}
N 1180 100 1180 120 {lab=vss}
N 1180 70 1200 70 {lab=vss}
C {iopin.sym} 40 -330 0 1 {name=p1 lab=ck}
C {iopin.sym} 40 -300 0 1 {name=p2 lab=ckb}
C {iopin.sym} 40 -270 0 1 {name=p3 lab=vdd}
C {iopin.sym} 40 -240 0 1 {name=p4 lab=vss}
C {iopin.sym} 40 0 0 1 {name=p5 lab=d}
C {symbols/pfet.sym} 200 -150 0 0 {name=Mhp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 200 -70 0 0 {name=Mhp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 200 70 0 0 {name=Mhn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 200 150 0 0 {name=Mhn2 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 240 -110 0 1 {name=l1 lab=hp}
C {lab_pin.sym} 240 110 0 1 {name=l2 lab=hn}
C {symbols/pfet.sym} 400 -150 0 0 {name=Mhp4 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 400 -70 0 0 {name=Mhp3 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 400 70 0 0 {name=Mhn3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 400 150 0 0 {name=Mhn4 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 440 -110 0 1 {name=l3 lab=hp2}
C {lab_pin.sym} 440 110 0 1 {name=l4 lab=hn2}
C {lab_pin.sym} 300 -20 3 0 {name=l5 lab=db}
C {symbols/pfet.sym} 600 -100 1 0 {name=Mtp model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 600 100 3 0 {name=Mtn model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 530 -20 3 0 {name=l6 lab=dd}
C {symbols/pfet.sym} 760 -70 0 0 {name=Mfp model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 760 70 0 0 {name=Mfn model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 680 -20 3 0 {name=l7 lab=x}
C {symbols/pfet.sym} 940 -150 0 0 {name=Mkp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 940 -70 0 0 {name=Mkp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 940 70 0 0 {name=Mkn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 940 150 0 0 {name=Mkn1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 980 -110 0 1 {name=l8 lab=kp}
C {lab_pin.sym} 980 110 0 1 {name=l9 lab=kn}
C {lab_pin.sym} 840 -20 3 0 {name=l10 lab=xb}
C {lab_pin.sym} 1000 0 0 1 {name=l11 lab=x}
C {symbols/pfet.sym} 1160 -70 0 0 {name=Mop model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1160 70 0 0 {name=Mon model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=xb}
C {iopin.sym} 1260 0 0 0 {name=p6 lab=q}
C {capa.sym} 200 420 0 0 {name=Cw_db value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 370 3 0 {name=l13 lab=db}
C {lab_pin.sym} 200 470 1 0 {name=l14 lab=vss}
C {capa.sym} 360 420 0 0 {name=Cw_dd value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 360 370 3 0 {name=l15 lab=dd}
C {lab_pin.sym} 360 470 1 0 {name=l16 lab=vss}
C {capa.sym} 520 420 0 0 {name=Cw_hn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 520 370 3 0 {name=l17 lab=hn}
C {lab_pin.sym} 520 470 1 0 {name=l18 lab=vss}
C {capa.sym} 680 420 0 0 {name=Cw_hp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 680 370 3 0 {name=l19 lab=hp}
C {lab_pin.sym} 680 470 1 0 {name=l20 lab=vss}
C {capa.sym} 840 420 0 0 {name=Cw_hn2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 840 370 3 0 {name=l21 lab=hn2}
C {lab_pin.sym} 840 470 1 0 {name=l22 lab=vss}
C {capa.sym} 1000 420 0 0 {name=Cw_hp2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 370 3 0 {name=l23 lab=hp2}
C {lab_pin.sym} 1000 470 1 0 {name=l24 lab=vss}
C {capa.sym} 1160 420 0 0 {name=Cw_x value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1160 370 3 0 {name=l25 lab=x}
C {lab_pin.sym} 1160 470 1 0 {name=l26 lab=vss}
C {capa.sym} 1320 420 0 0 {name=Cw_xb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1320 370 3 0 {name=l27 lab=xb}
C {lab_pin.sym} 1320 470 1 0 {name=l28 lab=vss}
C {capa.sym} 1480 420 0 0 {name=Cw_kn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1480 370 3 0 {name=l29 lab=kn}
C {lab_pin.sym} 1480 470 1 0 {name=l30 lab=vss}
C {capa.sym} 1640 420 0 0 {name=Cw_kp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1640 370 3 0 {name=l31 lab=kp}
C {lab_pin.sym} 1640 470 1 0 {name=l32 lab=vss}
C {lab_pin.sym} 220 -200 3 0 {name=l33 lab=vdd}
C {lab_pin.sym} 240 -150 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 240 -70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 240 70 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 220 200 1 0 {name=l37 lab=vss}
C {lab_pin.sym} 240 150 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 420 -200 3 0 {name=l39 lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 440 -70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 440 70 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 420 200 1 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 150 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 600 -140 3 0 {name=l45 lab=ckb}
C {lab_pin.sym} 600 -60 1 0 {name=l46 lab=vdd}
C {lab_pin.sym} 600 140 1 0 {name=l47 lab=ck}
C {lab_pin.sym} 600 60 3 0 {name=l48 lab=vss}
C {lab_pin.sym} 780 -120 3 0 {name=l49 lab=vdd}
C {lab_pin.sym} 800 -70 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 780 120 1 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 70 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 960 -200 3 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 -150 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 900 -70 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 980 -70 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 900 70 0 0 {name=l57 lab=ckb}
C {lab_pin.sym} 980 70 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 960 200 1 0 {name=l59 lab=vss}
C {lab_pin.sym} 980 150 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1180 -120 3 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1200 -70 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1180 120 1 0 {name=l63 lab=vss}
C {lab_pin.sym} 1200 70 0 1 {name=l64 lab=vss}
