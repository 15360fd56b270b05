v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad plate} 300 -10 0 0 0.25 0.25 {}
T {clamps, 30 fF each at 0.0113 fF a fin
rvt for low leakage when hot} 20 -150 0 0 0.25 0.25 {}
N 120 -70 120 -40 {lab=pad}
N 120 -40 120 30 {lab=pad}
N 120 -40 40 -40 {lab=pad}
N 120 -130 120 -100 {lab=vdd}
N 120 -100 140 -100 {lab=vdd}
N 120 90 120 120 {lab=vss}
N 120 60 140 60 {lab=vss}
N 120 -40 300 -40 {lab=pad}
N 300 -40 300 30 {lab=pad}
N 300 90 300 120 {lab=vss}
C {iopin.sym} 40 -40 0 1 {name=p1 lab=pad}
C {iopin.sym} 40 -200 0 1 {name=p2 lab=vdd}
C {iopin.sym} 40 -230 0 1 {name=p3 lab=vss}
C {symbols/pfet.sym} 100 -100 0 0 {name=Mesdp model=pmos_rvt l=20n nfin=2660 m=1}
C {symbols/nfet.sym} 100 60 0 0 {name=Mesdn model=nmos_rvt l=20n nfin=2660 m=1}
C {lab_pin.sym} 120 -130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 140 -100 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 140 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l4 lab=vss}
C {capa.sym} 300 60 0 0 {name=Cpad value="\{150f*cap_scale\}" m=1}
C {lab_pin.sym} 300 120 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 80 60 0 0 {name=l7 lab=vss}
