v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 100 -160 80 -160 {}
L 4 100 -140 80 -140 {}
L 4 100 -120 80 -120 {}
L 4 100 -100 80 -100 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
L 4 100 120 80 120 {}
L 4 100 140 80 140 {}
L 4 100 160 80 160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=pu0 dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=pu1 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=pu2 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pu3 dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pu4 dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pu5 dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pu6 dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd0 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd1 dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=pd2 dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=pd3 dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=pd4 dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=pd5 dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=pd6 dir=inout}
B 5 97.5 -162.5 102.5 -157.5 {name=pub0 dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=pub1 dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=pub2 dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=pub3 dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=pub4 dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=pub5 dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=pub6 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=pdv0 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=pdv1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=pdv2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=pdv3 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=pdv4 dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=pdv5 dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=pdv6 dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=vdrv dir=inout}
B 5 97.5 137.5 102.5 142.5 {name=vdd dir=inout}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
T {pu0} -76 -166 0 0 0.2 0.2 {}
T {pu1} -76 -146 0 0 0.2 0.2 {}
T {pu2} -76 -126 0 0 0.2 0.2 {}
T {pu3} -76 -106 0 0 0.2 0.2 {}
T {pu4} -76 -86 0 0 0.2 0.2 {}
T {pu5} -76 -66 0 0 0.2 0.2 {}
T {pu6} -76 -46 0 0 0.2 0.2 {}
T {pd0} -76 -26 0 0 0.2 0.2 {}
T {pd1} -76 -6 0 0 0.2 0.2 {}
T {pd2} -76 14 0 0 0.2 0.2 {}
T {pd3} -76 34 0 0 0.2 0.2 {}
T {pd4} -76 54 0 0 0.2 0.2 {}
T {pd5} -76 74 0 0 0.2 0.2 {}
T {pd6} -76 94 0 0 0.2 0.2 {}
T {pub0} 76 -166 0 1 0.2 0.2 {}
T {pub1} 76 -146 0 1 0.2 0.2 {}
T {pub2} 76 -126 0 1 0.2 0.2 {}
T {pub3} 76 -106 0 1 0.2 0.2 {}
T {pub4} 76 -86 0 1 0.2 0.2 {}
T {pub5} 76 -66 0 1 0.2 0.2 {}
T {pub6} 76 -46 0 1 0.2 0.2 {}
T {pdv0} 76 -26 0 1 0.2 0.2 {}
T {pdv1} 76 -6 0 1 0.2 0.2 {}
T {pdv2} 76 14 0 1 0.2 0.2 {}
T {pdv3} 76 34 0 1 0.2 0.2 {}
T {pdv4} 76 54 0 1 0.2 0.2 {}
T {pdv5} 76 74 0 1 0.2 0.2 {}
T {pdv6} 76 94 0 1 0.2 0.2 {}
T {vdrv} 76 114 0 1 0.2 0.2 {}
T {vdd} 76 134 0 1 0.2 0.2 {}
T {vss} 76 154 0 1 0.2 0.2 {}
T {@symname} -70 -204 0 0 0.25 0.25 {}
T {@name} -70 184 0 0 0.2 0.2 {}
