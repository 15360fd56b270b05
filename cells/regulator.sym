v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 -30 80 -30 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vref dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=idle dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=vdrv dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vref} -56 -36 0 0 0.2 0.2 {}
T {idle} -56 -16 0 0 0.2 0.2 {}
T {vdrv} 56 -36 0 1 0.2 0.2 {}
T {vdd} -56 4 0 0 0.2 0.2 {}
T {vss} -56 24 0 0 0.2 0.2 {}
T {@symname} -56 -76 0 0 0.25 0.25 {}
T {@name} -56 54 0 0 0.2 0.2 {}
