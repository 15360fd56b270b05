v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 80 100 80 {}
L 4 80 100 100 100 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=cal_en dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=cal_sel0 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=cal_sel1 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cal_sel2 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=top dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=tap dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=botr dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=botd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=divh dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=dhi dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=div dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=dlo dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=divl dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=gu dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=gd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {cal_en} -76 -106 0 0 0.2 0.2 {}
T {cal_sel0} -76 -86 0 0 0.2 0.2 {}
T {cal_sel1} -76 -66 0 0 0.2 0.2 {}
T {cal_sel2} -76 -46 0 0 0.2 0.2 {}
T {top} 76 -106 0 1 0.2 0.2 {}
T {tap} 76 -86 0 1 0.2 0.2 {}
T {botr} 76 -66 0 1 0.2 0.2 {}
T {botd} 76 -46 0 1 0.2 0.2 {}
T {divh} 76 -26 0 1 0.2 0.2 {}
T {dhi} 76 -6 0 1 0.2 0.2 {}
T {div} 76 14 0 1 0.2 0.2 {}
T {dlo} 76 34 0 1 0.2 0.2 {}
T {divl} 76 54 0 1 0.2 0.2 {}
T {inp} -76 -26 0 0 0.2 0.2 {}
T {inn} -76 -6 0 0 0.2 0.2 {}
T {gu} 76 74 0 1 0.2 0.2 {}
T {gd} 76 94 0 1 0.2 0.2 {}
T {vdd} -76 14 0 0 0.2 0.2 {}
T {vss} -76 34 0 0 0.2 0.2 {}
T {@symname} -76 -146 0 0 0.25 0.25 {}
T {@name} -76 124 0 0 0.2 0.2 {}
