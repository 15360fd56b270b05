v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname mult=@mult"
template="name=x1 mult=1"
}
V {}
S {}
E {}
B 4 -90 -70 90 70 {}
L 4 -110 -30 -90 -30 {}
L 4 -110 -10 -90 -10 {}
L 4 -110 10 -90 10 {}
L 4 -110 30 -90 30 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=dm dir=inout}
B 5 -112.5 -12.5 -107.5 -7.5 {name=dp dir=inout}
B 5 -112.5 7.5 -107.5 12.5 {name=sel dir=inout}
B 5 -112.5 27.5 -107.5 32.5 {name=idle dir=inout}
B 5 107.5 -32.5 112.5 -27.5 {name=gu dir=inout}
B 5 107.5 -12.5 112.5 -7.5 {name=gd dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {dm} -86 -36 0 0 0.2 0.2 {}
T {dp} -86 -16 0 0 0.2 0.2 {}
T {sel} -86 4 0 0 0.2 0.2 {}
T {idle} -86 24 0 0 0.2 0.2 {}
T {gu} 86 -36 0 1 0.2 0.2 {}
T {gd} 86 -16 0 1 0.2 0.2 {}
T {vdd} 3 -68 0 0 0.2 0.2 {}
T {vss} 3 54 0 0 0.2 0.2 {}
T {@symname} -58 -6 0 0 0.25 0.25 {}
T {@name} -90 74 0 0 0.2 0.2 {}
T {mult=@mult} -90 90 0 0 0.2 0.2 {}
