v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -60 -70 -60 70 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=in}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -35 {}
L 4 0 35 0 60 {}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {ib} -55 40 0 0 0.2 0.2 {}
T {vdd} 5 -60 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {out} 40 -15 0 0 0.2 0.2 {}
T {@symname} -50 -95 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.2 0.2 {}
