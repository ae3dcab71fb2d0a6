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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 110 {}
L 4 60 110 -60 110 {}
L 4 -60 110 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 110 0 130 {}
L 4 60 -60 80 -60 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 60 60 80 60 {}
L 4 60 90 80 90 {}
L 4 -80 -15 -60 -15 {}
L 4 -80 15 -60 15 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=ib_ea dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=ib_bleed dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ib_casc dir=out}
B 5 -82.5 -17.5 -77.5 -12.5 {name=pd dir=in}
B 5 -82.5 12.5 -77.5 17.5 {name=pd_b dir=in}
B 5 77.5 27.5 82.5 32.5 {name=ib_ea_cp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ib_bleed_cp dir=out}
B 5 77.5 87.5 82.5 92.5 {name=ib_casc_cp dir=out}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 5 -120 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 92 0 0 0.15 0.15 {}
T {ib_ea} 55 -67 0 1 0.15 0.15 {}
T {ib_bleed} 55 -37 0 1 0.15 0.15 {}
T {ib_casc} 55 -7 0 1 0.15 0.15 {}
T {ib_ea_cp} 55 23 0 1 0.15 0.15 {}
T {ib_bleed_cp} 55 53 0 1 0.15 0.15 {}
T {ib_casc_cp} 55 83 0 1 0.15 0.15 {}
T {pd} -55 -22 0 0 0.15 0.15 {}
T {pd_b} -55 8 0 0 0.15 0.15 {}
