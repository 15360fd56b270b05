v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -120 70 120 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 -90 40 -70 40 {}
L 4 -90 60 -70 60 {}
L 4 -90 80 -70 80 {}
L 4 -90 100 -70 100 {}
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=inp dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=inn dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=clk dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=en dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=trim0 dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=trim1 dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=trim2 dir=inout}
B 5 -92.5 37.5 -87.5 42.5 {name=trim3 dir=inout}
B 5 -92.5 57.5 -87.5 62.5 {name=trim4 dir=inout}
B 5 -92.5 77.5 -87.5 82.5 {name=trim5 dir=inout}
B 5 -92.5 97.5 -87.5 102.5 {name=trim6 dir=inout}
B 5 87.5 -102.5 92.5 -97.5 {name=out dir=inout}
B 5 87.5 -82.5 92.5 -77.5 {name=vdd dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=vss dir=inout}
T {inp} -66 -106 0 0 0.2 0.2 {}
T {inn} -66 -86 0 0 0.2 0.2 {}
T {clk} -66 -66 0 0 0.2 0.2 {}
T {en} -66 -46 0 0 0.2 0.2 {}
T {trim0} -66 -26 0 0 0.2 0.2 {}
T {trim1} -66 -6 0 0 0.2 0.2 {}
T {trim2} -66 14 0 0 0.2 0.2 {}
T {trim3} -66 34 0 0 0.2 0.2 {}
T {trim4} -66 54 0 0 0.2 0.2 {}
T {trim5} -66 74 0 0 0.2 0.2 {}
T {trim6} -66 94 0 0 0.2 0.2 {}
T {out} 66 -106 0 1 0.2 0.2 {}
T {vdd} 66 -86 0 1 0.2 0.2 {}
T {vss} 66 -66 0 1 0.2 0.2 {}
T {@symname} -66 -146 0 0 0.25 0.25 {}
T {@name} -66 124 0 0 0.2 0.2 {}
