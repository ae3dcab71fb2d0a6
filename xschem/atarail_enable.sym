v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=dvdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=pd dir=out}
B 5 77.5 17.5 82.5 22.5 {name=pd_b dir=out}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 25 -100 0 0 0.2 0.2 {}
T {vdd} -35 -55 0 0 0.15 0.15 {}
T {dvdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {en} -55 -7 0 0 0.15 0.15 {}
T {pd} 55 -27 0 1 0.15 0.15 {}
T {pd_b} 55 13 0 1 0.15 0.15 {}
