v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model l=@l nfin=@nfin m=@m"
template="name=M1 model=nmos_lvt l=20n nfin=1 m=1"
}
V {}
S {}
E {}
L 4 -20 0 -6 0 {}
L 4 -6 -16 -6 16 {}
L 4 2 -24 2 24 {}
L 4 2 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 2 20 20 20 {}
L 4 20 20 20 30 {}
L 4 2 0 20 0 {}
L 4 12 16 20 20 {}
L 4 12 24 20 20 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 24 -26 0 0 0.18 0.18 {}
T {@model nf=@nfin} 24 6 0 0 0.18 0.18 {}
