v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 100 -70 80 -70 {}
L 4 100 -50 80 -50 {}
L 4 100 -30 80 -30 {}
L 4 100 -10 80 -10 {}
L 4 100 10 80 10 {}
L 4 100 30 80 30 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=q0 dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=q1 dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=q2 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=q3 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=ck0 dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=ck90 dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=ck180 dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=ck270 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=dm dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=dmb dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=dp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=dpb dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {q0} -76 -76 0 0 0.2 0.2 {}
T {q1} -76 -56 0 0 0.2 0.2 {}
T {q2} -76 -36 0 0 0.2 0.2 {}
T {q3} -76 -16 0 0 0.2 0.2 {}
T {ck0} -76 4 0 0 0.2 0.2 {}
T {ck90} -76 24 0 0 0.2 0.2 {}
T {ck180} -76 44 0 0 0.2 0.2 {}
T {ck270} -76 64 0 0 0.2 0.2 {}
T {dm} 76 -76 0 1 0.2 0.2 {}
T {dmb} 76 -56 0 1 0.2 0.2 {}
T {dp} 76 -36 0 1 0.2 0.2 {}
T {dpb} 76 -16 0 1 0.2 0.2 {}
T {vdd} 76 4 0 1 0.2 0.2 {}
T {vss} 76 24 0 1 0.2 0.2 {}
T {@symname} -70 -114 0 0 0.25 0.25 {}
T {@name} -70 94 0 0 0.2 0.2 {}
