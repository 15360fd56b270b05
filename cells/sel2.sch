v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked inverter on a, on while ck is low
clock devices at m} 120 -260 0 0 0.2 0.2 {}
T {clocked inverter on b, on while ck is high} 380 -260 0 0 0.2 0.2 {}
T {output inverter, four fins
for a flop input and the stream wire} 620 -160 0 0 0.2 0.2 {}
T {hold stage on a, two inverters of two fins
d[i] of the next word can reach a with the ck2 edge, before
the buffered ck2 has shut the a inverter, and this stage keeps
the old bit on m past that point, about 7.5 ps at ff. The late
edge of the d window loses the same, so no stacked devices here.
Two fins leave the load on the d[i] pin as it was.} -400 -360 0 0 0.2 0.2 {}
T {three fins in both clocked inverters, because with two the
streams settled after the first sampling edge of the mux flops
at ss with doubled wires} 380 -400 0 0 0.2 0.2 {}
T {wire loads} 180 330 0 0 0.2 0.2 {}
N 220 -120 220 -110 {lab=}
N 220 -110 220 -100 {lab=}
N 220 -110 240 -110 {lab=ap}
N 220 100 220 110 {lab=}
N 220 110 220 120 {lab=}
N 220 110 240 110 {lab=an}
N 220 -40 220 0 {lab=}
N 220 0 220 40 {lab=}
N 180 -150 140 -150 {lab=}
N 140 -150 140 0 {lab=}
N 140 0 140 150 {lab=}
N 140 150 180 150 {lab=}
N -120 0 60 0 {lab=}
N 60 0 140 0 {lab=}
N 60 0 60 -20 {lab=ad}
N 220 0 280 0 {lab=m}
N 480 -120 480 -110 {lab=}
N 480 -110 480 -100 {lab=}
N 480 -110 500 -110 {lab=bp}
N 480 100 480 110 {lab=}
N 480 110 480 120 {lab=}
N 480 110 500 110 {lab=bn}
N 480 -40 480 0 {lab=}
N 480 0 480 40 {lab=}
N 440 -150 400 -150 {lab=}
N 400 -150 400 150 {lab=}
N 400 150 440 150 {lab=}
N 400 -150 400 -170 {lab=b}
N 700 -40 700 0 {lab=}
N 700 0 700 40 {lab=}
N 660 -70 660 0 {lab=}
N 660 0 660 70 {lab=}
N 480 0 570 0 {lab=}
N 570 0 660 0 {lab=}
N 570 0 570 -20 {lab=m}
N 700 0 780 0 {lab=}
N 200 390 200 370 {lab=m}
N 200 450 200 470 {lab=vss}
N 360 390 360 370 {lab=an}
N 360 450 360 470 {lab=vss}
N 520 390 520 370 {lab=ap}
N 520 450 520 470 {lab=vss}
N 680 390 680 370 {lab=bn}
N 680 450 680 470 {lab=vss}
N 840 390 840 370 {lab=bp}
N 840 450 840 470 {lab=vss}
N 220 -180 220 -200 {lab=vdd}
N 220 -150 240 -150 {lab=vdd}
N 180 -70 160 -70 {lab=ck}
N 220 -70 240 -70 {lab=vdd}
N 180 70 160 70 {lab=ckb}
N 220 70 240 70 {lab=vss}
N 220 180 220 200 {lab=vss}
N 220 150 240 150 {lab=vss}
N 480 -180 480 -200 {lab=vdd}
N 480 -150 500 -150 {lab=vdd}
N 440 -70 420 -70 {lab=ckb}
N 480 -70 500 -70 {lab=vdd}
N 440 70 420 70 {lab=ck}
N 480 70 500 70 {lab=vss}
N 480 180 480 200 {lab=vss}
N 480 150 500 150 {lab=vss}
N 700 -100 700 -120 {lab=vdd}
N 700 -70 720 -70 {lab=vdd}
N 700 100 700 120 {lab=vss}
N 700 70 720 70 {lab=vss}
N -400 0 -320 0 {lab=a}
N -320 -70 -320 0 {lab=a}
N -320 0 -320 70 {lab=a}
N -280 -40 -280 0 {lab=}
N -280 0 -280 40 {lab=}
N -280 0 -220 0 {lab=}
N -220 0 -160 0 {lab=}
N -220 0 -220 -20 {lab=ab}
N -160 -70 -160 0 {lab=}
N -160 0 -160 70 {lab=}
N -120 -40 -120 0 {lab=}
N -120 0 -120 40 {lab=}
N -280 -100 -280 -120 {lab=vdd}
N -280 -70 -260 -70 {lab=vdd}
N -280 100 -280 120 {lab=vss}
N -280 70 -260 70 {lab=vss}
N -120 -100 -120 -120 {lab=vdd}
N -120 -70 -100 -70 {lab=vdd}
N -120 100 -120 120 {lab=vss}
N -120 70 -100 70 {lab=vss}
N 1000 390 1000 370 {lab=ab}
N 1000 450 1000 470 {lab=vss}
N 1160 390 1160 370 {lab=ad}
N 1160 450 1160 470 {lab=vss}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=b}
C {iopin.sym} 40 -330 0 1 {name=p2 lab=ck}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=ckb}
C {iopin.sym} 40 -270 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 -240 0 1 {name=p5 lab=vss}
C {iopin.sym} -400 0 0 1 {name=p6 lab=a}
C {symbols/pfet.sym} 200 -150 0 0 {name=Map1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 200 -70 0 0 {name=Map2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 200 70 0 0 {name=Man2 model=nmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 200 150 0 0 {name=Man1 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 240 -110 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 240 110 0 1 {name=l2 lab=an}
C {lab_pin.sym} 280 0 0 1 {name=l3 lab=m}
C {symbols/pfet.sym} 460 -150 0 0 {name=Mbp1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 460 -70 0 0 {name=Mbp2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 460 70 0 0 {name=Mbn2 model=nmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 460 150 0 0 {name=Mbn1 model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 500 -110 0 1 {name=l4 lab=bp}
C {lab_pin.sym} 500 110 0 1 {name=l5 lab=bn}
C {lab_pin.sym} 400 -170 3 0 {name=l6 lab=b}
C {symbols/pfet.sym} 680 -70 0 0 {name=Myp model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 680 70 0 0 {name=Myn model=nmos_lvt l=20n nfin=4 m=1}
C {lab_pin.sym} 570 -20 3 0 {name=l7 lab=m}
C {iopin.sym} 780 0 0 0 {name=p7 lab=y}
C {capa.sym} 200 420 0 0 {name=Cw_m value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 370 3 0 {name=l8 lab=m}
C {lab_pin.sym} 200 470 1 0 {name=l9 lab=vss}
C {capa.sym} 360 420 0 0 {name=Cw_an value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 360 370 3 0 {name=l10 lab=an}
C {lab_pin.sym} 360 470 1 0 {name=l11 lab=vss}
C {capa.sym} 520 420 0 0 {name=Cw_ap value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 520 370 3 0 {name=l12 lab=ap}
C {lab_pin.sym} 520 470 1 0 {name=l13 lab=vss}
C {capa.sym} 680 420 0 0 {name=Cw_bn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 680 370 3 0 {name=l14 lab=bn}
C {lab_pin.sym} 680 470 1 0 {name=l15 lab=vss}
C {capa.sym} 840 420 0 0 {name=Cw_bp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 840 370 3 0 {name=l16 lab=bp}
C {lab_pin.sym} 840 470 1 0 {name=l17 lab=vss}
C {lab_pin.sym} 220 -200 3 0 {name=l18 lab=vdd}
C {lab_pin.sym} 240 -150 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 160 -70 0 0 {name=l20 lab=ck}
C {lab_pin.sym} 240 -70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 160 70 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 240 70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 200 1 0 {name=l24 lab=vss}
C {lab_pin.sym} 240 150 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 480 -200 3 0 {name=l26 lab=vdd}
C {lab_pin.sym} 500 -150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 -70 0 0 {name=l28 lab=ckb}
C {lab_pin.sym} 500 -70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 70 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 500 70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 480 200 1 0 {name=l32 lab=vss}
C {lab_pin.sym} 500 150 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 700 -120 3 0 {name=l34 lab=vdd}
C {lab_pin.sym} 720 -70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 120 1 0 {name=l36 lab=vss}
C {lab_pin.sym} 720 70 0 1 {name=l37 lab=vss}
C {symbols/pfet.sym} -300 -70 0 0 {name=Mhp1 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} -300 70 0 0 {name=Mhn1 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} -140 -70 0 0 {name=Mhp2 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} -140 70 0 0 {name=Mhn2 model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} -220 -20 3 0 {name=l38 lab=ab}
C {lab_pin.sym} 60 -20 3 0 {name=l39 lab=ad}
C {lab_pin.sym} -280 -120 3 0 {name=l40 lab=vdd}
C {lab_pin.sym} -260 -70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -280 120 1 0 {name=l42 lab=vss}
C {lab_pin.sym} -260 70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -120 -120 3 0 {name=l44 lab=vdd}
C {lab_pin.sym} -100 -70 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -120 120 1 0 {name=l46 lab=vss}
C {lab_pin.sym} -100 70 0 1 {name=l47 lab=vss}
C {capa.sym} 1000 420 0 0 {name=Cw_ab value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 370 3 0 {name=l48 lab=ab}
C {lab_pin.sym} 1000 470 1 0 {name=l49 lab=vss}
C {capa.sym} 1160 420 0 0 {name=Cw_ad value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1160 370 3 0 {name=l50 lab=ad}
C {lab_pin.sym} 1160 470 1 0 {name=l51 lab=vss}
