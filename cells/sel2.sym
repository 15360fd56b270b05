v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -30 80 -30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=ck dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=ckb dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {a} -56 -36 0 0 0.2 0.2 {}
T {b} -56 -16 0 0 0.2 0.2 {}
T {ck} -56 4 0 0 0.2 0.2 {}
T {ckb} -56 24 0 0 0.2 0.2 {}
T {y} 56 -36 0 1 0.2 0.2 {}
T {vdd} 3 -68 0 0 0.2 0.2 {}
T {vss} 3 54 0 0 0.2 0.2 {}
T {@symname} -28 -6 0 0 0.25 0.25 {}
T {@name} -60 74 0 0 0.2 0.2 {}
