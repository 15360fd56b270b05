v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable and leg gates} -20 -120 0 0 0.2 0.2 {}
T {rcal branch gate, en and not sel0} 940 -120 0 0 0.2 0.2 {}
T {pull-down branch gate, en and sel0} 1340 -120 0 0 0.2 0.2 {}
T {chain switches, one each side of the tap so that both sit near vdrv/2 and match
1600 fins, about 4 ohm at tt, keep their difference under 0.2 ohm} 1840 -200 0 0 0.2 0.2 {}
T {divider switches, likewise each side of its taps, small against 4 kohm} 1840 300 0 0 0.2 0.2 {}
T {vdd divider for the ready check, taps at 13*vdd/32 and vdd/4
64k in all keeps the end switches under 1% of it and the current near 11 uA
the top tap sits below 7*vdd/16 because a vref tied to vdd leaves the pass device in dropout
under the calibration load (VDRV only 560 mV at ss), and that must still fail the check} 2620 -200 0 0 0.2 0.2 {}
T {both taps held against
comparator kickback
like the other sources} 3200 80 0 0 0.2 0.2 {}
T {input select, one gate of each kind on inp and on inn} -20 860 0 0 0.2 0.2 {}
T {select a} 400 920 0 0 0.2 0.2 {}
T {select b} 1120 920 0 0 0.2 0.2 {}
T {select c} 1840 920 0 0 0.2 0.2 {}
T {select d} 400 1480 0 0 0.2 0.2 {}
T {select e} 1120 1480 0 0 0.2 0.2 {}
T {select f} 1840 1480 0 0 0.2 0.2 {}
T {input gates pass only the comparator's gate charge, so 4 fins suffice
a  tap to inp, div to inn
b  div to inp, tap to inn
c  dhi to inp, dlo to inn
d  dlo to inp, dhi to inn
e  div to inp, qlo to inn
f  qhi to inp, div to inn} 2720 860 0 0 0.2 0.2 {}
T {a} 2680 1110 0 0 0.3 0.3 {}
T {b} 2680 1270 0 0 0.3 0.3 {}
T {c} 2680 1430 0 0 0.3 0.3 {}
T {d} 2680 1590 0 0 0.3 0.3 {}
T {e} 2680 1750 0 0 0.3 0.3 {}
T {f} 2680 1910 0 0 0.3 0.3 {}
T {wire loads} -20 2160 0 0 0.2 0.2 {}
N -300 60 -40 60 {lab=cal_en}
N -300 360 -40 360 {lab=cal_sel0}
N -300 1060 -40 1060 {lab=cal_sel1}
N -300 1360 -40 1360 {lab=cal_sel2}
N 20 -30 20 -50 {lab=vdd}
N 20 0 40 0 {lab=vdd}
N 20 150 20 170 {lab=vss}
N 20 120 40 120 {lab=vss}
N 20 30 20 60 {lab=enb}
N 20 60 20 90 {lab=enb}
N 20 60 120 60 {lab=enb}
N -20 0 -20 60 {lab=cal_en}
N -20 60 -20 120 {lab=cal_en}
N -40 60 -20 60 {lab=cal_en}
N 300 -30 300 -50 {lab=vdd}
N 300 0 320 0 {lab=vdd}
N 300 150 300 170 {lab=vss}
N 300 120 320 120 {lab=vss}
N 300 30 300 60 {lab=en}
N 300 60 300 90 {lab=en}
N 300 60 400 60 {lab=en}
N 260 0 260 60 {lab=enb}
N 260 60 260 120 {lab=enb}
N 240 60 260 60 {lab=enb}
N 580 -30 580 -50 {lab=vdd}
N 580 0 600 0 {lab=vdd}
N 580 150 580 170 {lab=vss}
N 580 120 600 120 {lab=vss}
N 580 30 580 60 {lab=gu}
N 580 60 580 90 {lab=gu}
N 580 60 700 60 {lab=gu}
N 540 0 540 60 {lab=en}
N 540 60 540 120 {lab=en}
N 520 60 540 60 {lab=en}
N 20 270 20 250 {lab=vdd}
N 20 300 40 300 {lab=vdd}
N 20 450 20 470 {lab=vss}
N 20 420 40 420 {lab=vss}
N 20 330 20 360 {lab=s0b}
N 20 360 20 390 {lab=s0b}
N 20 360 120 360 {lab=s0b}
N -20 300 -20 360 {lab=cal_sel0}
N -20 360 -20 420 {lab=cal_sel0}
N -40 360 -20 360 {lab=cal_sel0}
N 980 0 960 0 {lab=enb}
N 1020 0 1040 0 {lab=vdd}
N 1020 -30 1020 -50 {lab=vdd}
N 1020 30 1020 50 {lab=rn1}
N 980 100 960 100 {lab=cal_sel0}
N 1020 100 1040 100 {lab=vdd}
N 1020 50 1020 70 {lab=rn1}
N 1020 130 1020 160 {lab=selr}
N 980 220 960 220 {lab=enb}
N 1020 250 1020 270 {lab=vss}
N 1020 220 1040 220 {lab=vss}
N 1020 160 1020 190 {lab=selr}
N 1160 220 1140 220 {lab=cal_sel0}
N 1200 250 1200 270 {lab=vss}
N 1200 220 1220 220 {lab=vss}
N 1200 160 1200 190 {lab=selr}
N 1020 160 1200 160 {lab=selr}
N 1200 160 1260 160 {lab=selr}
N 1380 0 1360 0 {lab=enb}
N 1420 0 1440 0 {lab=vdd}
N 1420 -30 1420 -50 {lab=vdd}
N 1420 30 1420 50 {lab=dn1}
N 1380 100 1360 100 {lab=s0b}
N 1420 100 1440 100 {lab=vdd}
N 1420 50 1420 70 {lab=dn1}
N 1420 130 1420 160 {lab=gd}
N 1380 220 1360 220 {lab=enb}
N 1420 250 1420 270 {lab=vss}
N 1420 220 1440 220 {lab=vss}
N 1420 160 1420 190 {lab=gd}
N 1560 220 1540 220 {lab=s0b}
N 1600 250 1600 270 {lab=vss}
N 1600 220 1620 220 {lab=vss}
N 1600 160 1600 190 {lab=gd}
N 1420 160 1600 160 {lab=gd}
N 1600 160 1680 160 {lab=gd}
N 1680 160 1740 160 {lab=gd}
N 1820 -100 1920 -100 {lab=top}
N 1880 -40 1860 -40 {lab=en}
N 1920 -40 1940 -40 {lab=vss}
N 1920 -100 1920 -70 {lab=top}
N 1920 -10 1920 40 {lab=tap}
N 1920 40 1920 80 {lab=tap}
N 1920 40 2020 40 {lab=tap}
N 2020 40 2100 40 {lab=tap}
N 2100 40 2100 80 {lab=tap}
N 1920 40 1820 40 {lab=tap}
N 1880 110 1860 110 {lab=selr}
N 1920 110 1940 110 {lab=vss}
N 2140 110 2160 110 {lab=gd}
N 2100 110 2080 110 {lab=vss}
N 1920 140 1920 200 {lab=botr}
N 2100 140 2100 200 {lab=botd}
N 1820 380 1920 380 {lab=divh}
N 1920 380 1920 410 {lab=divh}
N 1880 440 1860 440 {lab=en}
N 1920 440 1940 440 {lab=vss}
N 1920 470 1920 520 {lab=dhi}
N 2060 380 2160 380 {lab=dlo}
N 2160 380 2160 410 {lab=dlo}
N 2120 440 2100 440 {lab=en}
N 2160 440 2180 440 {lab=vss}
N 2160 470 2160 520 {lab=divl}
N 2680 -60 2660 -60 {lab=enb}
N 2720 -90 2720 -110 {lab=vdd}
N 2720 -60 2740 -60 {lab=vdd}
N 2720 -30 2720 0 {lab=vt}
N 2720 0 2720 20 {lab=vt}
N 2720 80 2720 100 {lab=qhi}
N 2720 160 2720 180 {lab=qlo}
N 2720 240 2720 260 {lab=vb}
N 2720 260 2720 290 {lab=vb}
N 2680 320 2660 320 {lab=en}
N 2720 350 2720 370 {lab=vss}
N 2720 320 2740 320 {lab=vss}
N 2720 100 2900 100 {lab=qhi}
N 2900 100 3000 100 {lab=qhi}
N 2720 180 2800 180 {lab=qlo}
N 2800 180 2800 260 {lab=qlo}
N 2800 260 3100 260 {lab=qlo}
N 3100 260 3140 260 {lab=qlo}
N 2900 100 2900 130 {lab=qhi}
N 2900 190 2900 210 {lab=vss}
N 3100 260 3100 290 {lab=qlo}
N 3100 350 3100 370 {lab=vss}
N 20 970 20 950 {lab=vdd}
N 20 1000 40 1000 {lab=vdd}
N 20 1150 20 1170 {lab=vss}
N 20 1120 40 1120 {lab=vss}
N 20 1030 20 1060 {lab=s1b}
N 20 1060 20 1090 {lab=s1b}
N 20 1060 120 1060 {lab=s1b}
N -20 1000 -20 1060 {lab=cal_sel1}
N -20 1060 -20 1120 {lab=cal_sel1}
N -40 1060 -20 1060 {lab=cal_sel1}
N 20 1270 20 1250 {lab=vdd}
N 20 1300 40 1300 {lab=vdd}
N 20 1450 20 1470 {lab=vss}
N 20 1420 40 1420 {lab=vss}
N 20 1330 20 1360 {lab=s2b}
N 20 1360 20 1390 {lab=s2b}
N 20 1360 120 1360 {lab=s2b}
N -20 1300 -20 1360 {lab=cal_sel2}
N -20 1360 -20 1420 {lab=cal_sel2}
N -40 1360 -20 1360 {lab=cal_sel2}
N 400 1000 380 1000 {lab=cal_sel2}
N 440 1000 460 1000 {lab=vdd}
N 440 970 440 950 {lab=vdd}
N 440 1030 440 1050 {lab=ap1}
N 400 1100 380 1100 {lab=cal_sel1}
N 440 1100 460 1100 {lab=vdd}
N 440 1050 440 1070 {lab=ap1}
N 440 1130 440 1160 {lab=sa}
N 400 1220 380 1220 {lab=cal_sel1}
N 440 1250 440 1270 {lab=vss}
N 440 1220 460 1220 {lab=vss}
N 440 1160 440 1190 {lab=sa}
N 580 1220 560 1220 {lab=cal_sel2}
N 620 1250 620 1270 {lab=vss}
N 620 1220 640 1220 {lab=vss}
N 620 1160 620 1190 {lab=sa}
N 440 1160 620 1160 {lab=sa}
N 620 1160 680 1160 {lab=sa}
N 780 1070 780 1050 {lab=vdd}
N 780 1100 800 1100 {lab=vdd}
N 780 1250 780 1270 {lab=vss}
N 780 1220 800 1220 {lab=vss}
N 780 1130 780 1160 {lab=sab}
N 780 1160 780 1190 {lab=sab}
N 780 1160 840 1160 {lab=sab}
N 740 1100 740 1160 {lab=sa}
N 740 1160 740 1220 {lab=sa}
N 720 1160 740 1160 {lab=sa}
N 680 1160 720 1160 {lab=sa}
N 1120 1000 1100 1000 {lab=cal_sel2}
N 1160 1000 1180 1000 {lab=vdd}
N 1160 970 1160 950 {lab=vdd}
N 1160 1030 1160 1050 {lab=bp1}
N 1120 1100 1100 1100 {lab=s1b}
N 1160 1100 1180 1100 {lab=vdd}
N 1160 1050 1160 1070 {lab=bp1}
N 1160 1130 1160 1160 {lab=sb}
N 1120 1220 1100 1220 {lab=s1b}
N 1160 1250 1160 1270 {lab=vss}
N 1160 1220 1180 1220 {lab=vss}
N 1160 1160 1160 1190 {lab=sb}
N 1300 1220 1280 1220 {lab=cal_sel2}
N 1340 1250 1340 1270 {lab=vss}
N 1340 1220 1360 1220 {lab=vss}
N 1340 1160 1340 1190 {lab=sb}
N 1160 1160 1340 1160 {lab=sb}
N 1340 1160 1400 1160 {lab=sb}
N 1500 1070 1500 1050 {lab=vdd}
N 1500 1100 1520 1100 {lab=vdd}
N 1500 1250 1500 1270 {lab=vss}
N 1500 1220 1520 1220 {lab=vss}
N 1500 1130 1500 1160 {lab=sbb}
N 1500 1160 1500 1190 {lab=sbb}
N 1500 1160 1560 1160 {lab=sbb}
N 1460 1100 1460 1160 {lab=sb}
N 1460 1160 1460 1220 {lab=sb}
N 1440 1160 1460 1160 {lab=sb}
N 1400 1160 1440 1160 {lab=sb}
N 1840 1000 1820 1000 {lab=cal_sel0}
N 1880 1000 1900 1000 {lab=vdd}
N 1880 970 1880 950 {lab=vdd}
N 1880 1030 1880 1050 {lab=cp2}
N 1840 1100 1820 1100 {lab=s2b}
N 1880 1100 1900 1100 {lab=vdd}
N 1880 1050 1880 1070 {lab=cp2}
N 1880 1130 1880 1150 {lab=cp1}
N 1840 1200 1820 1200 {lab=cal_sel1}
N 1880 1200 1900 1200 {lab=vdd}
N 1880 1150 1880 1170 {lab=cp1}
N 1880 1230 1880 1260 {lab=sc}
N 1840 1320 1820 1320 {lab=cal_sel1}
N 1880 1350 1880 1370 {lab=vss}
N 1880 1320 1900 1320 {lab=vss}
N 1880 1260 1880 1290 {lab=sc}
N 2020 1320 2000 1320 {lab=s2b}
N 2060 1350 2060 1370 {lab=vss}
N 2060 1320 2080 1320 {lab=vss}
N 2060 1260 2060 1290 {lab=sc}
N 2200 1320 2180 1320 {lab=cal_sel0}
N 2240 1350 2240 1370 {lab=vss}
N 2240 1320 2260 1320 {lab=vss}
N 2240 1260 2240 1290 {lab=sc}
N 1880 1260 2060 1260 {lab=sc}
N 2060 1260 2240 1260 {lab=sc}
N 2240 1260 2300 1260 {lab=sc}
N 2400 1170 2400 1150 {lab=vdd}
N 2400 1200 2420 1200 {lab=vdd}
N 2400 1350 2400 1370 {lab=vss}
N 2400 1320 2420 1320 {lab=vss}
N 2400 1230 2400 1260 {lab=scb}
N 2400 1260 2400 1290 {lab=scb}
N 2400 1260 2460 1260 {lab=scb}
N 2360 1200 2360 1260 {lab=sc}
N 2360 1260 2360 1320 {lab=sc}
N 2340 1260 2360 1260 {lab=sc}
N 2300 1260 2340 1260 {lab=sc}
N 400 1560 380 1560 {lab=cal_sel0}
N 440 1560 460 1560 {lab=vdd}
N 440 1530 440 1510 {lab=vdd}
N 440 1590 440 1610 {lab=dp2}
N 400 1660 380 1660 {lab=s2b}
N 440 1660 460 1660 {lab=vdd}
N 440 1610 440 1630 {lab=dp2}
N 440 1690 440 1710 {lab=dp1}
N 400 1760 380 1760 {lab=s1b}
N 440 1760 460 1760 {lab=vdd}
N 440 1710 440 1730 {lab=dp1}
N 440 1790 440 1820 {lab=sd}
N 400 1880 380 1880 {lab=s1b}
N 440 1910 440 1930 {lab=vss}
N 440 1880 460 1880 {lab=vss}
N 440 1820 440 1850 {lab=sd}
N 580 1880 560 1880 {lab=s2b}
N 620 1910 620 1930 {lab=vss}
N 620 1880 640 1880 {lab=vss}
N 620 1820 620 1850 {lab=sd}
N 760 1880 740 1880 {lab=cal_sel0}
N 800 1910 800 1930 {lab=vss}
N 800 1880 820 1880 {lab=vss}
N 800 1820 800 1850 {lab=sd}
N 440 1820 620 1820 {lab=sd}
N 620 1820 800 1820 {lab=sd}
N 800 1820 860 1820 {lab=sd}
N 960 1730 960 1710 {lab=vdd}
N 960 1760 980 1760 {lab=vdd}
N 960 1910 960 1930 {lab=vss}
N 960 1880 980 1880 {lab=vss}
N 960 1790 960 1820 {lab=sdb}
N 960 1820 960 1850 {lab=sdb}
N 960 1820 1020 1820 {lab=sdb}
N 920 1760 920 1820 {lab=sd}
N 920 1820 920 1880 {lab=sd}
N 900 1820 920 1820 {lab=sd}
N 860 1820 900 1820 {lab=sd}
N 1120 1560 1100 1560 {lab=s0b}
N 1160 1560 1180 1560 {lab=vdd}
N 1160 1530 1160 1510 {lab=vdd}
N 1160 1590 1160 1610 {lab=ep2}
N 1120 1660 1100 1660 {lab=s2b}
N 1160 1660 1180 1660 {lab=vdd}
N 1160 1610 1160 1630 {lab=ep2}
N 1160 1690 1160 1710 {lab=ep1}
N 1120 1760 1100 1760 {lab=cal_sel1}
N 1160 1760 1180 1760 {lab=vdd}
N 1160 1710 1160 1730 {lab=ep1}
N 1160 1790 1160 1820 {lab=se}
N 1120 1880 1100 1880 {lab=cal_sel1}
N 1160 1910 1160 1930 {lab=vss}
N 1160 1880 1180 1880 {lab=vss}
N 1160 1820 1160 1850 {lab=se}
N 1300 1880 1280 1880 {lab=s2b}
N 1340 1910 1340 1930 {lab=vss}
N 1340 1880 1360 1880 {lab=vss}
N 1340 1820 1340 1850 {lab=se}
N 1480 1880 1460 1880 {lab=s0b}
N 1520 1910 1520 1930 {lab=vss}
N 1520 1880 1540 1880 {lab=vss}
N 1520 1820 1520 1850 {lab=se}
N 1160 1820 1340 1820 {lab=se}
N 1340 1820 1520 1820 {lab=se}
N 1520 1820 1580 1820 {lab=se}
N 1680 1730 1680 1710 {lab=vdd}
N 1680 1760 1700 1760 {lab=vdd}
N 1680 1910 1680 1930 {lab=vss}
N 1680 1880 1700 1880 {lab=vss}
N 1680 1790 1680 1820 {lab=seb}
N 1680 1820 1680 1850 {lab=seb}
N 1680 1820 1740 1820 {lab=seb}
N 1640 1760 1640 1820 {lab=se}
N 1640 1820 1640 1880 {lab=se}
N 1620 1820 1640 1820 {lab=se}
N 1580 1820 1620 1820 {lab=se}
N 1840 1560 1820 1560 {lab=s0b}
N 1880 1560 1900 1560 {lab=vdd}
N 1880 1530 1880 1510 {lab=vdd}
N 1880 1590 1880 1610 {lab=fp2}
N 1840 1660 1820 1660 {lab=s2b}
N 1880 1660 1900 1660 {lab=vdd}
N 1880 1610 1880 1630 {lab=fp2}
N 1880 1690 1880 1710 {lab=fp1}
N 1840 1760 1820 1760 {lab=s1b}
N 1880 1760 1900 1760 {lab=vdd}
N 1880 1710 1880 1730 {lab=fp1}
N 1880 1790 1880 1820 {lab=sf}
N 1840 1880 1820 1880 {lab=s1b}
N 1880 1910 1880 1930 {lab=vss}
N 1880 1880 1900 1880 {lab=vss}
N 1880 1820 1880 1850 {lab=sf}
N 2020 1880 2000 1880 {lab=s2b}
N 2060 1910 2060 1930 {lab=vss}
N 2060 1880 2080 1880 {lab=vss}
N 2060 1820 2060 1850 {lab=sf}
N 2200 1880 2180 1880 {lab=s0b}
N 2240 1910 2240 1930 {lab=vss}
N 2240 1880 2260 1880 {lab=vss}
N 2240 1820 2240 1850 {lab=sf}
N 1880 1820 2060 1820 {lab=sf}
N 2060 1820 2240 1820 {lab=sf}
N 2240 1820 2300 1820 {lab=sf}
N 2400 1730 2400 1710 {lab=vdd}
N 2400 1760 2420 1760 {lab=vdd}
N 2400 1910 2400 1930 {lab=vss}
N 2400 1880 2420 1880 {lab=vss}
N 2400 1790 2400 1820 {lab=sfb}
N 2400 1820 2400 1850 {lab=sfb}
N 2400 1820 2460 1820 {lab=sfb}
N 2360 1760 2360 1820 {lab=sf}
N 2360 1820 2360 1880 {lab=sf}
N 2340 1820 2360 1820 {lab=sf}
N 2300 1820 2340 1820 {lab=sf}
N 2820 1090 2820 1070 {lab=tap}
N 2780 1120 2760 1120 {lab=sa}
N 2820 1150 2820 1170 {lab=inp}
N 2820 1120 2840 1120 {lab=vss}
N 2960 1090 2960 1070 {lab=inp}
N 3000 1120 3020 1120 {lab=sab}
N 2960 1150 2960 1170 {lab=tap}
N 2960 1120 2940 1120 {lab=vdd}
N 3240 1090 3240 1070 {lab=div}
N 3200 1120 3180 1120 {lab=sa}
N 3240 1150 3240 1170 {lab=inn}
N 3240 1120 3260 1120 {lab=vss}
N 3380 1090 3380 1070 {lab=inn}
N 3420 1120 3440 1120 {lab=sab}
N 3380 1150 3380 1170 {lab=div}
N 3380 1120 3360 1120 {lab=vdd}
N 2820 1250 2820 1230 {lab=div}
N 2780 1280 2760 1280 {lab=sb}
N 2820 1310 2820 1330 {lab=inp}
N 2820 1280 2840 1280 {lab=vss}
N 2960 1250 2960 1230 {lab=inp}
N 3000 1280 3020 1280 {lab=sbb}
N 2960 1310 2960 1330 {lab=div}
N 2960 1280 2940 1280 {lab=vdd}
N 3240 1250 3240 1230 {lab=tap}
N 3200 1280 3180 1280 {lab=sb}
N 3240 1310 3240 1330 {lab=inn}
N 3240 1280 3260 1280 {lab=vss}
N 3380 1250 3380 1230 {lab=inn}
N 3420 1280 3440 1280 {lab=sbb}
N 3380 1310 3380 1330 {lab=tap}
N 3380 1280 3360 1280 {lab=vdd}
N 2820 1410 2820 1390 {lab=dhi}
N 2780 1440 2760 1440 {lab=sc}
N 2820 1470 2820 1490 {lab=inp}
N 2820 1440 2840 1440 {lab=vss}
N 2960 1410 2960 1390 {lab=inp}
N 3000 1440 3020 1440 {lab=scb}
N 2960 1470 2960 1490 {lab=dhi}
N 2960 1440 2940 1440 {lab=vdd}
N 3240 1410 3240 1390 {lab=dlo}
N 3200 1440 3180 1440 {lab=sc}
N 3240 1470 3240 1490 {lab=inn}
N 3240 1440 3260 1440 {lab=vss}
N 3380 1410 3380 1390 {lab=inn}
N 3420 1440 3440 1440 {lab=scb}
N 3380 1470 3380 1490 {lab=dlo}
N 3380 1440 3360 1440 {lab=vdd}
N 2820 1570 2820 1550 {lab=dlo}
N 2780 1600 2760 1600 {lab=sd}
N 2820 1630 2820 1650 {lab=inp}
N 2820 1600 2840 1600 {lab=vss}
N 2960 1570 2960 1550 {lab=inp}
N 3000 1600 3020 1600 {lab=sdb}
N 2960 1630 2960 1650 {lab=dlo}
N 2960 1600 2940 1600 {lab=vdd}
N 3240 1570 3240 1550 {lab=dhi}
N 3200 1600 3180 1600 {lab=sd}
N 3240 1630 3240 1650 {lab=inn}
N 3240 1600 3260 1600 {lab=vss}
N 3380 1570 3380 1550 {lab=inn}
N 3420 1600 3440 1600 {lab=sdb}
N 3380 1630 3380 1650 {lab=dhi}
N 3380 1600 3360 1600 {lab=vdd}
N 2820 1730 2820 1710 {lab=div}
N 2780 1760 2760 1760 {lab=se}
N 2820 1790 2820 1810 {lab=inp}
N 2820 1760 2840 1760 {lab=vss}
N 2960 1730 2960 1710 {lab=inp}
N 3000 1760 3020 1760 {lab=seb}
N 2960 1790 2960 1810 {lab=div}
N 2960 1760 2940 1760 {lab=vdd}
N 3240 1730 3240 1710 {lab=qlo}
N 3200 1760 3180 1760 {lab=se}
N 3240 1790 3240 1810 {lab=inn}
N 3240 1760 3260 1760 {lab=vss}
N 3380 1730 3380 1710 {lab=inn}
N 3420 1760 3440 1760 {lab=seb}
N 3380 1790 3380 1810 {lab=qlo}
N 3380 1760 3360 1760 {lab=vdd}
N 2820 1890 2820 1870 {lab=qhi}
N 2780 1920 2760 1920 {lab=sf}
N 2820 1950 2820 1970 {lab=inp}
N 2820 1920 2840 1920 {lab=vss}
N 2960 1890 2960 1870 {lab=inp}
N 3000 1920 3020 1920 {lab=sfb}
N 2960 1950 2960 1970 {lab=qhi}
N 2960 1920 2940 1920 {lab=vdd}
N 3240 1890 3240 1870 {lab=div}
N 3200 1920 3180 1920 {lab=sf}
N 3240 1950 3240 1970 {lab=inn}
N 3240 1920 3260 1920 {lab=vss}
N 3380 1890 3380 1870 {lab=inn}
N 3420 1920 3440 1920 {lab=sfb}
N 3380 1950 3380 1970 {lab=div}
N 3380 1920 3360 1920 {lab=vdd}
N 0 2230 0 2210 {lab=enb}
N 0 2290 0 2310 {lab=vss}
N 180 2230 180 2210 {lab=en}
N 180 2290 180 2310 {lab=vss}
N 360 2230 360 2210 {lab=s0b}
N 360 2290 360 2310 {lab=vss}
N 540 2230 540 2210 {lab=selr}
N 540 2290 540 2310 {lab=vss}
N 720 2230 720 2210 {lab=rn1}
N 720 2290 720 2310 {lab=vss}
N 900 2230 900 2210 {lab=dn1}
N 900 2290 900 2310 {lab=vss}
N 1080 2230 1080 2210 {lab=s1b}
N 1080 2290 1080 2310 {lab=vss}
N 1260 2230 1260 2210 {lab=s2b}
N 1260 2290 1260 2310 {lab=vss}
N 1440 2230 1440 2210 {lab=sa}
N 1440 2290 1440 2310 {lab=vss}
N 1620 2230 1620 2210 {lab=sab}
N 1620 2290 1620 2310 {lab=vss}
N 1800 2230 1800 2210 {lab=ap1}
N 1800 2290 1800 2310 {lab=vss}
N 1980 2230 1980 2210 {lab=sb}
N 1980 2290 1980 2310 {lab=vss}
N 0 2390 0 2370 {lab=sbb}
N 0 2450 0 2470 {lab=vss}
N 180 2390 180 2370 {lab=bp1}
N 180 2450 180 2470 {lab=vss}
N 360 2390 360 2370 {lab=sc}
N 360 2450 360 2470 {lab=vss}
N 540 2390 540 2370 {lab=scb}
N 540 2450 540 2470 {lab=vss}
N 720 2390 720 2370 {lab=cp1}
N 720 2450 720 2470 {lab=vss}
N 900 2390 900 2370 {lab=sd}
N 900 2450 900 2470 {lab=vss}
N 1080 2390 1080 2370 {lab=sdb}
N 1080 2450 1080 2470 {lab=vss}
N 1260 2390 1260 2370 {lab=dp1}
N 1260 2450 1260 2470 {lab=vss}
N 1440 2390 1440 2370 {lab=cp2}
N 1440 2450 1440 2470 {lab=vss}
N 1620 2390 1620 2370 {lab=dp2}
N 1620 2450 1620 2470 {lab=vss}
N 1800 2390 1800 2370 {lab=se}
N 1800 2450 1800 2470 {lab=vss}
N 1980 2390 1980 2370 {lab=seb}
N 1980 2450 1980 2470 {lab=vss}
N 0 2550 0 2530 {lab=ep1}
N 0 2610 0 2630 {lab=vss}
N 180 2550 180 2530 {lab=ep2}
N 180 2610 180 2630 {lab=vss}
N 360 2550 360 2530 {lab=sf}
N 360 2610 360 2630 {lab=vss}
N 540 2550 540 2530 {lab=sfb}
N 540 2610 540 2630 {lab=vss}
N 720 2550 720 2530 {lab=fp1}
N 720 2610 720 2630 {lab=vss}
N 900 2550 900 2530 {lab=fp2}
N 900 2610 900 2630 {lab=vss}
N 1080 2550 1080 2530 {lab=vt}
N 1080 2610 1080 2630 {lab=vss}
N 1260 2550 1260 2530 {lab=qhi}
N 1260 2610 1260 2630 {lab=vss}
N 1440 2550 1440 2530 {lab=qlo}
N 1440 2610 1440 2630 {lab=vss}
N 1620 2550 1620 2530 {lab=vb}
N 1620 2610 1620 2630 {lab=vss}
C {iopin.sym} -300 60 0 1 {name=p3 lab=cal_en}
C {iopin.sym} -300 360 0 1 {name=p4 lab=cal_sel0}
C {iopin.sym} -300 1060 0 1 {name=p5 lab=cal_sel1}
C {iopin.sym} -300 1360 0 1 {name=p6 lab=cal_sel2}
C {iopin.sym} 1820 -100 0 1 {name=p9 lab=top}
C {iopin.sym} 1820 40 0 1 {name=p10 lab=tap}
C {iopin.sym} 1920 200 0 1 {name=p11 lab=botr}
C {iopin.sym} 2100 200 0 0 {name=p12 lab=botd}
C {iopin.sym} 1820 380 0 1 {name=p13 lab=divh}
C {iopin.sym} 1920 520 0 1 {name=p14 lab=dhi}
C {iopin.sym} 2600 1060 0 1 {name=p19 lab=div}
C {iopin.sym} 2060 380 0 1 {name=p15 lab=dlo}
C {iopin.sym} 2160 520 0 0 {name=p16 lab=divl}
C {iopin.sym} 2600 1000 0 1 {name=p17 lab=inp}
C {iopin.sym} 2600 1030 0 1 {name=p18 lab=inn}
C {iopin.sym} 780 60 0 0 {name=p7 lab=gu}
C {iopin.sym} 1740 160 0 0 {name=p8 lab=gd}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 20 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 40 120 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 300 -50 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 170 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 400 60 0 1 {name=l10 lab=en}
C {lab_pin.sym} 240 60 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 580 -50 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 600 0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 170 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 600 120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 700 60 0 1 {name=l16 lab=gu}
C {lab_pin.sym} 520 60 0 0 {name=l17 lab=en}
C {lab_pin.sym} 20 250 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 40 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 40 420 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 120 360 0 1 {name=l22 lab=s0b}
C {lab_pin.sym} 960 0 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 1040 0 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1020 -50 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 960 100 0 0 {name=l26 lab=cal_sel0}
C {lab_pin.sym} 1040 100 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 50 0 0 {name=l28 lab=rn1}
C {lab_pin.sym} 960 220 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 1020 270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1040 220 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1140 220 0 0 {name=l32 lab=cal_sel0}
C {lab_pin.sym} 1200 270 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1220 220 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1260 160 0 1 {name=l35 lab=selr}
C {lab_pin.sym} 1360 0 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 1440 0 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1420 -50 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1360 100 0 0 {name=l39 lab=s0b}
C {lab_pin.sym} 1440 100 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1420 50 0 0 {name=l41 lab=dn1}
C {lab_pin.sym} 1360 220 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1420 270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1440 220 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1540 220 0 0 {name=l45 lab=s0b}
C {lab_pin.sym} 1600 270 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1620 220 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1680 160 0 1 {name=l48 lab=gd}
C {lab_pin.sym} 1860 -40 0 0 {name=l49 lab=en}
C {lab_pin.sym} 1940 -40 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2020 40 0 1 {name=l51 lab=tap}
C {lab_pin.sym} 1860 110 0 0 {name=l52 lab=selr}
C {lab_pin.sym} 1940 110 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2160 110 0 1 {name=l54 lab=gd}
C {lab_pin.sym} 2080 110 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1860 440 0 0 {name=l56 lab=en}
C {lab_pin.sym} 1940 440 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2100 440 0 0 {name=l58 lab=en}
C {lab_pin.sym} 2180 440 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2660 -60 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 2720 -110 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2740 -60 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2720 0 0 0 {name=l63 lab=vt}
C {lab_pin.sym} 2720 260 0 0 {name=l64 lab=vb}
C {lab_pin.sym} 2660 320 0 0 {name=l65 lab=en}
C {lab_pin.sym} 2720 370 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2740 320 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3000 100 0 1 {name=l68 lab=qhi}
C {lab_pin.sym} 3140 260 0 1 {name=l69 lab=qlo}
C {lab_pin.sym} 2900 210 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 3100 370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 950 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 40 1000 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 40 1120 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 120 1060 0 1 {name=l76 lab=s1b}
C {lab_pin.sym} 20 1250 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 40 1300 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 40 1420 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 120 1360 0 1 {name=l81 lab=s2b}
C {lab_pin.sym} 380 1000 0 0 {name=l82 lab=cal_sel2}
C {lab_pin.sym} 460 1000 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 440 950 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 380 1100 0 0 {name=l85 lab=cal_sel1}
C {lab_pin.sym} 460 1100 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 440 1050 0 0 {name=l87 lab=ap1}
C {lab_pin.sym} 380 1220 0 0 {name=l88 lab=cal_sel1}
C {lab_pin.sym} 440 1270 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 460 1220 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 560 1220 0 0 {name=l91 lab=cal_sel2}
C {lab_pin.sym} 620 1270 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 640 1220 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 680 1160 0 1 {name=l94 lab=sa}
C {lab_pin.sym} 780 1050 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 800 1100 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 780 1270 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 800 1220 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 840 1160 0 1 {name=l99 lab=sab}
C {lab_pin.sym} 1100 1000 0 0 {name=l100 lab=cal_sel2}
C {lab_pin.sym} 1180 1000 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1160 950 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1100 1100 0 0 {name=l103 lab=s1b}
C {lab_pin.sym} 1180 1100 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1160 1050 0 0 {name=l105 lab=bp1}
C {lab_pin.sym} 1100 1220 0 0 {name=l106 lab=s1b}
C {lab_pin.sym} 1160 1270 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1180 1220 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 1280 1220 0 0 {name=l109 lab=cal_sel2}
C {lab_pin.sym} 1340 1270 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1360 1220 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1400 1160 0 1 {name=l112 lab=sb}
C {lab_pin.sym} 1500 1050 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1520 1100 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1500 1270 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1220 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1560 1160 0 1 {name=l117 lab=sbb}
C {lab_pin.sym} 1820 1000 0 0 {name=l118 lab=cal_sel0}
C {lab_pin.sym} 1900 1000 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1880 950 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 1820 1100 0 0 {name=l121 lab=s2b}
C {lab_pin.sym} 1900 1100 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1880 1050 0 0 {name=l123 lab=cp2}
C {lab_pin.sym} 1820 1200 0 0 {name=l124 lab=cal_sel1}
C {lab_pin.sym} 1900 1200 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1880 1150 0 0 {name=l126 lab=cp1}
C {lab_pin.sym} 1820 1320 0 0 {name=l127 lab=cal_sel1}
C {lab_pin.sym} 1880 1370 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1900 1320 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 2000 1320 0 0 {name=l130 lab=s2b}
C {lab_pin.sym} 2060 1370 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2080 1320 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2180 1320 0 0 {name=l133 lab=cal_sel0}
C {lab_pin.sym} 2240 1370 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2260 1320 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2300 1260 0 1 {name=l136 lab=sc}
C {lab_pin.sym} 2400 1150 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 2420 1200 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2400 1370 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2420 1320 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2460 1260 0 1 {name=l141 lab=scb}
C {lab_pin.sym} 380 1560 0 0 {name=l142 lab=cal_sel0}
C {lab_pin.sym} 460 1560 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 440 1510 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 380 1660 0 0 {name=l145 lab=s2b}
C {lab_pin.sym} 460 1660 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 440 1610 0 0 {name=l147 lab=dp2}
C {lab_pin.sym} 380 1760 0 0 {name=l148 lab=s1b}
C {lab_pin.sym} 460 1760 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 440 1710 0 0 {name=l150 lab=dp1}
C {lab_pin.sym} 380 1880 0 0 {name=l151 lab=s1b}
C {lab_pin.sym} 440 1930 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 460 1880 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 560 1880 0 0 {name=l154 lab=s2b}
C {lab_pin.sym} 620 1930 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 640 1880 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 740 1880 0 0 {name=l157 lab=cal_sel0}
C {lab_pin.sym} 800 1930 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 860 1820 0 1 {name=l160 lab=sd}
C {lab_pin.sym} 960 1710 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 980 1760 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 960 1930 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 980 1880 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1020 1820 0 1 {name=l165 lab=sdb}
C {lab_pin.sym} 1100 1560 0 0 {name=l166 lab=s0b}
C {lab_pin.sym} 1180 1560 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1160 1510 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1100 1660 0 0 {name=l169 lab=s2b}
C {lab_pin.sym} 1180 1660 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1160 1610 0 0 {name=l171 lab=ep2}
C {lab_pin.sym} 1100 1760 0 0 {name=l172 lab=cal_sel1}
C {lab_pin.sym} 1180 1760 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1160 1710 0 0 {name=l174 lab=ep1}
C {lab_pin.sym} 1100 1880 0 0 {name=l175 lab=cal_sel1}
C {lab_pin.sym} 1160 1930 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1180 1880 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1280 1880 0 0 {name=l178 lab=s2b}
C {lab_pin.sym} 1340 1930 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1360 1880 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1460 1880 0 0 {name=l181 lab=s0b}
C {lab_pin.sym} 1520 1930 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1540 1880 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1580 1820 0 1 {name=l184 lab=se}
C {lab_pin.sym} 1680 1710 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1700 1760 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1680 1930 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1700 1880 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1740 1820 0 1 {name=l189 lab=seb}
C {lab_pin.sym} 1820 1560 0 0 {name=l190 lab=s0b}
C {lab_pin.sym} 1900 1560 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1880 1510 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1820 1660 0 0 {name=l193 lab=s2b}
C {lab_pin.sym} 1900 1660 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1880 1610 0 0 {name=l195 lab=fp2}
C {lab_pin.sym} 1820 1760 0 0 {name=l196 lab=s1b}
C {lab_pin.sym} 1900 1760 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1880 1710 0 0 {name=l198 lab=fp1}
C {lab_pin.sym} 1820 1880 0 0 {name=l199 lab=s1b}
C {lab_pin.sym} 1880 1930 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 1900 1880 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2000 1880 0 0 {name=l202 lab=s2b}
C {lab_pin.sym} 2060 1930 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2080 1880 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 2180 1880 0 0 {name=l205 lab=s0b}
C {lab_pin.sym} 2240 1930 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2260 1880 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2300 1820 0 1 {name=l208 lab=sf}
C {lab_pin.sym} 2400 1710 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2420 1760 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 2400 1930 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2420 1880 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 2460 1820 0 1 {name=l213 lab=sfb}
C {lab_pin.sym} 2820 1070 0 0 {name=l214 lab=tap}
C {lab_pin.sym} 2760 1120 0 0 {name=l215 lab=sa}
C {lab_pin.sym} 2820 1170 0 0 {name=l216 lab=inp}
C {lab_pin.sym} 2840 1120 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 2960 1070 0 1 {name=l218 lab=inp}
C {lab_pin.sym} 3020 1120 0 1 {name=l219 lab=sab}
C {lab_pin.sym} 2960 1170 0 1 {name=l220 lab=tap}
C {lab_pin.sym} 2940 1120 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 3240 1070 0 0 {name=l222 lab=div}
C {lab_pin.sym} 3180 1120 0 0 {name=l223 lab=sa}
C {lab_pin.sym} 3240 1170 0 0 {name=l224 lab=inn}
C {lab_pin.sym} 3260 1120 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 3380 1070 0 1 {name=l226 lab=inn}
C {lab_pin.sym} 3440 1120 0 1 {name=l227 lab=sab}
C {lab_pin.sym} 3380 1170 0 1 {name=l228 lab=div}
C {lab_pin.sym} 3360 1120 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 2820 1230 0 0 {name=l230 lab=div}
C {lab_pin.sym} 2760 1280 0 0 {name=l231 lab=sb}
C {lab_pin.sym} 2820 1330 0 0 {name=l232 lab=inp}
C {lab_pin.sym} 2840 1280 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2960 1230 0 1 {name=l234 lab=inp}
C {lab_pin.sym} 3020 1280 0 1 {name=l235 lab=sbb}
C {lab_pin.sym} 2960 1330 0 1 {name=l236 lab=div}
C {lab_pin.sym} 2940 1280 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 3240 1230 0 0 {name=l238 lab=tap}
C {lab_pin.sym} 3180 1280 0 0 {name=l239 lab=sb}
C {lab_pin.sym} 3240 1330 0 0 {name=l240 lab=inn}
C {lab_pin.sym} 3260 1280 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 3380 1230 0 1 {name=l242 lab=inn}
C {lab_pin.sym} 3440 1280 0 1 {name=l243 lab=sbb}
C {lab_pin.sym} 3380 1330 0 1 {name=l244 lab=tap}
C {lab_pin.sym} 3360 1280 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2820 1390 0 0 {name=l246 lab=dhi}
C {lab_pin.sym} 2760 1440 0 0 {name=l247 lab=sc}
C {lab_pin.sym} 2820 1490 0 0 {name=l248 lab=inp}
C {lab_pin.sym} 2840 1440 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 2960 1390 0 1 {name=l250 lab=inp}
C {lab_pin.sym} 3020 1440 0 1 {name=l251 lab=scb}
C {lab_pin.sym} 2960 1490 0 1 {name=l252 lab=dhi}
C {lab_pin.sym} 2940 1440 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 3240 1390 0 0 {name=l254 lab=dlo}
C {lab_pin.sym} 3180 1440 0 0 {name=l255 lab=sc}
C {lab_pin.sym} 3240 1490 0 0 {name=l256 lab=inn}
C {lab_pin.sym} 3260 1440 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 3380 1390 0 1 {name=l258 lab=inn}
C {lab_pin.sym} 3440 1440 0 1 {name=l259 lab=scb}
C {lab_pin.sym} 3380 1490 0 1 {name=l260 lab=dlo}
C {lab_pin.sym} 3360 1440 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2820 1550 0 0 {name=l262 lab=dlo}
C {lab_pin.sym} 2760 1600 0 0 {name=l263 lab=sd}
C {lab_pin.sym} 2820 1650 0 0 {name=l264 lab=inp}
C {lab_pin.sym} 2840 1600 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 2960 1550 0 1 {name=l266 lab=inp}
C {lab_pin.sym} 3020 1600 0 1 {name=l267 lab=sdb}
C {lab_pin.sym} 2960 1650 0 1 {name=l268 lab=dlo}
C {lab_pin.sym} 2940 1600 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 3240 1550 0 0 {name=l270 lab=dhi}
C {lab_pin.sym} 3180 1600 0 0 {name=l271 lab=sd}
C {lab_pin.sym} 3240 1650 0 0 {name=l272 lab=inn}
C {lab_pin.sym} 3260 1600 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 3380 1550 0 1 {name=l274 lab=inn}
C {lab_pin.sym} 3440 1600 0 1 {name=l275 lab=sdb}
C {lab_pin.sym} 3380 1650 0 1 {name=l276 lab=dhi}
C {lab_pin.sym} 3360 1600 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 2820 1710 0 0 {name=l278 lab=div}
C {lab_pin.sym} 2760 1760 0 0 {name=l279 lab=se}
C {lab_pin.sym} 2820 1810 0 0 {name=l280 lab=inp}
C {lab_pin.sym} 2840 1760 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 2960 1710 0 1 {name=l282 lab=inp}
C {lab_pin.sym} 3020 1760 0 1 {name=l283 lab=seb}
C {lab_pin.sym} 2960 1810 0 1 {name=l284 lab=div}
C {lab_pin.sym} 2940 1760 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 3240 1710 0 0 {name=l286 lab=qlo}
C {lab_pin.sym} 3180 1760 0 0 {name=l287 lab=se}
C {lab_pin.sym} 3240 1810 0 0 {name=l288 lab=inn}
C {lab_pin.sym} 3260 1760 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 3380 1710 0 1 {name=l290 lab=inn}
C {lab_pin.sym} 3440 1760 0 1 {name=l291 lab=seb}
C {lab_pin.sym} 3380 1810 0 1 {name=l292 lab=qlo}
C {lab_pin.sym} 3360 1760 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 2820 1870 0 0 {name=l294 lab=qhi}
C {lab_pin.sym} 2760 1920 0 0 {name=l295 lab=sf}
C {lab_pin.sym} 2820 1970 0 0 {name=l296 lab=inp}
C {lab_pin.sym} 2840 1920 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 2960 1870 0 1 {name=l298 lab=inp}
C {lab_pin.sym} 3020 1920 0 1 {name=l299 lab=sfb}
C {lab_pin.sym} 2960 1970 0 1 {name=l300 lab=qhi}
C {lab_pin.sym} 2940 1920 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 3240 1870 0 0 {name=l302 lab=div}
C {lab_pin.sym} 3180 1920 0 0 {name=l303 lab=sf}
C {lab_pin.sym} 3240 1970 0 0 {name=l304 lab=inn}
C {lab_pin.sym} 3260 1920 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 3380 1870 0 1 {name=l306 lab=inn}
C {lab_pin.sym} 3440 1920 0 1 {name=l307 lab=sfb}
C {lab_pin.sym} 3380 1970 0 1 {name=l308 lab=div}
C {lab_pin.sym} 3360 1920 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 0 2210 0 0 {name=l310 lab=enb}
C {lab_pin.sym} 0 2310 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 180 2210 0 0 {name=l312 lab=en}
C {lab_pin.sym} 180 2310 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 360 2210 0 0 {name=l314 lab=s0b}
C {lab_pin.sym} 360 2310 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 540 2210 0 0 {name=l316 lab=selr}
C {lab_pin.sym} 540 2310 0 0 {name=l317 lab=vss}
C {lab_pin.sym} 720 2210 0 0 {name=l318 lab=rn1}
C {lab_pin.sym} 720 2310 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 900 2210 0 0 {name=l320 lab=dn1}
C {lab_pin.sym} 900 2310 0 0 {name=l321 lab=vss}
C {lab_pin.sym} 1080 2210 0 0 {name=l322 lab=s1b}
C {lab_pin.sym} 1080 2310 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 1260 2210 0 0 {name=l324 lab=s2b}
C {lab_pin.sym} 1260 2310 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1440 2210 0 0 {name=l326 lab=sa}
C {lab_pin.sym} 1440 2310 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1620 2210 0 0 {name=l328 lab=sab}
C {lab_pin.sym} 1620 2310 0 0 {name=l329 lab=vss}
C {lab_pin.sym} 1800 2210 0 0 {name=l330 lab=ap1}
C {lab_pin.sym} 1800 2310 0 0 {name=l331 lab=vss}
C {lab_pin.sym} 1980 2210 0 0 {name=l332 lab=sb}
C {lab_pin.sym} 1980 2310 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 0 2370 0 0 {name=l334 lab=sbb}
C {lab_pin.sym} 0 2470 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 180 2370 0 0 {name=l336 lab=bp1}
C {lab_pin.sym} 180 2470 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 360 2370 0 0 {name=l338 lab=sc}
C {lab_pin.sym} 360 2470 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 540 2370 0 0 {name=l340 lab=scb}
C {lab_pin.sym} 540 2470 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 720 2370 0 0 {name=l342 lab=cp1}
C {lab_pin.sym} 720 2470 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 900 2370 0 0 {name=l344 lab=sd}
C {lab_pin.sym} 900 2470 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 1080 2370 0 0 {name=l346 lab=sdb}
C {lab_pin.sym} 1080 2470 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1260 2370 0 0 {name=l348 lab=dp1}
C {lab_pin.sym} 1260 2470 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 1440 2370 0 0 {name=l350 lab=cp2}
C {lab_pin.sym} 1440 2470 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1620 2370 0 0 {name=l352 lab=dp2}
C {lab_pin.sym} 1620 2470 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 1800 2370 0 0 {name=l354 lab=se}
C {lab_pin.sym} 1800 2470 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1980 2370 0 0 {name=l356 lab=seb}
C {lab_pin.sym} 1980 2470 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 0 2530 0 0 {name=l358 lab=ep1}
C {lab_pin.sym} 0 2630 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 180 2530 0 0 {name=l360 lab=ep2}
C {lab_pin.sym} 180 2630 0 0 {name=l361 lab=vss}
C {lab_pin.sym} 360 2530 0 0 {name=l362 lab=sf}
C {lab_pin.sym} 360 2630 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 540 2530 0 0 {name=l364 lab=sfb}
C {lab_pin.sym} 540 2630 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 720 2530 0 0 {name=l366 lab=fp1}
C {lab_pin.sym} 720 2630 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 900 2530 0 0 {name=l368 lab=fp2}
C {lab_pin.sym} 900 2630 0 0 {name=l369 lab=vss}
C {lab_pin.sym} 1080 2530 0 0 {name=l370 lab=vt}
C {lab_pin.sym} 1080 2630 0 0 {name=l371 lab=vss}
C {lab_pin.sym} 1260 2530 0 0 {name=l372 lab=qhi}
C {lab_pin.sym} 1260 2630 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 1440 2530 0 0 {name=l374 lab=qlo}
C {lab_pin.sym} 1440 2630 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1620 2530 0 0 {name=l376 lab=vb}
C {lab_pin.sym} 1620 2630 0 0 {name=l377 lab=vss}
C {symbols/nfet.sym} 0 120 0 0 {name=Mei model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 0 0 0 0 {name=Mep model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 280 120 0 0 {name=Meo model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 280 0 0 0 {name=Meq model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 560 120 0 0 {name=Mgun model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 560 0 0 0 {name=Mgup model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 0 420 0 0 {name=Msi model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 0 300 0 0 {name=Msp model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1000 0 0 0 {name=Mrp1 model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 1000 100 0 0 {name=Mrp2 model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 1000 220 0 0 {name=Mrn1 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1180 220 0 0 {name=Mrn2 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1400 0 0 0 {name=Mgdp1 model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 1400 100 0 0 {name=Mgdp2 model=pmos_lvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 1400 220 0 0 {name=Mgdn1 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1580 220 0 0 {name=Mgdn2 model=nmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1900 -40 0 0 {name=Mtop model=nmos_slvt l=20n nfin=16 m=100}
C {symbols/nfet.sym} 1900 110 0 0 {name=Mbotr model=nmos_slvt l=20n nfin=16 m=100}
C {symbols/nfet.sym} 2120 110 0 1 {name=Mbotd model=nmos_slvt l=20n nfin=16 m=100}
C {symbols/nfet.sym} 1900 440 0 0 {name=Mdivh model=nmos_slvt l=20n nfin=16 m=6}
C {symbols/nfet.sym} 2140 440 0 0 {name=Mdivl model=nmos_slvt l=20n nfin=16 m=6}
C {symbols/pfet.sym} 2700 -60 0 0 {name=Mvt model=pmos_lvt l=20n nfin=16 m=1}
C {res.sym} 2720 50 0 0 {name=Rv1 value="\{38k*res_scale\}" m=1}
C {res.sym} 2720 130 0 0 {name=Rv2 value="\{10k*res_scale\}" m=1}
C {res.sym} 2720 210 0 0 {name=Rv3 value="\{16k*res_scale\}" m=1}
C {symbols/nfet.sym} 2700 320 0 0 {name=Mvb model=nmos_lvt l=20n nfin=16 m=1}
C {capa.sym} 2900 160 0 0 {name=Cqhi value="\{2p*cap_scale\}" m=1}
C {capa.sym} 3100 320 0 0 {name=Cqlo value="\{2p*cap_scale\}" m=1}
C {symbols/nfet.sym} 0 1120 0 0 {name=Mi1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 0 1000 0 0 {name=Mi2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 0 1420 0 0 {name=Mi3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 0 1300 0 0 {name=Mi4 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 420 1100 0 0 {name=Map1 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 420 1000 0 0 {name=Map2 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 420 1220 0 0 {name=Man1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 600 1220 0 0 {name=Man2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 760 1220 0 0 {name=Mai1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 760 1100 0 0 {name=Mai2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1140 1100 0 0 {name=Mbp1 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/pfet.sym} 1140 1000 0 0 {name=Mbp2 model=pmos_lvt l=20n nfin=2 m=1}
C {symbols/nfet.sym} 1140 1220 0 0 {name=Mbn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1320 1220 0 0 {name=Mbn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1480 1220 0 0 {name=Mbi1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1480 1100 0 0 {name=Mbi2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1860 1200 0 0 {name=Mcp1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1860 1100 0 0 {name=Mcp2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1860 1000 0 0 {name=Mcp3 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 1860 1320 0 0 {name=Mcn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2040 1320 0 0 {name=Mcn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2220 1320 0 0 {name=Mcn3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2380 1320 0 0 {name=Mci1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 2380 1200 0 0 {name=Mci2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 420 1760 0 0 {name=Mdp1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 420 1660 0 0 {name=Mdp2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 420 1560 0 0 {name=Mdp3 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 420 1880 0 0 {name=Mdn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 600 1880 0 0 {name=Mdn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 780 1880 0 0 {name=Mdn3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 940 1880 0 0 {name=Mdi1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 940 1760 0 0 {name=Mdi2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1140 1760 0 0 {name=Mep1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1140 1660 0 0 {name=Mep2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1140 1560 0 0 {name=Mep3 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 1140 1880 0 0 {name=Men1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1320 1880 0 0 {name=Men2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1500 1880 0 0 {name=Men3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 1660 1880 0 0 {name=Mei1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1660 1760 0 0 {name=Mei2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 1860 1760 0 0 {name=Mfp1 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1860 1660 0 0 {name=Mfp2 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/pfet.sym} 1860 1560 0 0 {name=Mfp3 model=pmos_lvt l=20n nfin=3 m=1}
C {symbols/nfet.sym} 1860 1880 0 0 {name=Mfn1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2040 1880 0 0 {name=Mfn2 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2220 1880 0 0 {name=Mfn3 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2380 1880 0 0 {name=Mfi1 model=nmos_lvt l=20n nfin=1 m=1}
C {symbols/pfet.sym} 2380 1760 0 0 {name=Mfi2 model=pmos_lvt l=20n nfin=1 m=1}
C {symbols/nfet.sym} 2800 1120 0 0 {name=Mtan model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1120 0 1 {name=Mtap model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1120 0 0 {name=Mdan model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1120 0 1 {name=Mdap model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 2800 1280 0 0 {name=Mdbn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1280 0 1 {name=Mdbp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1280 0 0 {name=Mtbn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1280 0 1 {name=Mtbp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 2800 1440 0 0 {name=Mhcn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1440 0 1 {name=Mhcp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1440 0 0 {name=Mlcn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1440 0 1 {name=Mlcp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 2800 1600 0 0 {name=Mldn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1600 0 1 {name=Mldp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1600 0 0 {name=Mhdn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1600 0 1 {name=Mhdp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 2800 1760 0 0 {name=Mden model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1760 0 1 {name=Mdep model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1760 0 0 {name=Mqen model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1760 0 1 {name=Mqep model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 2800 1920 0 0 {name=Mqfn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 2980 1920 0 1 {name=Mqfp model=pmos_slvt l=20n nfin=4 m=1}
C {symbols/nfet.sym} 3220 1920 0 0 {name=Mdfn model=nmos_lvt l=20n nfin=4 m=1}
C {symbols/pfet.sym} 3400 1920 0 1 {name=Mdfp model=pmos_slvt l=20n nfin=4 m=1}
C {capa.sym} 0 2260 0 0 {name=Cw_enb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 180 2260 0 0 {name=Cw_en value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 360 2260 0 0 {name=Cw_s0b value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 540 2260 0 0 {name=Cw_selr value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 720 2260 0 0 {name=Cw_rn1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 900 2260 0 0 {name=Cw_dn1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1080 2260 0 0 {name=Cw_s1b value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1260 2260 0 0 {name=Cw_s2b value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1440 2260 0 0 {name=Cw_sa value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1620 2260 0 0 {name=Cw_sab value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1800 2260 0 0 {name=Cw_ap1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1980 2260 0 0 {name=Cw_sb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 0 2420 0 0 {name=Cw_sbb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 180 2420 0 0 {name=Cw_bp1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 360 2420 0 0 {name=Cw_sc value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 540 2420 0 0 {name=Cw_scb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 720 2420 0 0 {name=Cw_cp1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 900 2420 0 0 {name=Cw_sd value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1080 2420 0 0 {name=Cw_sdb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1260 2420 0 0 {name=Cw_dp1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1440 2420 0 0 {name=Cw_cp2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1620 2420 0 0 {name=Cw_dp2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1800 2420 0 0 {name=Cw_se value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1980 2420 0 0 {name=Cw_seb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 0 2580 0 0 {name=Cw_ep1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 180 2580 0 0 {name=Cw_ep2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 360 2580 0 0 {name=Cw_sf value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 540 2580 0 0 {name=Cw_sfb value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 720 2580 0 0 {name=Cw_fp1 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 900 2580 0 0 {name=Cw_fp2 value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1080 2580 0 0 {name=Cw_vt value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1260 2580 0 0 {name=Cw_qhi value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1440 2580 0 0 {name=Cw_qlo value="\{0.15f*cap_scale*wire_scale\}" m=1}
C {capa.sym} 1620 2580 0 0 {name=Cw_vb value="\{0.15f*cap_scale*wire_scale\}" m=1}
