v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, open while ck is low
slvt pulls the sampling aperture
towards the edge} 140 -260 0 0 0.2 0.2 {}
T {master keeper, on while ck is high} 300 240 0 0 0.2 0.2 {}
T {slave, open while ck is high} 520 -260 0 0 0.2 0.2 {}
T {output, drives two select
inputs and an inverter} 700 -180 0 0 0.2 0.2 {}
T {slave keeper, on while ck is low} 680 240 0 0 0.2 0.2 {}
T {wire loads} 180 770 0 0 0.2 0.2 {}
N 170 -80 170 0 {lab=}
N 170 0 170 80 {lab=}
N 230 -80 230 0 {lab=}
N 230 0 230 80 {lab=}
N 40 0 170 0 {lab=}
N 400 -40 400 0 {lab=}
N 400 0 400 40 {lab=}
N 360 -70 360 0 {lab=}
N 360 0 360 70 {lab=}
N 230 0 300 0 {lab=}
N 300 0 360 0 {lab=}
N 300 0 300 -20 {lab=x}
N 400 330 400 340 {lab=}
N 400 340 400 350 {lab=}
N 400 340 420 340 {lab=kmp}
N 400 550 400 560 {lab=}
N 400 560 400 570 {lab=}
N 400 560 420 560 {lab=kmn}
N 400 410 400 450 {lab=}
N 400 450 400 490 {lab=}
N 360 300 300 300 {lab=}
N 300 300 300 450 {lab=}
N 300 450 300 600 {lab=}
N 300 600 360 600 {lab=}
N 300 450 280 450 {lab=xb}
N 400 450 440 450 {lab=x}
N 550 -80 550 0 {lab=}
N 550 0 550 80 {lab=}
N 610 -80 610 0 {lab=}
N 610 0 610 80 {lab=}
N 400 0 480 0 {lab=}
N 480 0 550 0 {lab=}
N 480 0 480 -20 {lab=xb}
N 780 -40 780 0 {lab=}
N 780 0 780 40 {lab=}
N 740 -70 740 0 {lab=}
N 740 0 740 70 {lab=}
N 610 0 680 0 {lab=}
N 680 0 740 0 {lab=}
N 680 0 680 -20 {lab=y}
N 780 0 880 0 {lab=}
N 780 330 780 340 {lab=}
N 780 340 780 350 {lab=}
N 780 340 800 340 {lab=ksp}
N 780 550 780 560 {lab=}
N 780 560 780 570 {lab=}
N 780 560 800 560 {lab=ksn}
N 780 410 780 450 {lab=}
N 780 450 780 490 {lab=}
N 740 300 680 300 {lab=}
N 680 300 680 450 {lab=}
N 680 450 680 600 {lab=}
N 680 600 740 600 {lab=}
N 680 450 660 450 {lab=q}
N 780 450 820 450 {lab=y}
N 200 830 200 810 {lab=x}
N 200 890 200 910 {lab=vss}
N 360 830 360 810 {lab=xb}
N 360 890 360 910 {lab=vss}
N 520 830 520 810 {lab=y}
N 520 890 520 910 {lab=vss}
N 680 830 680 810 {lab=kmn}
N 680 890 680 910 {lab=vss}
N 840 830 840 810 {lab=kmp}
N 840 890 840 910 {lab=vss}
N 1000 830 1000 810 {lab=ksn}
N 1000 890 1000 910 {lab=vss}
N 1160 830 1160 810 {lab=ksp}
N 1160 890 1160 910 {lab=vss}
N 200 -120 200 -140 {lab=ck}
N 200 -80 200 -60 {lab=vdd}
N 200 120 200 140 {lab=ckb}
N 200 80 200 60 {lab=vss}
N 400 -100 400 -120 {lab=vdd}
N 400 -70 420 -70 {lab=vdd}
N 400 100 400 120 {lab=vss}
N 400 70 420 70 {lab=vss}
N 400 270 400 250 {lab=vdd}
N 400 300 420 300 {lab=vdd}
N 360 380 340 380 {lab=ckb}
N 400 380 420 380 {lab=vdd}
N 360 520 340 520 {lab=ck}
N 400 520 420 520 {lab=vss}
N 400 630 400 650 {lab=vss}
N 400 600 420 600 {lab=vss}
N 580 -120 580 -140 {lab=ckb}
N 580 -80 580 -60 {lab=vdd}
N 580 120 580 140 {lab=ck}
N 580 80 580 60 {lab=vss}
N 780 -100 780 -120 {lab=vdd}
N 780 -70 800 -70 {lab=vdd}
N 780 100 780 120 {lab=vss}
N 780 70 800 70 {lab=vss}
N 780 270 780 250 {lab=vdd}
N 780 300 800 300 {lab=vdd}
N 740 380 720 380 {lab=ck}
N 780 380 800 380 {lab=vdd}
N 740 520 720 520 {lab=ckb}
N 780 520 800 520 {lab=vss}
N 780 630 780 650 {lab=vss}
N 780 600 800 600 {lab=vss}
C {iopin.sym} 40 -330 0 1 {name=p1 lab=ck}
C {iopin.sym} 40 -300 0 1 {name=p2 lab=ckb}
C {iopin.sym} 40 -270 0 1 {name=p3 lab=vdd}
C {iopin.sym} 40 -240 0 1 {name=p4 lab=vss}
C {iopin.sym} 40 0 0 1 {name=p5 lab=d}
C {symbols/pfet.sym} 200 -100 1 0 {name=Mmp model=pmos_slvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 200 100 3 0 {name=Mmn model=nmos_slvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 380 -70 0 0 {name=Mxp model=pmos_slvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 380 70 0 0 {name=Mxn model=nmos_slvt l=20n nfin=2 m=1}
C {lab_pin.sym} 300 -20 3 0 {name=l1 lab=x}
C {symbols/pfet.sym} 380 300 0 0 {name=Mkmp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 380 380 0 0 {name=Mkmp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 380 520 0 0 {name=Mkmn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 380 600 0 0 {name=Mkmn1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 420 340 0 1 {name=l2 lab=kmp}
C {lab_pin.sym} 420 560 0 1 {name=l3 lab=kmn}
C {lab_pin.sym} 280 450 0 0 {name=l4 lab=xb}
C {lab_pin.sym} 440 450 0 1 {name=l5 lab=x}
C {symbols/pfet.sym} 580 -100 1 0 {name=Msp model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 580 100 3 0 {name=Msn model=nmos_lvt l=20n nfin=2 m=1}
C {lab_pin.sym} 480 -20 3 0 {name=l6 lab=xb}
C {symbols/pfet.sym} 760 -70 0 0 {name=Mqp model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 760 70 0 0 {name=Mqn model=nmos_lvt l=20n nfin=3 m=1}
C {lab_pin.sym} 680 -20 3 0 {name=l7 lab=y}
C {iopin.sym} 880 0 0 0 {name=p6 lab=q}
C {symbols/pfet.sym} 760 300 0 0 {name=Mksp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 760 380 0 0 {name=Mksp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 760 520 0 0 {name=Mksn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 760 600 0 0 {name=Mksn1 model=nmos_lvt l=20n nfin=1 m=1}
C {lab_pin.sym} 800 340 0 1 {name=l8 lab=ksp}
C {lab_pin.sym} 800 560 0 1 {name=l9 lab=ksn}
C {lab_pin.sym} 660 450 0 0 {name=l10 lab=q}
C {lab_pin.sym} 820 450 0 1 {name=l11 lab=y}
C {capa.sym} 200 860 0 0 {name=Cw_x value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 200 810 3 0 {name=l12 lab=x}
C {lab_pin.sym} 200 910 1 0 {name=l13 lab=vss}
C {capa.sym} 360 860 0 0 {name=Cw_xb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 360 810 3 0 {name=l14 lab=xb}
C {lab_pin.sym} 360 910 1 0 {name=l15 lab=vss}
C {capa.sym} 520 860 0 0 {name=Cw_y value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 520 810 3 0 {name=l16 lab=y}
C {lab_pin.sym} 520 910 1 0 {name=l17 lab=vss}
C {capa.sym} 680 860 0 0 {name=Cw_kmn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 680 810 3 0 {name=l18 lab=kmn}
C {lab_pin.sym} 680 910 1 0 {name=l19 lab=vss}
C {capa.sym} 840 860 0 0 {name=Cw_kmp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 840 810 3 0 {name=l20 lab=kmp}
C {lab_pin.sym} 840 910 1 0 {name=l21 lab=vss}
C {capa.sym} 1000 860 0 0 {name=Cw_ksn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1000 810 3 0 {name=l22 lab=ksn}
C {lab_pin.sym} 1000 910 1 0 {name=l23 lab=vss}
C {capa.sym} 1160 860 0 0 {name=Cw_ksp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {lab_pin.sym} 1160 810 3 0 {name=l24 lab=ksp}
C {lab_pin.sym} 1160 910 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 200 -140 3 0 {name=l26 lab=ck}
C {lab_pin.sym} 200 -60 1 0 {name=l27 lab=vdd}
C {lab_pin.sym} 200 140 1 0 {name=l28 lab=ckb}
C {lab_pin.sym} 200 60 3 0 {name=l29 lab=vss}
C {lab_pin.sym} 400 -120 3 0 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 400 120 1 0 {name=l32 lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 400 250 3 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 340 380 0 0 {name=l36 lab=ckb}
C {lab_pin.sym} 420 380 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 340 520 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 420 520 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 400 650 1 0 {name=l40 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 580 -140 3 0 {name=l42 lab=ckb}
C {lab_pin.sym} 580 -60 1 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 140 1 0 {name=l44 lab=ck}
C {lab_pin.sym} 580 60 3 0 {name=l45 lab=vss}
C {lab_pin.sym} 780 -120 3 0 {name=l46 lab=vdd}
C {lab_pin.sym} 800 -70 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 780 120 1 0 {name=l48 lab=vss}
C {lab_pin.sym} 800 70 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 780 250 3 0 {name=l50 lab=vdd}
C {lab_pin.sym} 800 300 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 720 380 0 0 {name=l52 lab=ck}
C {lab_pin.sym} 800 380 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 720 520 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 800 520 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 650 1 0 {name=l56 lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l57 lab=vss}
