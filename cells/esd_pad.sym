v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -30 40 30 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=pad dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=vdd dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
T {pad} -36 -26 0 0 0.2 0.2 {}
T {vdd} 36 -26 0 1 0.2 0.2 {}
T {vss} 36 14 0 1 0.2 0.2 {}
T {@symname} -30 -4 0 0 0.25 0.25 {}
T {@name} -30 34 0 0 0.2 0.2 {}
