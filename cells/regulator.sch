v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {open vref pulled to 0 V} -180 170 0 0 0.2 0.2 {}
T {tail bias, about 30 uA} 100 -260 0 0 0.2 0.2 {}
T {input pair, four instances a side for offset} 500 140 0 0 0.2 0.2 {}
T {mirror load, four instances a side for offset} 500 -330 0 0 0.2 0.2 {}
T {gate driver, rvt so amp sits
near the mirror node} 1900 160 0 0 0.2 0.2 {}
T {pass device as a 1:50 mirror of the gate diode
Rgate keeps it off below about 10 uA of driver current,
so the bleed alone holds vdrv at the amplifier floor} 2080 -330 0 0 0.2 0.2 {}
T {decoupling and bleed} 2440 160 0 0 0.2 0.2 {}
T {idle dummy load, 2.27 mA at tt} 2700 400 0 0 0.2 0.2 {}
T {wire loads} 300 420 0 0 0.2 0.2 {}
N -240 100 -100 100 {lab=vref}
N -100 190 -100 210 {lab=vss}
N -100 100 -100 130 {lab=vref}
N 200 -210 200 -230 {lab=vdd}
N 200 130 200 150 {lab=vss}
N 200 100 180 100 {lab=vss}
N 200 -150 200 40 {lab=nbias}
N 200 40 200 70 {lab=nbias}
N 200 40 260 40 {lab=nbias}
N 260 40 260 100 {lab=nbias}
N 240 100 260 100 {lab=nbias}
N 260 100 300 100 {lab=nbias}
N 200 -150 200 -100 {lab=nbias}
N 340 130 340 150 {lab=vss}
N 340 100 360 100 {lab=vss}
N 340 70 340 50 {lab=tail}
N 480 0 460 0 {lab=vref}
N 520 0 540 0 {lab=vss}
N 480 -200 460 -200 {lab=mir}
N 520 -200 540 -200 {lab=vdd}
N 520 -170 520 -100 {lab=mir}
N 520 -100 520 -30 {lab=mir}
N 520 30 520 60 {lab=tail}
N 520 -230 520 -260 {lab=vdd}
N 640 0 620 0 {lab=vref}
N 680 0 700 0 {lab=vss}
N 640 -200 620 -200 {lab=mir}
N 680 -200 700 -200 {lab=vdd}
N 680 -170 680 -100 {lab=mir}
N 680 -100 680 -30 {lab=mir}
N 680 30 680 60 {lab=tail}
N 680 -230 680 -260 {lab=vdd}
N 800 0 780 0 {lab=vref}
N 840 0 860 0 {lab=vss}
N 800 -200 780 -200 {lab=mir}
N 840 -200 860 -200 {lab=vdd}
N 840 -170 840 -100 {lab=mir}
N 840 -100 840 -30 {lab=mir}
N 840 30 840 60 {lab=tail}
N 840 -230 840 -260 {lab=vdd}
N 960 0 940 0 {lab=vref}
N 1000 0 1020 0 {lab=vss}
N 960 -200 940 -200 {lab=mir}
N 1000 -200 1020 -200 {lab=vdd}
N 1000 -170 1000 -100 {lab=mir}
N 1000 -100 1000 -30 {lab=mir}
N 1000 30 1000 60 {lab=tail}
N 1000 -230 1000 -260 {lab=vdd}
N 520 -100 680 -100 {lab=mir}
N 520 60 680 60 {lab=tail}
N 520 -260 680 -260 {lab=vdd}
N 680 -100 840 -100 {lab=mir}
N 680 60 840 60 {lab=tail}
N 680 -260 840 -260 {lab=vdd}
N 840 -100 1000 -100 {lab=mir}
N 840 60 1000 60 {lab=tail}
N 840 -260 1000 -260 {lab=vdd}
N 1240 0 1220 0 {lab=vdrv}
N 1280 0 1300 0 {lab=vss}
N 1240 -200 1220 -200 {lab=mir}
N 1280 -200 1300 -200 {lab=vdd}
N 1280 -170 1280 -100 {lab=amp}
N 1280 -100 1280 -30 {lab=amp}
N 1280 30 1280 60 {lab=tail}
N 1280 -230 1280 -260 {lab=vdd}
N 1400 0 1380 0 {lab=vdrv}
N 1440 0 1460 0 {lab=vss}
N 1400 -200 1380 -200 {lab=mir}
N 1440 -200 1460 -200 {lab=vdd}
N 1440 -170 1440 -100 {lab=amp}
N 1440 -100 1440 -30 {lab=amp}
N 1440 30 1440 60 {lab=tail}
N 1440 -230 1440 -260 {lab=vdd}
N 1560 0 1540 0 {lab=vdrv}
N 1600 0 1620 0 {lab=vss}
N 1560 -200 1540 -200 {lab=mir}
N 1600 -200 1620 -200 {lab=vdd}
N 1600 -170 1600 -100 {lab=amp}
N 1600 -100 1600 -30 {lab=amp}
N 1600 30 1600 60 {lab=tail}
N 1600 -230 1600 -260 {lab=vdd}
N 1720 0 1700 0 {lab=vdrv}
N 1760 0 1780 0 {lab=vss}
N 1720 -200 1700 -200 {lab=mir}
N 1760 -200 1780 -200 {lab=vdd}
N 1760 -170 1760 -100 {lab=amp}
N 1760 -100 1760 -30 {lab=amp}
N 1760 30 1760 60 {lab=tail}
N 1760 -230 1760 -260 {lab=vdd}
N 1280 -100 1440 -100 {lab=amp}
N 1280 60 1440 60 {lab=tail}
N 1280 -260 1440 -260 {lab=vdd}
N 1440 -100 1600 -100 {lab=amp}
N 1440 60 1600 60 {lab=tail}
N 1440 -260 1600 -260 {lab=vdd}
N 1600 -100 1760 -100 {lab=amp}
N 1600 60 1760 60 {lab=tail}
N 1600 -260 1760 -260 {lab=vdd}
N 1760 -100 1940 -100 {lab=amp}
N 1940 -100 1940 100 {lab=amp}
N 1940 100 1980 100 {lab=amp}
N 2020 130 2020 150 {lab=vss}
N 2020 100 2040 100 {lab=vss}
N 2020 -230 2020 -250 {lab=vdd}
N 2020 -200 2000 -200 {lab=vdd}
N 2020 70 2020 -100 {lab=gate}
N 2020 -100 2020 -170 {lab=gate}
N 2060 -200 2080 -200 {lab=gate}
N 2080 -200 2080 -100 {lab=gate}
N 2020 -100 2080 -100 {lab=gate}
N 2160 -210 2160 -230 {lab=vdd}
N 2160 -150 2160 -130 {lab=gate}
N 2320 -200 2300 -200 {lab=gate}
N 2360 -230 2360 -250 {lab=vdd}
N 2360 -200 2380 -200 {lab=vdd}
N 2360 -170 2360 -60 {lab=vdrv}
N 2360 -60 2480 -60 {lab=vdrv}
N 2480 -60 2600 -60 {lab=vdrv}
N 2600 -60 2760 -60 {lab=vdrv}
N 2480 90 2480 110 {lab=vss}
N 2480 -60 2480 30 {lab=vdrv}
N 2600 90 2600 110 {lab=vss}
N 2600 -60 2600 30 {lab=vdrv}
N 2720 70 2720 90 {lab=dummy}
N 2720 -60 2720 10 {lab=vdrv}
N 2720 230 2720 250 {lab=vss}
N 2720 200 2740 200 {lab=vss}
N 2720 70 2720 170 {lab=dummy}
N 2680 200 2680 300 {lab=idle}
N 2680 300 2760 300 {lab=idle}
N 300 490 300 470 {lab=nbias}
N 300 550 300 570 {lab=vss}
N 500 490 500 470 {lab=tail}
N 500 550 500 570 {lab=vss}
N 700 490 700 470 {lab=mir}
N 700 550 700 570 {lab=vss}
N 900 490 900 470 {lab=amp}
N 900 550 900 570 {lab=vss}
N 1100 490 1100 470 {lab=gate}
N 1100 550 1100 570 {lab=vss}
N 1300 490 1300 470 {lab=dummy}
N 1300 550 1300 570 {lab=vss}
C {iopin.sym} -240 100 0 1 {name=p3 lab=vref}
C {iopin.sym} 2760 300 0 1 {name=p4 lab=idle}
C {iopin.sym} 2760 -60 0 0 {name=p5 lab=vdrv}
C {iopin.sym} -240 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -310 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -100 210 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 100 0 1 {name=l2 lab=vref}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 150 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 -100 0 1 {name=l6 lab=nbias}
C {lab_pin.sym} 340 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 340 50 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 540 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 460 -200 0 0 {name=l12 lab=mir}
C {lab_pin.sym} 540 -200 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 700 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=mir}
C {lab_pin.sym} 700 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l20 lab=mir}
C {lab_pin.sym} 860 -200 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l22 lab=vref}
C {lab_pin.sym} 1020 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 940 -200 0 0 {name=l24 lab=mir}
C {lab_pin.sym} 1020 -200 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 520 -260 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1000 60 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1000 -100 0 1 {name=l28 lab=mir}
C {lab_pin.sym} 1220 0 0 0 {name=l29 lab=vdrv}
C {lab_pin.sym} 1300 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l31 lab=mir}
C {lab_pin.sym} 1300 -200 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l33 lab=vdrv}
C {lab_pin.sym} 1460 0 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l35 lab=mir}
C {lab_pin.sym} 1460 -200 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l37 lab=vdrv}
C {lab_pin.sym} 1620 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1540 -200 0 0 {name=l39 lab=mir}
C {lab_pin.sym} 1620 -200 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l41 lab=vdrv}
C {lab_pin.sym} 1780 0 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1700 -200 0 0 {name=l43 lab=mir}
C {lab_pin.sym} 1780 -200 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 -260 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1760 60 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 1940 -100 0 1 {name=l47 lab=amp}
C {lab_pin.sym} 2020 150 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2040 100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2020 -250 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2000 -200 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2080 -100 0 1 {name=l52 lab=gate}
C {lab_pin.sym} 2160 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2160 -130 0 0 {name=l54 lab=gate}
C {lab_pin.sym} 2300 -200 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 2360 -250 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2380 -200 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2480 110 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2600 110 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2720 90 0 0 {name=l60 lab=dummy}
C {lab_pin.sym} 2720 250 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2740 200 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 300 470 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 300 570 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 500 470 0 0 {name=l65 lab=tail}
C {lab_pin.sym} 500 570 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 700 470 0 0 {name=l67 lab=mir}
C {lab_pin.sym} 700 570 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 900 470 0 0 {name=l69 lab=amp}
C {lab_pin.sym} 900 570 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1100 470 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 1100 570 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1300 470 0 0 {name=l73 lab=dummy}
C {lab_pin.sym} 1300 570 0 0 {name=l74 lab=vss}
C {res.sym} -100 160 0 0 {name=Rvref_pd value="\{1meg*res_scale\}" m=1}
C {res.sym} 200 -180 0 0 {name=Rbias value="\{20k*res_scale\}" m=1}
C {symbols/nfet.sym} 220 100 0 1 {name=Mbias model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 320 100 0 0 {name=Mtail model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 500 0 0 0 {name=Min1a model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 660 0 0 0 {name=Min1b model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 820 0 0 0 {name=Min1c model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 980 0 0 0 {name=Min1d model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1260 0 0 0 {name=Min2a model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1420 0 0 0 {name=Min2b model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1580 0 0 0 {name=Min2c model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1740 0 0 0 {name=Min2d model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 500 -200 0 0 {name=Mld1a model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 660 -200 0 0 {name=Mld1b model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 820 -200 0 0 {name=Mld1c model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 980 -200 0 0 {name=Mld1d model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1260 -200 0 0 {name=Mld2a model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1420 -200 0 0 {name=Mld2b model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1580 -200 0 0 {name=Mld2c model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1740 -200 0 0 {name=Mld2d model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 2000 100 0 0 {name=Mdrv model=nmos_rvt l=20n nfin=20 m=1}
C {symbols/pfet.sym} 2040 -200 0 1 {name=Mdio model=pmos_slvt l=20n nfin=16 m=1}
C {res.sym} 2160 -180 0 0 {name=Rgate value="\{20k*res_scale\}" m=1}
C {symbols/pfet.sym} 2340 -200 0 0 {name=Mpass model=pmos_slvt l=20n nfin=800 m=1}
C {capa.sym} 2480 60 0 0 {name=Cdec value="\{200p*cap_scale\}" m=1}
C {res.sym} 2600 60 0 0 {name=Rbleed value="\{4.5k*res_scale\}" m=1}
C {res.sym} 2720 40 0 0 {name=Rdummy value="\{175*res_scale\}" m=1}
C {symbols/nfet.sym} 2700 200 0 0 {name=Mdummy model=nmos_lvt l=20n nfin=240 m=1}
C {capa.sym} 300 520 0 0 {name=Cw_nbias value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 500 520 0 0 {name=Cw_tail value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 700 520 0 0 {name=Cw_mir value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 900 520 0 0 {name=Cw_amp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1100 520 0 0 {name=Cw_gate value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1300 520 0 0 {name=Cw_dummy value="\{0.15f*cap_scale*wire_scale\}" m=1}
