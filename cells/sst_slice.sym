v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname mult=@mult"
template="name=x1 mult=1"
}
V {}
S {}
E {}
B 4 -90 -200 90 200 {}
L 4 -110 -160 -90 -160 {}
L 4 -110 -140 -90 -140 {}
L 4 -110 -120 -90 -120 {}
L 4 -110 -100 -90 -100 {}
L 4 -110 -80 -90 -80 {}
L 4 -110 -60 -90 -60 {}
L 4 -110 -40 -90 -40 {}
L 4 -110 -20 -90 -20 {}
L 4 -110 0 -90 0 {}
L 4 -110 20 -90 20 {}
L 4 -110 40 -90 40 {}
L 4 -110 60 -90 60 {}
L 4 -110 80 -90 80 {}
L 4 -110 100 -90 100 {}
L 4 -110 120 -90 120 {}
L 4 -110 140 -90 140 {}
L 4 -110 160 -90 160 {}
L 4 90 -160 110 -160 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 107.5 -162.5 112.5 -157.5 {name=pad dir=inout}
B 5 -112.5 -162.5 -107.5 -157.5 {name=vdrv dir=inout}
B 5 -112.5 -142.5 -107.5 -137.5 {name=gu dir=inout}
B 5 -112.5 -122.5 -107.5 -117.5 {name=gd dir=inout}
B 5 -112.5 -102.5 -107.5 -97.5 {name=pub0 dir=inout}
B 5 -112.5 -82.5 -107.5 -77.5 {name=pub1 dir=inout}
B 5 -112.5 -62.5 -107.5 -57.5 {name=pub2 dir=inout}
B 5 -112.5 -42.5 -107.5 -37.5 {name=pub3 dir=inout}
B 5 -112.5 -22.5 -107.5 -17.5 {name=pub4 dir=inout}
B 5 -112.5 -2.5 -107.5 2.5 {name=pub5 dir=inout}
B 5 -112.5 17.5 -107.5 22.5 {name=pub6 dir=inout}
B 5 -112.5 37.5 -107.5 42.5 {name=pdv0 dir=inout}
B 5 -112.5 57.5 -107.5 62.5 {name=pdv1 dir=inout}
B 5 -112.5 77.5 -107.5 82.5 {name=pdv2 dir=inout}
B 5 -112.5 97.5 -107.5 102.5 {name=pdv3 dir=inout}
B 5 -112.5 117.5 -107.5 122.5 {name=pdv4 dir=inout}
B 5 -112.5 137.5 -107.5 142.5 {name=pdv5 dir=inout}
B 5 -112.5 157.5 -107.5 162.5 {name=pdv6 dir=inout}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
T {vdrv} -86 -166 0 0 0.2 0.2 {}
T {gu} -86 -146 0 0 0.2 0.2 {}
T {gd} -86 -126 0 0 0.2 0.2 {}
T {pub0} -86 -106 0 0 0.2 0.2 {}
T {pub1} -86 -86 0 0 0.2 0.2 {}
T {pub2} -86 -66 0 0 0.2 0.2 {}
T {pub3} -86 -46 0 0 0.2 0.2 {}
T {pub4} -86 -26 0 0 0.2 0.2 {}
T {pub5} -86 -6 0 0 0.2 0.2 {}
T {pub6} -86 14 0 0 0.2 0.2 {}
T {pdv0} -86 34 0 0 0.2 0.2 {}
T {pdv1} -86 54 0 0 0.2 0.2 {}
T {pdv2} -86 74 0 0 0.2 0.2 {}
T {pdv3} -86 94 0 0 0.2 0.2 {}
T {pdv4} -86 114 0 0 0.2 0.2 {}
T {pdv5} -86 134 0 0 0.2 0.2 {}
T {pdv6} -86 154 0 0 0.2 0.2 {}
T {pad} 86 -166 0 1 0.2 0.2 {}
T {vdd} 3 -198 0 0 0.2 0.2 {}
T {vss} 3 184 0 0 0.2 0.2 {}
T {@symname} -58 -6 0 0 0.25 0.25 {}
T {@name} -90 204 0 0 0.2 0.2 {}
T {mult=@mult} -90 220 0 0 0.2 0.2 {}
