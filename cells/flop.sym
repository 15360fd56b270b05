v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ck dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=ckb dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {d} -56 -26 0 0 0.2 0.2 {}
T {ck} -56 -6 0 0 0.2 0.2 {}
T {ckb} -56 14 0 0 0.2 0.2 {}
T {q} 56 -26 0 1 0.2 0.2 {}
T {vdd} 3 -58 0 0 0.2 0.2 {}
T {vss} 3 44 0 0 0.2 0.2 {}
T {@symname} -28 -6 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.2 0.2 {}
