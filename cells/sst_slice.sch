v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data switches, about an eighth
of the leg at tt} 200 -230 0 0 0.2 0.2 {}
T {trim network shared by both legs, base finger and seven binary fingers
each finger totals 332k/2^i at tt, its resistor less its p switch's 18.8k per fin} 480 -440 0 0 0.2 0.2 {}
T {code switches, p on pub for the pull-up and n on pdv for the pull-down
rvt keeps a switch that is gated on but has no drive, while mid sits at the other rail,
under 2% of its finger at 105 C, so neither code leaks into the other leg's binary weights} 600 60 0 0 0.2 0.2 {}
T {wire loads} 180 290 0 0 0.2 0.2 {}
N 320 -80 320 -40 {lab=}
N 320 -40 320 0 {lab=}
N 160 -110 280 -110 {lab=}
N 160 30 280 30 {lab=}
N 500 -140 500 -40 {lab=}
N 500 -200 500 -320 {lab=}
N 420 -40 420 -20 {lab=mid}
N 660 -130 660 -160 {lab=}
N 660 -160 750 -160 {lab=}
N 750 -160 790 -160 {lab=}
N 790 -160 840 -160 {lab=}
N 840 -160 840 -130 {lab=}
N 750 -200 750 -160 {lab=}
N 790 -160 790 -140 {lab=f0}
N 750 -260 750 -320 {lab=}
N 660 -70 660 -40 {lab=}
N 840 -70 840 -40 {lab=}
N 1020 -130 1020 -160 {lab=}
N 1020 -160 1110 -160 {lab=}
N 1110 -160 1150 -160 {lab=}
N 1150 -160 1200 -160 {lab=}
N 1200 -160 1200 -130 {lab=}
N 1110 -200 1110 -160 {lab=}
N 1150 -160 1150 -140 {lab=f1}
N 1110 -260 1110 -320 {lab=}
N 1020 -70 1020 -40 {lab=}
N 1200 -70 1200 -40 {lab=}
N 1380 -130 1380 -160 {lab=}
N 1380 -160 1470 -160 {lab=}
N 1470 -160 1510 -160 {lab=}
N 1510 -160 1560 -160 {lab=}
N 1560 -160 1560 -130 {lab=}
N 1470 -200 1470 -160 {lab=}
N 1510 -160 1510 -140 {lab=f2}
N 1470 -260 1470 -320 {lab=}
N 1380 -70 1380 -40 {lab=}
N 1560 -70 1560 -40 {lab=}
N 1740 -130 1740 -160 {lab=}
N 1740 -160 1830 -160 {lab=}
N 1830 -160 1870 -160 {lab=}
N 1870 -160 1920 -160 {lab=}
N 1920 -160 1920 -130 {lab=}
N 1830 -200 1830 -160 {lab=}
N 1870 -160 1870 -140 {lab=f3}
N 1830 -260 1830 -320 {lab=}
N 1740 -70 1740 -40 {lab=}
N 1920 -70 1920 -40 {lab=}
N 2100 -130 2100 -160 {lab=}
N 2100 -160 2190 -160 {lab=}
N 2190 -160 2230 -160 {lab=}
N 2230 -160 2280 -160 {lab=}
N 2280 -160 2280 -130 {lab=}
N 2190 -200 2190 -160 {lab=}
N 2230 -160 2230 -140 {lab=f4}
N 2190 -260 2190 -320 {lab=}
N 2100 -70 2100 -40 {lab=}
N 2280 -70 2280 -40 {lab=}
N 2460 -130 2460 -160 {lab=}
N 2460 -160 2550 -160 {lab=}
N 2550 -160 2590 -160 {lab=}
N 2590 -160 2640 -160 {lab=}
N 2640 -160 2640 -130 {lab=}
N 2550 -200 2550 -160 {lab=}
N 2590 -160 2590 -140 {lab=f5}
N 2550 -260 2550 -320 {lab=}
N 2460 -70 2460 -40 {lab=}
N 2640 -70 2640 -40 {lab=}
N 2820 -130 2820 -160 {lab=}
N 2820 -160 2910 -160 {lab=}
N 2910 -160 2950 -160 {lab=}
N 2950 -160 3000 -160 {lab=}
N 3000 -160 3000 -130 {lab=}
N 2910 -200 2910 -160 {lab=}
N 2950 -160 2950 -140 {lab=f6}
N 2910 -260 2910 -320 {lab=}
N 2820 -70 2820 -40 {lab=}
N 3000 -70 3000 -40 {lab=}
N 500 -320 750 -320 {lab=pad}
N 750 -320 1110 -320 {lab=pad}
N 1110 -320 1470 -320 {lab=pad}
N 1470 -320 1830 -320 {lab=pad}
N 1830 -320 2190 -320 {lab=pad}
N 2190 -320 2550 -320 {lab=pad}
N 2550 -320 2910 -320 {lab=pad}
N 2910 -320 3200 -320 {lab=pad}
N 320 -40 420 -40 {lab=mid}
N 420 -40 500 -40 {lab=mid}
N 500 -40 660 -40 {lab=mid}
N 660 -40 840 -40 {lab=mid}
N 840 -40 1020 -40 {lab=mid}
N 1020 -40 1200 -40 {lab=mid}
N 1200 -40 1380 -40 {lab=mid}
N 1380 -40 1560 -40 {lab=mid}
N 1560 -40 1740 -40 {lab=mid}
N 1740 -40 1920 -40 {lab=mid}
N 1920 -40 2100 -40 {lab=mid}
N 2100 -40 2280 -40 {lab=mid}
N 2280 -40 2460 -40 {lab=mid}
N 2460 -40 2640 -40 {lab=mid}
N 2640 -40 2820 -40 {lab=mid}
N 2820 -40 3000 -40 {lab=mid}
N 200 350 200 330 {lab=mid}
N 200 410 200 430 {lab=vss}
N 360 350 360 330 {lab=f0}
N 360 410 360 430 {lab=vss}
N 520 350 520 330 {lab=f1}
N 520 410 520 430 {lab=vss}
N 680 350 680 330 {lab=f2}
N 680 410 680 430 {lab=vss}
N 840 350 840 330 {lab=f3}
N 840 410 840 430 {lab=vss}
N 1000 350 1000 330 {lab=f4}
N 1000 410 1000 430 {lab=vss}
N 1160 350 1160 330 {lab=f5}
N 1160 410 1160 430 {lab=vss}
N 1320 350 1320 330 {lab=f6}
N 1320 410 1320 430 {lab=vss}
N 320 -140 320 -160 {lab=vdrv}
N 320 -110 340 -110 {lab=vdrv}
N 320 60 320 80 {lab=vss}
N 320 30 340 30 {lab=vss}
N 620 -100 600 -100 {lab=pub0}
N 660 -100 680 -100 {lab=vdrv}
N 800 -100 780 -100 {lab=pdv0}
N 840 -100 860 -100 {lab=vss}
N 980 -100 960 -100 {lab=pub1}
N 1020 -100 1040 -100 {lab=vdrv}
N 1160 -100 1140 -100 {lab=pdv1}
N 1200 -100 1220 -100 {lab=vss}
N 1340 -100 1320 -100 {lab=pub2}
N 1380 -100 1400 -100 {lab=vdrv}
N 1520 -100 1500 -100 {lab=pdv2}
N 1560 -100 1580 -100 {lab=vss}
N 1700 -100 1680 -100 {lab=pub3}
N 1740 -100 1760 -100 {lab=vdrv}
N 1880 -100 1860 -100 {lab=pdv3}
N 1920 -100 1940 -100 {lab=vss}
N 2060 -100 2040 -100 {lab=pub4}
N 2100 -100 2120 -100 {lab=vdrv}
N 2240 -100 2220 -100 {lab=pdv4}
N 2280 -100 2300 -100 {lab=vss}
N 2420 -100 2400 -100 {lab=pub5}
N 2460 -100 2480 -100 {lab=vdrv}
N 2600 -100 2580 -100 {lab=pdv5}
N 2640 -100 2660 -100 {lab=vss}
N 2780 -100 2760 -100 {lab=pub6}
N 2820 -100 2840 -100 {lab=vdrv}
N 2960 -100 2940 -100 {lab=pdv6}
N 3000 -100 3020 -100 {lab=vss}
C {iopin.sym} 40 -700 0 1 {name=p1 lab=pub0}
C {iopin.sym} 40 -670 0 1 {name=p2 lab=pub1}
C {iopin.sym} 40 -640 0 1 {name=p3 lab=pub2}
C {iopin.sym} 40 -610 0 1 {name=p4 lab=pub3}
C {iopin.sym} 40 -580 0 1 {name=p5 lab=pub4}
C {iopin.sym} 40 -550 0 1 {name=p6 lab=pub5}
C {iopin.sym} 40 -520 0 1 {name=p7 lab=pub6}
C {iopin.sym} 160 -700 0 1 {name=p8 lab=pdv0}
C {iopin.sym} 160 -670 0 1 {name=p9 lab=pdv1}
C {iopin.sym} 160 -640 0 1 {name=p10 lab=pdv2}
C {iopin.sym} 160 -610 0 1 {name=p11 lab=pdv3}
C {iopin.sym} 160 -580 0 1 {name=p12 lab=pdv4}
C {iopin.sym} 160 -550 0 1 {name=p13 lab=pdv5}
C {iopin.sym} 160 -520 0 1 {name=p14 lab=pdv6}
C {iopin.sym} 280 -700 0 1 {name=p15 lab=vdrv}
C {iopin.sym} 280 -670 0 1 {name=p16 lab=vdd}
C {iopin.sym} 280 -640 0 1 {name=p17 lab=vss}
C {symbols/pfet.sym} 300 -110 0 0 {name=Mup model=pmos_slvt l=20n nfin=32 m="\{mult\}"}
C {symbols/nfet.sym} 300 30 0 0 {name=Mdn model=nmos_lvt l=20n nfin=16 m="\{mult\}"}
C {iopin.sym} 160 -110 0 1 {name=p18 lab=gu}
C {iopin.sym} 160 30 0 1 {name=p19 lab=gd}
C {res.sym} 500 -170 0 0 {name=Rb value="\{3250*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 420 -20 1 0 {name=l1 lab=mid}
C {symbols/pfet.sym} 640 -100 2 1 {name=Mp0 model=pmos_rvt l=20n nfin=1 m="\{mult\}"}
C {symbols/nfet.sym} 820 -100 0 0 {name=Mn0 model=nmos_rvt l=20n nfin=1 m="\{mult\}"}
C {res.sym} 750 -230 0 0 {name=R0 value="\{(332k-18.8k)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 790 -140 1 0 {name=l2 lab=f0}
C {symbols/pfet.sym} 1000 -100 2 1 {name=Mp1 model=pmos_rvt l=20n nfin=1 m="\{mult\}"}
C {symbols/nfet.sym} 1180 -100 0 0 {name=Mn1 model=nmos_rvt l=20n nfin=1 m="\{mult\}"}
C {res.sym} 1110 -230 0 0 {name=R1 value="\{(166k-18.8k)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 1150 -140 1 0 {name=l3 lab=f1}
C {symbols/pfet.sym} 1360 -100 2 1 {name=Mp2 model=pmos_rvt l=20n nfin=2 m="\{mult\}"}
C {symbols/nfet.sym} 1540 -100 0 0 {name=Mn2 model=nmos_rvt l=20n nfin=2 m="\{mult\}"}
C {res.sym} 1470 -230 0 0 {name=R2 value="\{(83k-18.8k/2)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 1510 -140 1 0 {name=l4 lab=f2}
C {symbols/pfet.sym} 1720 -100 2 1 {name=Mp3 model=pmos_rvt l=20n nfin=4 m="\{mult\}"}
C {symbols/nfet.sym} 1900 -100 0 0 {name=Mn3 model=nmos_rvt l=20n nfin=4 m="\{mult\}"}
C {res.sym} 1830 -230 0 0 {name=R3 value="\{(41.5k-18.8k/4)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 1870 -140 1 0 {name=l5 lab=f3}
C {symbols/pfet.sym} 2080 -100 2 1 {name=Mp4 model=pmos_rvt l=20n nfin=8 m="\{mult\}"}
C {symbols/nfet.sym} 2260 -100 0 0 {name=Mn4 model=nmos_rvt l=20n nfin=8 m="\{mult\}"}
C {res.sym} 2190 -230 0 0 {name=R4 value="\{(20.75k-18.8k/8)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 2230 -140 1 0 {name=l6 lab=f4}
C {symbols/pfet.sym} 2440 -100 2 1 {name=Mp5 model=pmos_rvt l=20n nfin=16 m="\{mult\}"}
C {symbols/nfet.sym} 2620 -100 0 0 {name=Mn5 model=nmos_rvt l=20n nfin=16 m="\{mult\}"}
C {res.sym} 2550 -230 0 0 {name=R5 value="\{(10.375k-18.8k/16)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 2590 -140 1 0 {name=l7 lab=f5}
C {symbols/pfet.sym} 2800 -100 2 1 {name=Mp6 model=pmos_rvt l=20n nfin=32 m="\{mult\}"}
C {symbols/nfet.sym} 2980 -100 0 0 {name=Mn6 model=nmos_rvt l=20n nfin=32 m="\{mult\}"}
C {res.sym} 2910 -230 0 0 {name=R6 value="\{(5.1875k-18.8k/32)*res_scale\}" m="\{mult\}"}
C {lab_pin.sym} 2950 -140 1 0 {name=l8 lab=f6}
C {iopin.sym} 3200 -320 0 0 {name=p20 lab=pad}
C {capa.sym} 200 380 0 0 {name=Cw_mid value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 200 330 3 0 {name=l9 lab=mid}
C {lab_pin.sym} 200 430 1 0 {name=l10 lab=vss}
C {capa.sym} 360 380 0 0 {name=Cw_f0 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 360 330 3 0 {name=l11 lab=f0}
C {lab_pin.sym} 360 430 1 0 {name=l12 lab=vss}
C {capa.sym} 520 380 0 0 {name=Cw_f1 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 520 330 3 0 {name=l13 lab=f1}
C {lab_pin.sym} 520 430 1 0 {name=l14 lab=vss}
C {capa.sym} 680 380 0 0 {name=Cw_f2 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 680 330 3 0 {name=l15 lab=f2}
C {lab_pin.sym} 680 430 1 0 {name=l16 lab=vss}
C {capa.sym} 840 380 0 0 {name=Cw_f3 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 840 330 3 0 {name=l17 lab=f3}
C {lab_pin.sym} 840 430 1 0 {name=l18 lab=vss}
C {capa.sym} 1000 380 0 0 {name=Cw_f4 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 1000 330 3 0 {name=l19 lab=f4}
C {lab_pin.sym} 1000 430 1 0 {name=l20 lab=vss}
C {capa.sym} 1160 380 0 0 {name=Cw_f5 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 1160 330 3 0 {name=l21 lab=f5}
C {lab_pin.sym} 1160 430 1 0 {name=l22 lab=vss}
C {capa.sym} 1320 380 0 0 {name=Cw_f6 value="\{0.15f*cap_scale*wire_scale*mult\}" m=1}
C {lab_pin.sym} 1320 330 3 0 {name=l23 lab=f6}
C {lab_pin.sym} 1320 430 1 0 {name=l24 lab=vss}
C {lab_pin.sym} 320 -160 3 0 {name=l25 lab=vdrv}
C {lab_pin.sym} 340 -110 0 1 {name=l26 lab=vdrv}
C {lab_pin.sym} 320 80 1 0 {name=l27 lab=vss}
C {lab_pin.sym} 340 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 600 -100 0 0 {name=l29 lab=pub0}
C {lab_pin.sym} 680 -100 0 1 {name=l30 lab=vdrv}
C {lab_pin.sym} 780 -100 0 0 {name=l31 lab=pdv0}
C {lab_pin.sym} 860 -100 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 960 -100 0 0 {name=l33 lab=pub1}
C {lab_pin.sym} 1040 -100 0 1 {name=l34 lab=vdrv}
C {lab_pin.sym} 1140 -100 0 0 {name=l35 lab=pdv1}
C {lab_pin.sym} 1220 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l37 lab=pub2}
C {lab_pin.sym} 1400 -100 0 1 {name=l38 lab=vdrv}
C {lab_pin.sym} 1500 -100 0 0 {name=l39 lab=pdv2}
C {lab_pin.sym} 1580 -100 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1680 -100 0 0 {name=l41 lab=pub3}
C {lab_pin.sym} 1760 -100 0 1 {name=l42 lab=vdrv}
C {lab_pin.sym} 1860 -100 0 0 {name=l43 lab=pdv3}
C {lab_pin.sym} 1940 -100 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2040 -100 0 0 {name=l45 lab=pub4}
C {lab_pin.sym} 2120 -100 0 1 {name=l46 lab=vdrv}
C {lab_pin.sym} 2220 -100 0 0 {name=l47 lab=pdv4}
C {lab_pin.sym} 2300 -100 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2400 -100 0 0 {name=l49 lab=pub5}
C {lab_pin.sym} 2480 -100 0 1 {name=l50 lab=vdrv}
C {lab_pin.sym} 2580 -100 0 0 {name=l51 lab=pdv5}
C {lab_pin.sym} 2660 -100 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 2760 -100 0 0 {name=l53 lab=pub6}
C {lab_pin.sym} 2840 -100 0 1 {name=l54 lab=vdrv}
C {lab_pin.sym} 2940 -100 0 0 {name=l55 lab=pdv6}
C {lab_pin.sym} 3020 -100 0 1 {name=l56 lab=vss}
