v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe gate, evaluates while evb is low} -120 -200 0 0 0.2 0.2 {}
T {tail and input pair} 480 -330 0 0 0.2 0.2 {}
T {regeneration, xp rises
when inp is above inn} 880 -130 0 0 0.2 0.2 {}
T {reset to vss} 160 240 0 0 0.2 0.2 {}
T {integration load, sets the trim step} 1000 240 0 0 0.2 0.2 {}
T {offset trim, bit i switches 2^i unit cells (switch and capacitor) onto p when set and onto q when clear
gate inverters have one fin per unit cell on each side, so every unit's gate is driven alike
with one fin per bit the 64 gates of bit 6 followed q during evaluation and bit 6 weighed less than
bits 0 to 5, which made the trim step backwards from code 63 to 64} -300 560 0 0 0.2 0.2 {}
T {unit capacitor 0.2 fF, 0.35 fF with its nominal wire} 1100 620 0 0 0.2 0.2 {}
T {bit 0} -460 710 0 0 0.2 0.2 {}
T {bit 1} -460 1010 0 0 0.2 0.2 {}
T {bit 2} -460 1310 0 0 0.2 0.2 {}
T {bit 3} -460 1610 0 0 0.2 0.2 {}
T {bit 4} -460 1910 0 0 0.2 0.2 {}
T {bit 5} -460 2210 0 0 0.2 0.2 {}
T {bit 6} -460 2510 0 0 0.2 0.2 {}
T {output buffers, equal loads on xp and xn} 1500 -330 0 0 0.2 0.2 {}
T {sr latch, held at 0 while en is low} 1900 -330 0 0 0.2 0.2 {}
T {wire loads
bit i carries 2^i of them on its trimb, trimd and c nodes} 1300 700 0 0 0.2 0.2 {}
N -400 760 -240 760 {lab=trim0}
N -400 1060 -240 1060 {lab=trim1}
N -400 1360 -240 1360 {lab=trim2}
N -400 1660 -240 1660 {lab=trim3}
N -400 1960 -240 1960 {lab=trim4}
N -400 2260 -240 2260 {lab=trim5}
N -400 2560 -240 2560 {lab=trim6}
N -120 -100 -140 -100 {lab=clk}
N -80 -130 -80 -150 {lab=vdd}
N -80 -100 -60 -100 {lab=vdd}
N -80 -70 -80 -40 {lab=evb}
N 60 -100 40 -100 {lab=en}
N 100 -130 100 -150 {lab=vdd}
N 100 -100 120 -100 {lab=vdd}
N 100 -70 100 -40 {lab=evb}
N -80 -40 100 -40 {lab=evb}
N 100 -40 160 -40 {lab=evb}
N -120 20 -140 20 {lab=clk}
N -80 20 -60 20 {lab=vss}
N -80 -40 -80 -10 {lab=evb}
N -80 50 -80 70 {lab=gmid}
N -120 120 -140 120 {lab=en}
N -80 120 -60 120 {lab=vss}
N -80 150 -80 170 {lab=vss}
N -80 70 -80 90 {lab=gmid}
N 580 -260 560 -260 {lab=evb}
N 620 -290 620 -310 {lab=vdd}
N 620 -260 640 -260 {lab=vdd}
N 620 -230 620 -200 {lab=tail}
N 520 -200 620 -200 {lab=tail}
N 620 -200 720 -200 {lab=tail}
N 480 -140 460 -140 {lab=inp}
N 520 -140 540 -140 {lab=vdd}
N 760 -140 780 -140 {lab=inn}
N 720 -140 700 -140 {lab=vdd}
N 520 -200 520 -170 {lab=tail}
N 720 -200 720 -170 {lab=tail}
N 480 0 460 0 {lab=xp}
N 520 0 540 0 {lab=vdd}
N 760 0 780 0 {lab=xn}
N 720 0 700 0 {lab=vdd}
N 480 140 460 140 {lab=xp}
N 520 170 520 190 {lab=vss}
N 520 140 540 140 {lab=vss}
N 760 140 780 140 {lab=xn}
N 720 170 720 190 {lab=vss}
N 720 140 700 140 {lab=vss}
N 520 -110 520 -70 {lab=p}
N 520 -70 520 -30 {lab=p}
N 520 30 520 70 {lab=xn}
N 520 70 520 110 {lab=xn}
N 720 -110 720 -70 {lab=q}
N 720 -70 720 -30 {lab=q}
N 720 30 720 70 {lab=xp}
N 720 70 720 110 {lab=xp}
N 520 -70 380 -70 {lab=p}
N 720 -70 860 -70 {lab=q}
N 520 70 380 70 {lab=xn}
N 720 70 860 70 {lab=xp}
N 320 310 320 290 {lab=p}
N 280 340 260 340 {lab=evb}
N 320 370 320 390 {lab=vss}
N 320 340 340 340 {lab=vss}
N 500 310 500 290 {lab=xn}
N 460 340 440 340 {lab=evb}
N 500 370 500 390 {lab=vss}
N 500 340 520 340 {lab=vss}
N 740 310 740 290 {lab=xp}
N 700 340 680 340 {lab=evb}
N 740 370 740 390 {lab=vss}
N 740 340 760 340 {lab=vss}
N 920 310 920 290 {lab=q}
N 880 340 860 340 {lab=evb}
N 920 370 920 390 {lab=vss}
N 920 340 940 340 {lab=vss}
N 1100 310 1100 290 {lab=p}
N 1100 370 1100 390 {lab=vss}
N 1300 310 1300 290 {lab=q}
N 1300 370 1300 390 {lab=vss}
N -180 670 -180 650 {lab=vdd}
N -180 700 -160 700 {lab=vdd}
N -180 850 -180 870 {lab=vss}
N -180 820 -160 820 {lab=vss}
N -180 730 -180 760 {lab=trimb0}
N -180 760 -180 790 {lab=trimb0}
N -180 760 -100 760 {lab=trimb0}
N -220 700 -220 760 {lab=trim0}
N -220 760 -220 820 {lab=trim0}
N -240 760 -220 760 {lab=trim0}
N 180 670 180 650 {lab=vdd}
N 180 700 200 700 {lab=vdd}
N 180 850 180 870 {lab=vss}
N 180 820 200 820 {lab=vss}
N 180 730 180 760 {lab=trimd0}
N 180 760 180 790 {lab=trimd0}
N 180 760 260 760 {lab=trimd0}
N 140 700 140 760 {lab=trimb0}
N 140 760 140 820 {lab=trimb0}
N 120 760 140 760 {lab=trimb0}
N 640 700 640 680 {lab=p}
N 600 730 580 730 {lab=trimd0}
N 640 730 660 730 {lab=vss}
N 840 700 840 680 {lab=q}
N 880 730 900 730 {lab=trimb0}
N 840 730 820 730 {lab=vss}
N 640 760 640 790 {lab=c0}
N 640 790 740 790 {lab=c0}
N 740 790 840 790 {lab=c0}
N 840 790 840 760 {lab=c0}
N 740 790 740 820 {lab=c0}
N 740 820 740 830 {lab=c0}
N 740 890 740 910 {lab=vss}
N -180 970 -180 950 {lab=vdd}
N -180 1000 -160 1000 {lab=vdd}
N -180 1150 -180 1170 {lab=vss}
N -180 1120 -160 1120 {lab=vss}
N -180 1030 -180 1060 {lab=trimb1}
N -180 1060 -180 1090 {lab=trimb1}
N -180 1060 -100 1060 {lab=trimb1}
N -220 1000 -220 1060 {lab=trim1}
N -220 1060 -220 1120 {lab=trim1}
N -240 1060 -220 1060 {lab=trim1}
N 180 970 180 950 {lab=vdd}
N 180 1000 200 1000 {lab=vdd}
N 180 1150 180 1170 {lab=vss}
N 180 1120 200 1120 {lab=vss}
N 180 1030 180 1060 {lab=trimd1}
N 180 1060 180 1090 {lab=trimd1}
N 180 1060 260 1060 {lab=trimd1}
N 140 1000 140 1060 {lab=trimb1}
N 140 1060 140 1120 {lab=trimb1}
N 120 1060 140 1060 {lab=trimb1}
N 640 1000 640 980 {lab=p}
N 600 1030 580 1030 {lab=trimd1}
N 640 1030 660 1030 {lab=vss}
N 840 1000 840 980 {lab=q}
N 880 1030 900 1030 {lab=trimb1}
N 840 1030 820 1030 {lab=vss}
N 640 1060 640 1090 {lab=c1}
N 640 1090 740 1090 {lab=c1}
N 740 1090 840 1090 {lab=c1}
N 840 1090 840 1060 {lab=c1}
N 740 1090 740 1120 {lab=c1}
N 740 1120 740 1130 {lab=c1}
N 740 1190 740 1210 {lab=vss}
N -180 1270 -180 1250 {lab=vdd}
N -180 1300 -160 1300 {lab=vdd}
N -180 1450 -180 1470 {lab=vss}
N -180 1420 -160 1420 {lab=vss}
N -180 1330 -180 1360 {lab=trimb2}
N -180 1360 -180 1390 {lab=trimb2}
N -180 1360 -100 1360 {lab=trimb2}
N -220 1300 -220 1360 {lab=trim2}
N -220 1360 -220 1420 {lab=trim2}
N -240 1360 -220 1360 {lab=trim2}
N 180 1270 180 1250 {lab=vdd}
N 180 1300 200 1300 {lab=vdd}
N 180 1450 180 1470 {lab=vss}
N 180 1420 200 1420 {lab=vss}
N 180 1330 180 1360 {lab=trimd2}
N 180 1360 180 1390 {lab=trimd2}
N 180 1360 260 1360 {lab=trimd2}
N 140 1300 140 1360 {lab=trimb2}
N 140 1360 140 1420 {lab=trimb2}
N 120 1360 140 1360 {lab=trimb2}
N 640 1300 640 1280 {lab=p}
N 600 1330 580 1330 {lab=trimd2}
N 640 1330 660 1330 {lab=vss}
N 840 1300 840 1280 {lab=q}
N 880 1330 900 1330 {lab=trimb2}
N 840 1330 820 1330 {lab=vss}
N 640 1360 640 1390 {lab=c2}
N 640 1390 740 1390 {lab=c2}
N 740 1390 840 1390 {lab=c2}
N 840 1390 840 1360 {lab=c2}
N 740 1390 740 1420 {lab=c2}
N 740 1420 740 1430 {lab=c2}
N 740 1490 740 1510 {lab=vss}
N -180 1570 -180 1550 {lab=vdd}
N -180 1600 -160 1600 {lab=vdd}
N -180 1750 -180 1770 {lab=vss}
N -180 1720 -160 1720 {lab=vss}
N -180 1630 -180 1660 {lab=trimb3}
N -180 1660 -180 1690 {lab=trimb3}
N -180 1660 -100 1660 {lab=trimb3}
N -220 1600 -220 1660 {lab=trim3}
N -220 1660 -220 1720 {lab=trim3}
N -240 1660 -220 1660 {lab=trim3}
N 180 1570 180 1550 {lab=vdd}
N 180 1600 200 1600 {lab=vdd}
N 180 1750 180 1770 {lab=vss}
N 180 1720 200 1720 {lab=vss}
N 180 1630 180 1660 {lab=trimd3}
N 180 1660 180 1690 {lab=trimd3}
N 180 1660 260 1660 {lab=trimd3}
N 140 1600 140 1660 {lab=trimb3}
N 140 1660 140 1720 {lab=trimb3}
N 120 1660 140 1660 {lab=trimb3}
N 640 1600 640 1580 {lab=p}
N 600 1630 580 1630 {lab=trimd3}
N 640 1630 660 1630 {lab=vss}
N 840 1600 840 1580 {lab=q}
N 880 1630 900 1630 {lab=trimb3}
N 840 1630 820 1630 {lab=vss}
N 640 1660 640 1690 {lab=c3}
N 640 1690 740 1690 {lab=c3}
N 740 1690 840 1690 {lab=c3}
N 840 1690 840 1660 {lab=c3}
N 740 1690 740 1720 {lab=c3}
N 740 1720 740 1730 {lab=c3}
N 740 1790 740 1810 {lab=vss}
N -180 1870 -180 1850 {lab=vdd}
N -180 1900 -160 1900 {lab=vdd}
N -180 2050 -180 2070 {lab=vss}
N -180 2020 -160 2020 {lab=vss}
N -180 1930 -180 1960 {lab=trimb4}
N -180 1960 -180 1990 {lab=trimb4}
N -180 1960 -100 1960 {lab=trimb4}
N -220 1900 -220 1960 {lab=trim4}
N -220 1960 -220 2020 {lab=trim4}
N -240 1960 -220 1960 {lab=trim4}
N 180 1870 180 1850 {lab=vdd}
N 180 1900 200 1900 {lab=vdd}
N 180 2050 180 2070 {lab=vss}
N 180 2020 200 2020 {lab=vss}
N 180 1930 180 1960 {lab=trimd4}
N 180 1960 180 1990 {lab=trimd4}
N 180 1960 260 1960 {lab=trimd4}
N 140 1900 140 1960 {lab=trimb4}
N 140 1960 140 2020 {lab=trimb4}
N 120 1960 140 1960 {lab=trimb4}
N 640 1900 640 1880 {lab=p}
N 600 1930 580 1930 {lab=trimd4}
N 640 1930 660 1930 {lab=vss}
N 840 1900 840 1880 {lab=q}
N 880 1930 900 1930 {lab=trimb4}
N 840 1930 820 1930 {lab=vss}
N 640 1960 640 1990 {lab=c4}
N 640 1990 740 1990 {lab=c4}
N 740 1990 840 1990 {lab=c4}
N 840 1990 840 1960 {lab=c4}
N 740 1990 740 2020 {lab=c4}
N 740 2020 740 2030 {lab=c4}
N 740 2090 740 2110 {lab=vss}
N -180 2170 -180 2150 {lab=vdd}
N -180 2200 -160 2200 {lab=vdd}
N -180 2350 -180 2370 {lab=vss}
N -180 2320 -160 2320 {lab=vss}
N -180 2230 -180 2260 {lab=trimb5}
N -180 2260 -180 2290 {lab=trimb5}
N -180 2260 -100 2260 {lab=trimb5}
N -220 2200 -220 2260 {lab=trim5}
N -220 2260 -220 2320 {lab=trim5}
N -240 2260 -220 2260 {lab=trim5}
N 180 2170 180 2150 {lab=vdd}
N 180 2200 200 2200 {lab=vdd}
N 180 2350 180 2370 {lab=vss}
N 180 2320 200 2320 {lab=vss}
N 180 2230 180 2260 {lab=trimd5}
N 180 2260 180 2290 {lab=trimd5}
N 180 2260 260 2260 {lab=trimd5}
N 140 2200 140 2260 {lab=trimb5}
N 140 2260 140 2320 {lab=trimb5}
N 120 2260 140 2260 {lab=trimb5}
N 640 2200 640 2180 {lab=p}
N 600 2230 580 2230 {lab=trimd5}
N 640 2230 660 2230 {lab=vss}
N 840 2200 840 2180 {lab=q}
N 880 2230 900 2230 {lab=trimb5}
N 840 2230 820 2230 {lab=vss}
N 640 2260 640 2290 {lab=c5}
N 640 2290 740 2290 {lab=c5}
N 740 2290 840 2290 {lab=c5}
N 840 2290 840 2260 {lab=c5}
N 740 2290 740 2320 {lab=c5}
N 740 2320 740 2330 {lab=c5}
N 740 2390 740 2410 {lab=vss}
N -180 2470 -180 2450 {lab=vdd}
N -180 2500 -160 2500 {lab=vdd}
N -180 2650 -180 2670 {lab=vss}
N -180 2620 -160 2620 {lab=vss}
N -180 2530 -180 2560 {lab=trimb6}
N -180 2560 -180 2590 {lab=trimb6}
N -180 2560 -100 2560 {lab=trimb6}
N -220 2500 -220 2560 {lab=trim6}
N -220 2560 -220 2620 {lab=trim6}
N -240 2560 -220 2560 {lab=trim6}
N 180 2470 180 2450 {lab=vdd}
N 180 2500 200 2500 {lab=vdd}
N 180 2650 180 2670 {lab=vss}
N 180 2620 200 2620 {lab=vss}
N 180 2530 180 2560 {lab=trimd6}
N 180 2560 180 2590 {lab=trimd6}
N 180 2560 260 2560 {lab=trimd6}
N 140 2500 140 2560 {lab=trimb6}
N 140 2560 140 2620 {lab=trimb6}
N 120 2560 140 2560 {lab=trimb6}
N 640 2500 640 2480 {lab=p}
N 600 2530 580 2530 {lab=trimd6}
N 640 2530 660 2530 {lab=vss}
N 840 2500 840 2480 {lab=q}
N 880 2530 900 2530 {lab=trimb6}
N 840 2530 820 2530 {lab=vss}
N 640 2560 640 2590 {lab=c6}
N 640 2590 740 2590 {lab=c6}
N 740 2590 840 2590 {lab=c6}
N 840 2590 840 2560 {lab=c6}
N 740 2590 740 2620 {lab=c6}
N 740 2620 740 2630 {lab=c6}
N 740 2690 740 2710 {lab=vss}
N 1580 -290 1580 -310 {lab=vdd}
N 1580 -260 1600 -260 {lab=vdd}
N 1580 -110 1580 -90 {lab=vss}
N 1580 -140 1600 -140 {lab=vss}
N 1580 -230 1580 -200 {lab=setb}
N 1580 -200 1580 -170 {lab=setb}
N 1580 -200 1640 -200 {lab=setb}
N 1540 -260 1540 -200 {lab=xp}
N 1540 -200 1540 -140 {lab=xp}
N 1520 -200 1540 -200 {lab=xp}
N 1580 -10 1580 -30 {lab=vdd}
N 1580 20 1600 20 {lab=vdd}
N 1580 170 1580 190 {lab=vss}
N 1580 140 1600 140 {lab=vss}
N 1580 50 1580 80 {lab=rstb}
N 1580 80 1580 110 {lab=rstb}
N 1580 80 1640 80 {lab=rstb}
N 1540 20 1540 80 {lab=xn}
N 1540 80 1540 140 {lab=xn}
N 1520 80 1540 80 {lab=xn}
N 1940 -260 1920 -260 {lab=setb}
N 1980 -290 1980 -310 {lab=vdd}
N 1980 -260 2000 -260 {lab=vdd}
N 1980 -230 1980 -200 {lab=hq}
N 2120 -260 2100 -260 {lab=hqb}
N 2160 -290 2160 -310 {lab=vdd}
N 2160 -260 2180 -260 {lab=vdd}
N 2160 -230 2160 -200 {lab=hq}
N 1980 -200 2160 -200 {lab=hq}
N 2160 -200 2220 -200 {lab=hq}
N 1940 -140 1920 -140 {lab=setb}
N 1980 -140 2000 -140 {lab=vss}
N 1980 -200 1980 -170 {lab=hq}
N 1980 -110 1980 -90 {lab=hn1}
N 1940 -40 1920 -40 {lab=hqb}
N 1980 -40 2000 -40 {lab=vss}
N 1980 -10 1980 10 {lab=vss}
N 1980 -90 1980 -70 {lab=hn1}
N 2380 -260 2360 -260 {lab=rstb}
N 2420 -290 2420 -310 {lab=vdd}
N 2420 -260 2440 -260 {lab=vdd}
N 2420 -230 2420 -200 {lab=hqb}
N 2560 -260 2540 -260 {lab=hq}
N 2600 -290 2600 -310 {lab=vdd}
N 2600 -260 2620 -260 {lab=vdd}
N 2600 -230 2600 -200 {lab=hqb}
N 2740 -260 2720 -260 {lab=en}
N 2780 -290 2780 -310 {lab=vdd}
N 2780 -260 2800 -260 {lab=vdd}
N 2780 -230 2780 -200 {lab=hqb}
N 2420 -200 2600 -200 {lab=hqb}
N 2600 -200 2780 -200 {lab=hqb}
N 2780 -200 2840 -200 {lab=hqb}
N 2380 -140 2360 -140 {lab=rstb}
N 2420 -140 2440 -140 {lab=vss}
N 2420 -200 2420 -170 {lab=hqb}
N 2420 -110 2420 -90 {lab=kn1}
N 2380 -40 2360 -40 {lab=hq}
N 2420 -40 2440 -40 {lab=vss}
N 2420 -90 2420 -70 {lab=kn1}
N 2420 -10 2420 10 {lab=kn2}
N 2380 60 2360 60 {lab=en}
N 2420 60 2440 60 {lab=vss}
N 2420 90 2420 110 {lab=vss}
N 2420 10 2420 30 {lab=kn2}
N 3100 -30 3100 -50 {lab=vdd}
N 3100 0 3120 0 {lab=vdd}
N 3100 150 3100 170 {lab=vss}
N 3100 120 3120 120 {lab=vss}
N 3100 30 3100 60 {lab=out}
N 3100 60 3100 90 {lab=out}
N 3100 60 3260 60 {lab=out}
N 3060 0 3060 60 {lab=hqb}
N 3060 60 3060 120 {lab=hqb}
N 3040 60 3060 60 {lab=hqb}
N 1360 810 1360 790 {lab=evb}
N 1360 870 1360 890 {lab=vss}
N 1560 810 1560 790 {lab=gmid}
N 1560 870 1560 890 {lab=vss}
N 1760 810 1760 790 {lab=tail}
N 1760 870 1760 890 {lab=vss}
N 1960 810 1960 790 {lab=xp}
N 1960 870 1960 890 {lab=vss}
N 2160 810 2160 790 {lab=xn}
N 2160 870 2160 890 {lab=vss}
N 2360 810 2360 790 {lab=p}
N 2360 870 2360 890 {lab=vss}
N 2560 810 2560 790 {lab=q}
N 2560 870 2560 890 {lab=vss}
N 1360 970 1360 950 {lab=setb}
N 1360 1030 1360 1050 {lab=vss}
N 1560 970 1560 950 {lab=rstb}
N 1560 1030 1560 1050 {lab=vss}
N 1760 970 1760 950 {lab=hq}
N 1760 1030 1760 1050 {lab=vss}
N 1960 970 1960 950 {lab=hqb}
N 1960 1030 1960 1050 {lab=vss}
N 2160 970 2160 950 {lab=hn1}
N 2160 1030 2160 1050 {lab=vss}
N 2360 970 2360 950 {lab=kn1}
N 2360 1030 2360 1050 {lab=vss}
N 2560 970 2560 950 {lab=kn2}
N 2560 1030 2560 1050 {lab=vss}
N 1360 1130 1360 1110 {lab=trimb0}
N 1360 1190 1360 1210 {lab=vss}
N 1600 1130 1600 1110 {lab=trimb1}
N 1600 1190 1600 1210 {lab=vss}
N 1840 1130 1840 1110 {lab=trimb2}
N 1840 1190 1840 1210 {lab=vss}
N 2080 1130 2080 1110 {lab=trimb3}
N 2080 1190 2080 1210 {lab=vss}
N 2320 1130 2320 1110 {lab=trimb4}
N 2320 1190 2320 1210 {lab=vss}
N 2560 1130 2560 1110 {lab=trimb5}
N 2560 1190 2560 1210 {lab=vss}
N 2800 1130 2800 1110 {lab=trimb6}
N 2800 1190 2800 1210 {lab=vss}
N 1360 1290 1360 1270 {lab=trimd0}
N 1360 1350 1360 1370 {lab=vss}
N 1600 1290 1600 1270 {lab=trimd1}
N 1600 1350 1600 1370 {lab=vss}
N 1840 1290 1840 1270 {lab=trimd2}
N 1840 1350 1840 1370 {lab=vss}
N 2080 1290 2080 1270 {lab=trimd3}
N 2080 1350 2080 1370 {lab=vss}
N 2320 1290 2320 1270 {lab=trimd4}
N 2320 1350 2320 1370 {lab=vss}
N 2560 1290 2560 1270 {lab=trimd5}
N 2560 1350 2560 1370 {lab=vss}
N 2800 1290 2800 1270 {lab=trimd6}
N 2800 1350 2800 1370 {lab=vss}
N 1360 1450 1360 1430 {lab=c0}
N 1360 1510 1360 1530 {lab=vss}
N 1600 1450 1600 1430 {lab=c1}
N 1600 1510 1600 1530 {lab=vss}
N 1840 1450 1840 1430 {lab=c2}
N 1840 1510 1840 1530 {lab=vss}
N 2080 1450 2080 1430 {lab=c3}
N 2080 1510 2080 1530 {lab=vss}
N 2320 1450 2320 1430 {lab=c4}
N 2320 1510 2320 1530 {lab=vss}
N 2560 1450 2560 1430 {lab=c5}
N 2560 1510 2560 1530 {lab=vss}
N 2800 1450 2800 1430 {lab=c6}
N 2800 1510 2800 1530 {lab=vss}
C {iopin.sym} -400 -280 0 1 {name=p5 lab=inp}
C {iopin.sym} -400 -250 0 1 {name=p6 lab=inn}
C {iopin.sym} -400 -340 0 1 {name=p3 lab=clk}
C {iopin.sym} -400 -310 0 1 {name=p4 lab=en}
C {iopin.sym} -400 760 0 1 {name=p7 lab=trim0}
C {iopin.sym} -400 1060 0 1 {name=p8 lab=trim1}
C {iopin.sym} -400 1360 0 1 {name=p9 lab=trim2}
C {iopin.sym} -400 1660 0 1 {name=p10 lab=trim3}
C {iopin.sym} -400 1960 0 1 {name=p11 lab=trim4}
C {iopin.sym} -400 2260 0 1 {name=p12 lab=trim5}
C {iopin.sym} -400 2560 0 1 {name=p13 lab=trim6}
C {iopin.sym} 3260 60 0 0 {name=p14 lab=out}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -140 -100 0 0 {name=l1 lab=clk}
C {lab_pin.sym} -80 -150 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -60 -100 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -100 0 0 {name=l4 lab=en}
C {lab_pin.sym} 100 -150 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 120 -100 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 160 -40 0 1 {name=l7 lab=evb}
C {lab_pin.sym} -140 20 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -60 20 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -140 120 0 0 {name=l10 lab=en}
C {lab_pin.sym} -60 120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 170 0 0 {name=l12 lab=vss}
C {lab_pin.sym} -80 70 0 0 {name=l13 lab=gmid}
C {lab_pin.sym} 560 -260 0 0 {name=l14 lab=evb}
C {lab_pin.sym} 620 -310 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 640 -260 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 460 -140 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 540 -140 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 780 -140 0 1 {name=l20 lab=inn}
C {lab_pin.sym} 700 -140 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 460 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 540 0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 780 0 0 1 {name=l24 lab=xn}
C {lab_pin.sym} 700 0 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 460 140 0 0 {name=l26 lab=xp}
C {lab_pin.sym} 520 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 140 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 780 140 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 720 190 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 700 140 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 -70 0 0 {name=l32 lab=p}
C {lab_pin.sym} 860 -70 0 1 {name=l33 lab=q}
C {lab_pin.sym} 380 70 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 860 70 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 320 290 0 0 {name=l36 lab=p}
C {lab_pin.sym} 260 340 0 0 {name=l37 lab=evb}
C {lab_pin.sym} 320 390 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 340 340 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 500 290 0 0 {name=l40 lab=xn}
C {lab_pin.sym} 440 340 0 0 {name=l41 lab=evb}
C {lab_pin.sym} 500 390 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 520 340 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 740 290 0 0 {name=l44 lab=xp}
C {lab_pin.sym} 680 340 0 0 {name=l45 lab=evb}
C {lab_pin.sym} 740 390 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 760 340 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 290 0 0 {name=l48 lab=q}
C {lab_pin.sym} 860 340 0 0 {name=l49 lab=evb}
C {lab_pin.sym} 920 390 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 940 340 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1100 290 0 0 {name=l52 lab=p}
C {lab_pin.sym} 1100 390 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1300 290 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1300 390 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -180 650 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -160 700 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -180 870 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -160 820 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -100 760 0 1 {name=l60 lab=trimb0}
C {lab_pin.sym} 180 650 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 200 700 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 180 870 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 200 820 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 260 760 0 1 {name=l65 lab=trimd0}
C {lab_pin.sym} 120 760 0 0 {name=l66 lab=trimb0}
C {lab_pin.sym} 640 680 0 0 {name=l67 lab=p}
C {lab_pin.sym} 580 730 0 0 {name=l68 lab=trimd0}
C {lab_pin.sym} 660 730 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 840 680 0 1 {name=l70 lab=q}
C {lab_pin.sym} 900 730 0 1 {name=l71 lab=trimb0}
C {lab_pin.sym} 820 730 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 740 820 0 1 {name=l73 lab=c0}
C {lab_pin.sym} 740 910 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -180 950 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} -160 1000 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} -180 1170 0 0 {name=l77 lab=vss}
C {lab_pin.sym} -160 1120 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -100 1060 0 1 {name=l79 lab=trimb1}
C {lab_pin.sym} 180 950 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 200 1000 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 180 1170 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 200 1120 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 260 1060 0 1 {name=l84 lab=trimd1}
C {lab_pin.sym} 120 1060 0 0 {name=l85 lab=trimb1}
C {lab_pin.sym} 640 980 0 0 {name=l86 lab=p}
C {lab_pin.sym} 580 1030 0 0 {name=l87 lab=trimd1}
C {lab_pin.sym} 660 1030 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 840 980 0 1 {name=l89 lab=q}
C {lab_pin.sym} 900 1030 0 1 {name=l90 lab=trimb1}
C {lab_pin.sym} 820 1030 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 740 1120 0 1 {name=l92 lab=c1}
C {lab_pin.sym} 740 1210 0 0 {name=l93 lab=vss}
C {lab_pin.sym} -180 1250 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -160 1300 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -180 1470 0 0 {name=l96 lab=vss}
C {lab_pin.sym} -160 1420 0 1 {name=l97 lab=vss}
C {lab_pin.sym} -100 1360 0 1 {name=l98 lab=trimb2}
C {lab_pin.sym} 180 1250 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 200 1300 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 180 1470 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 200 1420 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 260 1360 0 1 {name=l103 lab=trimd2}
C {lab_pin.sym} 120 1360 0 0 {name=l104 lab=trimb2}
C {lab_pin.sym} 640 1280 0 0 {name=l105 lab=p}
C {lab_pin.sym} 580 1330 0 0 {name=l106 lab=trimd2}
C {lab_pin.sym} 660 1330 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 840 1280 0 1 {name=l108 lab=q}
C {lab_pin.sym} 900 1330 0 1 {name=l109 lab=trimb2}
C {lab_pin.sym} 820 1330 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 740 1420 0 1 {name=l111 lab=c2}
C {lab_pin.sym} 740 1510 0 0 {name=l112 lab=vss}
C {lab_pin.sym} -180 1550 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -160 1600 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} -180 1770 0 0 {name=l115 lab=vss}
C {lab_pin.sym} -160 1720 0 1 {name=l116 lab=vss}
C {lab_pin.sym} -100 1660 0 1 {name=l117 lab=trimb3}
C {lab_pin.sym} 180 1550 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 200 1600 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 180 1770 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 200 1720 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 260 1660 0 1 {name=l122 lab=trimd3}
C {lab_pin.sym} 120 1660 0 0 {name=l123 lab=trimb3}
C {lab_pin.sym} 640 1580 0 0 {name=l124 lab=p}
C {lab_pin.sym} 580 1630 0 0 {name=l125 lab=trimd3}
C {lab_pin.sym} 660 1630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 840 1580 0 1 {name=l127 lab=q}
C {lab_pin.sym} 900 1630 0 1 {name=l128 lab=trimb3}
C {lab_pin.sym} 820 1630 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 740 1720 0 1 {name=l130 lab=c3}
C {lab_pin.sym} 740 1810 0 0 {name=l131 lab=vss}
C {lab_pin.sym} -180 1850 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} -160 1900 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} -180 2070 0 0 {name=l134 lab=vss}
C {lab_pin.sym} -160 2020 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -100 1960 0 1 {name=l136 lab=trimb4}
C {lab_pin.sym} 180 1850 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 200 1900 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 180 2070 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 200 2020 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 260 1960 0 1 {name=l141 lab=trimd4}
C {lab_pin.sym} 120 1960 0 0 {name=l142 lab=trimb4}
C {lab_pin.sym} 640 1880 0 0 {name=l143 lab=p}
C {lab_pin.sym} 580 1930 0 0 {name=l144 lab=trimd4}
C {lab_pin.sym} 660 1930 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 840 1880 0 1 {name=l146 lab=q}
C {lab_pin.sym} 900 1930 0 1 {name=l147 lab=trimb4}
C {lab_pin.sym} 820 1930 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 740 2020 0 1 {name=l149 lab=c4}
C {lab_pin.sym} 740 2110 0 0 {name=l150 lab=vss}
C {lab_pin.sym} -180 2150 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} -160 2200 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} -180 2370 0 0 {name=l153 lab=vss}
C {lab_pin.sym} -160 2320 0 1 {name=l154 lab=vss}
C {lab_pin.sym} -100 2260 0 1 {name=l155 lab=trimb5}
C {lab_pin.sym} 180 2150 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 200 2200 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 180 2370 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 200 2320 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 260 2260 0 1 {name=l160 lab=trimd5}
C {lab_pin.sym} 120 2260 0 0 {name=l161 lab=trimb5}
C {lab_pin.sym} 640 2180 0 0 {name=l162 lab=p}
C {lab_pin.sym} 580 2230 0 0 {name=l163 lab=trimd5}
C {lab_pin.sym} 660 2230 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 840 2180 0 1 {name=l165 lab=q}
C {lab_pin.sym} 900 2230 0 1 {name=l166 lab=trimb5}
C {lab_pin.sym} 820 2230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 740 2320 0 1 {name=l168 lab=c5}
C {lab_pin.sym} 740 2410 0 0 {name=l169 lab=vss}
C {lab_pin.sym} -180 2450 0 0 {name=l170 lab=vdd}
C {lab_pin.sym} -160 2500 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} -180 2670 0 0 {name=l172 lab=vss}
C {lab_pin.sym} -160 2620 0 1 {name=l173 lab=vss}
C {lab_pin.sym} -100 2560 0 1 {name=l174 lab=trimb6}
C {lab_pin.sym} 180 2450 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 200 2500 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 180 2670 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 200 2620 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 260 2560 0 1 {name=l179 lab=trimd6}
C {lab_pin.sym} 120 2560 0 0 {name=l180 lab=trimb6}
C {lab_pin.sym} 640 2480 0 0 {name=l181 lab=p}
C {lab_pin.sym} 580 2530 0 0 {name=l182 lab=trimd6}
C {lab_pin.sym} 660 2530 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 840 2480 0 1 {name=l184 lab=q}
C {lab_pin.sym} 900 2530 0 1 {name=l185 lab=trimb6}
C {lab_pin.sym} 820 2530 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 740 2620 0 1 {name=l187 lab=c6}
C {lab_pin.sym} 740 2710 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1580 -310 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1600 -260 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 1580 -90 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1600 -140 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1640 -200 0 1 {name=l193 lab=setb}
C {lab_pin.sym} 1520 -200 0 0 {name=l194 lab=xp}
C {lab_pin.sym} 1580 -30 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1600 20 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 1580 190 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1600 140 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1640 80 0 1 {name=l199 lab=rstb}
C {lab_pin.sym} 1520 80 0 0 {name=l200 lab=xn}
C {lab_pin.sym} 1920 -260 0 0 {name=l201 lab=setb}
C {lab_pin.sym} 1980 -310 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2000 -260 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2100 -260 0 0 {name=l204 lab=hqb}
C {lab_pin.sym} 2160 -310 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 2180 -260 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2220 -200 0 1 {name=l207 lab=hq}
C {lab_pin.sym} 1920 -140 0 0 {name=l208 lab=setb}
C {lab_pin.sym} 2000 -140 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 1920 -40 0 0 {name=l210 lab=hqb}
C {lab_pin.sym} 2000 -40 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1980 10 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 1980 -90 0 0 {name=l213 lab=hn1}
C {lab_pin.sym} 2360 -260 0 0 {name=l214 lab=rstb}
C {lab_pin.sym} 2420 -310 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2440 -260 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 2540 -260 0 0 {name=l217 lab=hq}
C {lab_pin.sym} 2600 -310 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 2620 -260 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 2720 -260 0 0 {name=l220 lab=en}
C {lab_pin.sym} 2780 -310 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2800 -260 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 2840 -200 0 1 {name=l223 lab=hqb}
C {lab_pin.sym} 2360 -140 0 0 {name=l224 lab=rstb}
C {lab_pin.sym} 2440 -140 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2360 -40 0 0 {name=l226 lab=hq}
C {lab_pin.sym} 2440 -40 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2420 -90 0 0 {name=l228 lab=kn1}
C {lab_pin.sym} 2360 60 0 0 {name=l229 lab=en}
C {lab_pin.sym} 2440 60 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2420 110 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2420 10 0 0 {name=l232 lab=kn2}
C {lab_pin.sym} 3100 -50 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 3120 0 0 1 {name=l234 lab=vdd}
C {lab_pin.sym} 3100 170 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 3120 120 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 3260 60 0 1 {name=l237 lab=out}
C {lab_pin.sym} 3040 60 0 0 {name=l238 lab=hqb}
C {lab_pin.sym} 1360 790 0 0 {name=l239 lab=evb}
C {lab_pin.sym} 1360 890 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 1560 790 0 0 {name=l241 lab=gmid}
C {lab_pin.sym} 1560 890 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1760 790 0 0 {name=l243 lab=tail}
C {lab_pin.sym} 1760 890 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 1960 790 0 0 {name=l245 lab=xp}
C {lab_pin.sym} 1960 890 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 2160 790 0 0 {name=l247 lab=xn}
C {lab_pin.sym} 2160 890 0 0 {name=l248 lab=vss}
C {lab_pin.sym} 2360 790 0 0 {name=l249 lab=p}
C {lab_pin.sym} 2360 890 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 2560 790 0 0 {name=l251 lab=q}
C {lab_pin.sym} 2560 890 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 1360 950 0 0 {name=l253 lab=setb}
C {lab_pin.sym} 1360 1050 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1560 950 0 0 {name=l255 lab=rstb}
C {lab_pin.sym} 1560 1050 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 1760 950 0 0 {name=l257 lab=hq}
C {lab_pin.sym} 1760 1050 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 1960 950 0 0 {name=l259 lab=hqb}
C {lab_pin.sym} 1960 1050 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 2160 950 0 0 {name=l261 lab=hn1}
C {lab_pin.sym} 2160 1050 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2360 950 0 0 {name=l263 lab=kn1}
C {lab_pin.sym} 2360 1050 0 0 {name=l264 lab=vss}
C {lab_pin.sym} 2560 950 0 0 {name=l265 lab=kn2}
C {lab_pin.sym} 2560 1050 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 1360 1110 0 0 {name=l267 lab=trimb0}
C {lab_pin.sym} 1360 1210 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 1600 1110 0 0 {name=l269 lab=trimb1}
C {lab_pin.sym} 1600 1210 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1840 1110 0 0 {name=l271 lab=trimb2}
C {lab_pin.sym} 1840 1210 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 2080 1110 0 0 {name=l273 lab=trimb3}
C {lab_pin.sym} 2080 1210 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 2320 1110 0 0 {name=l275 lab=trimb4}
C {lab_pin.sym} 2320 1210 0 0 {name=l276 lab=vss}
C {lab_pin.sym} 2560 1110 0 0 {name=l277 lab=trimb5}
C {lab_pin.sym} 2560 1210 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 2800 1110 0 0 {name=l279 lab=trimb6}
C {lab_pin.sym} 2800 1210 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 1360 1270 0 0 {name=l281 lab=trimd0}
C {lab_pin.sym} 1360 1370 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1600 1270 0 0 {name=l283 lab=trimd1}
C {lab_pin.sym} 1600 1370 0 0 {name=l284 lab=vss}
C {lab_pin.sym} 1840 1270 0 0 {name=l285 lab=trimd2}
C {lab_pin.sym} 1840 1370 0 0 {name=l286 lab=vss}
C {lab_pin.sym} 2080 1270 0 0 {name=l287 lab=trimd3}
C {lab_pin.sym} 2080 1370 0 0 {name=l288 lab=vss}
C {lab_pin.sym} 2320 1270 0 0 {name=l289 lab=trimd4}
C {lab_pin.sym} 2320 1370 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 2560 1270 0 0 {name=l291 lab=trimd5}
C {lab_pin.sym} 2560 1370 0 0 {name=l292 lab=vss}
C {lab_pin.sym} 2800 1270 0 0 {name=l293 lab=trimd6}
C {lab_pin.sym} 2800 1370 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1360 1430 0 0 {name=l295 lab=c0}
C {lab_pin.sym} 1360 1530 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 1600 1430 0 0 {name=l297 lab=c1}
C {lab_pin.sym} 1600 1530 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1840 1430 0 0 {name=l299 lab=c2}
C {lab_pin.sym} 1840 1530 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 2080 1430 0 0 {name=l301 lab=c3}
C {lab_pin.sym} 2080 1530 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 2320 1430 0 0 {name=l303 lab=c4}
C {lab_pin.sym} 2320 1530 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 2560 1430 0 0 {name=l305 lab=c5}
C {lab_pin.sym} 2560 1530 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 2800 1430 0 0 {name=l307 lab=c6}
C {lab_pin.sym} 2800 1530 0 0 {name=l308 lab=vss}
C {symbols/pfet.sym} -100 -100 0 0 {name=Mgp1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 80 -100 0 0 {name=Mgp2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} -100 20 0 0 {name=Mgn1 model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} -100 120 0 0 {name=Mgn2 model=nmos_lvt l=20n nfin=4 m=1}
C {capa.sym} 1360 840 0 0 {name=Cw_evb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1560 840 0 0 {name=Cw_gmid value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/pfet.sym} 600 -260 0 0 {name=Mtail model=pmos_slvt l=20n nfin=48 m=1}
C {symbols/pfet.sym} 500 -140 0 0 {name=Min1 model=pmos_slvt l=20n nfin=24 m=1}
C {symbols/pfet.sym} 740 -140 0 1 {name=Min2 model=pmos_slvt l=20n nfin=24 m=1}
C {capa.sym} 1760 840 0 0 {name=Cw_tail value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/pfet.sym} 500 0 0 0 {name=Mlp model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 740 0 0 1 {name=Mlq model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 500 140 0 0 {name=Mnp model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 740 140 0 1 {name=Mnq model=nmos_lvt l=20n nfin=2 m=1}
C {capa.sym} 1960 840 0 0 {name=Cw_xp value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2160 840 0 0 {name=Cw_xn value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/nfet.sym} 300 340 0 0 {name=Mrp model=nmos_lvt l=20n nfin=24 m=1}
C {symbols/nfet.sym} 900 340 0 0 {name=Mrq model=nmos_lvt l=20n nfin=24 m=1}
C {symbols/nfet.sym} 720 340 0 0 {name=Mrxp model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 480 340 0 0 {name=Mrxn model=nmos_lvt l=20n nfin=2 m=1}
C {capa.sym} 1100 340 0 0 {name=Cfp value="\{30f*cap_scale\}" m=1}
C {capa.sym} 1300 340 0 0 {name=Cfq value="\{30f*cap_scale\}" m=1}
C {capa.sym} 2360 840 0 0 {name=Cw_p value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2560 840 0 0 {name=Cw_q value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/nfet.sym} -200 820 0 0 {name=Mti0 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} -200 700 0 0 {name=Mtp0 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 160 820 0 0 {name=Mdi0 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 160 700 0 0 {name=Mdp0 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} -200 1120 0 0 {name=Mti1 model=nmos_lvt l=20n nfin=1 m=2}
C {symbols/pfet.sym} -200 1000 0 0 {name=Mtp1 model=pmos_lvt l=20n nfin=1 m=2}
C {symbols/nfet.sym} 160 1120 0 0 {name=Mdi1 model=nmos_lvt l=20n nfin=1 m=2}
C {symbols/pfet.sym} 160 1000 0 0 {name=Mdp1 model=pmos_lvt l=20n nfin=1 m=2}
C {symbols/nfet.sym} -200 1420 0 0 {name=Mti2 model=nmos_lvt l=20n nfin=1 m=4}
C {symbols/pfet.sym} -200 1300 0 0 {name=Mtp2 model=pmos_lvt l=20n nfin=1 m=4}
C {symbols/nfet.sym} 160 1420 0 0 {name=Mdi2 model=nmos_lvt l=20n nfin=1 m=4}
C {symbols/pfet.sym} 160 1300 0 0 {name=Mdp2 model=pmos_lvt l=20n nfin=1 m=4}
C {symbols/nfet.sym} -200 1720 0 0 {name=Mti3 model=nmos_lvt l=20n nfin=1 m=8}
C {symbols/pfet.sym} -200 1600 0 0 {name=Mtp3 model=pmos_lvt l=20n nfin=1 m=8}
C {symbols/nfet.sym} 160 1720 0 0 {name=Mdi3 model=nmos_lvt l=20n nfin=1 m=8}
C {symbols/pfet.sym} 160 1600 0 0 {name=Mdp3 model=pmos_lvt l=20n nfin=1 m=8}
C {symbols/nfet.sym} -200 2020 0 0 {name=Mti4 model=nmos_lvt l=20n nfin=1 m=16}
C {symbols/pfet.sym} -200 1900 0 0 {name=Mtp4 model=pmos_lvt l=20n nfin=1 m=16}
C {symbols/nfet.sym} 160 2020 0 0 {name=Mdi4 model=nmos_lvt l=20n nfin=1 m=16}
C {symbols/pfet.sym} 160 1900 0 0 {name=Mdp4 model=pmos_lvt l=20n nfin=1 m=16}
C {symbols/nfet.sym} -200 2320 0 0 {name=Mti5 model=nmos_lvt l=20n nfin=1 m=32}
C {symbols/pfet.sym} -200 2200 0 0 {name=Mtp5 model=pmos_lvt l=20n nfin=1 m=32}
C {symbols/nfet.sym} 160 2320 0 0 {name=Mdi5 model=nmos_lvt l=20n nfin=1 m=32}
C {symbols/pfet.sym} 160 2200 0 0 {name=Mdp5 model=pmos_lvt l=20n nfin=1 m=32}
C {symbols/nfet.sym} -200 2620 0 0 {name=Mti6 model=nmos_lvt l=20n nfin=1 m=64}
C {symbols/pfet.sym} -200 2500 0 0 {name=Mtp6 model=pmos_lvt l=20n nfin=1 m=64}
C {symbols/nfet.sym} 160 2620 0 0 {name=Mdi6 model=nmos_lvt l=20n nfin=1 m=64}
C {symbols/pfet.sym} 160 2500 0 0 {name=Mdp6 model=pmos_lvt l=20n nfin=1 m=64}
C {capa.sym} 1360 1160 0 0 {name=Cw_trimb0 value="\{1*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1360 1320 0 0 {name=Cw_trimd0 value="\{1*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1600 1160 0 0 {name=Cw_trimb1 value="\{2*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1600 1320 0 0 {name=Cw_trimd1 value="\{2*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1840 1160 0 0 {name=Cw_trimb2 value="\{4*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1840 1320 0 0 {name=Cw_trimd2 value="\{4*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2080 1160 0 0 {name=Cw_trimb3 value="\{8*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2080 1320 0 0 {name=Cw_trimd3 value="\{8*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2320 1160 0 0 {name=Cw_trimb4 value="\{16*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2320 1320 0 0 {name=Cw_trimd4 value="\{16*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2560 1160 0 0 {name=Cw_trimb5 value="\{32*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2560 1320 0 0 {name=Cw_trimd5 value="\{32*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2800 1160 0 0 {name=Cw_trimb6 value="\{64*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2800 1320 0 0 {name=Cw_trimd6 value="\{64*0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/nfet.sym} 620 730 0 0 {name=Msp0 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 860 730 0 1 {name=Msq0 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 620 1030 0 0 {name=Msp1 model=nmos_lvt l=20n nfin=1 m=2}
C {symbols/nfet.sym} 860 1030 0 1 {name=Msq1 model=nmos_lvt l=20n nfin=1 m=2}
C {symbols/nfet.sym} 620 1330 0 0 {name=Msp2 model=nmos_lvt l=20n nfin=1 m=4}
C {symbols/nfet.sym} 860 1330 0 1 {name=Msq2 model=nmos_lvt l=20n nfin=1 m=4}
C {symbols/nfet.sym} 620 1630 0 0 {name=Msp3 model=nmos_lvt l=20n nfin=1 m=8}
C {symbols/nfet.sym} 860 1630 0 1 {name=Msq3 model=nmos_lvt l=20n nfin=1 m=8}
C {symbols/nfet.sym} 620 1930 0 0 {name=Msp4 model=nmos_lvt l=20n nfin=1 m=16}
C {symbols/nfet.sym} 860 1930 0 1 {name=Msq4 model=nmos_lvt l=20n nfin=1 m=16}
C {symbols/nfet.sym} 620 2230 0 0 {name=Msp5 model=nmos_lvt l=20n nfin=1 m=32}
C {symbols/nfet.sym} 860 2230 0 1 {name=Msq5 model=nmos_lvt l=20n nfin=1 m=32}
C {symbols/nfet.sym} 620 2530 0 0 {name=Msp6 model=nmos_lvt l=20n nfin=1 m=64}
C {symbols/nfet.sym} 860 2530 0 1 {name=Msq6 model=nmos_lvt l=20n nfin=1 m=64}
C {capa.sym} 740 860 0 0 {name=Ct0 value="\{1*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 1160 0 0 {name=Ct1 value="\{2*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 1460 0 0 {name=Ct2 value="\{4*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 1760 0 0 {name=Ct3 value="\{8*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 2060 0 0 {name=Ct4 value="\{16*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 2360 0 0 {name=Ct5 value="\{32*0.2f*cap_scale\}" m=1}
C {capa.sym} 740 2660 0 0 {name=Ct6 value="\{64*0.2f*cap_scale\}" m=1}
C {capa.sym} 1360 1480 0 0 {name=Cw_c0 value="\{1*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1600 1480 0 0 {name=Cw_c1 value="\{2*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1840 1480 0 0 {name=Cw_c2 value="\{4*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2080 1480 0 0 {name=Cw_c3 value="\{8*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2320 1480 0 0 {name=Cw_c4 value="\{16*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2560 1480 0 0 {name=Cw_c5 value="\{32*0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2800 1480 0 0 {name=Cw_c6 value="\{64*0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/pfet.sym} 1560 -260 0 0 {name=Mbp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1560 -140 0 0 {name=Mbn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1560 20 0 0 {name=Mbp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1560 140 0 0 {name=Mbn2 model=nmos_lvt l=20n nfin=1 m=1}
C {capa.sym} 1360 1000 0 0 {name=Cw_setb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1560 1000 0 0 {name=Cw_rstb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/pfet.sym} 1960 -260 0 0 {name=Mhp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 2140 -260 0 0 {name=Mhp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1960 -140 0 0 {name=Mhn1 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1960 -40 0 0 {name=Mhn2 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 2400 -260 0 0 {name=Mkp1 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 2580 -260 0 0 {name=Mkp2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 2760 -260 0 0 {name=Mkp3 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2400 -140 0 0 {name=Mkn1 model=nmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 2400 -40 0 0 {name=Mkn2 model=nmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 2400 60 0 0 {name=Mkn3 model=nmos_lvt l=20n nfin=3 m=1}
C {capa.sym} 1760 1000 0 0 {name=Cw_hq value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1960 1000 0 0 {name=Cw_hqb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2160 1000 0 0 {name=Cw_hn1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2360 1000 0 0 {name=Cw_kn1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 2560 1000 0 0 {name=Cw_kn2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {symbols/pfet.sym} 3080 0 0 0 {name=Mop model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 3080 120 0 0 {name=Mon model=nmos_lvt l=20n nfin=2 m=1}
