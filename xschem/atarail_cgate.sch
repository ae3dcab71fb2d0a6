v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Gate capacitor} 0 -360 0 0 0.4 0.4 {}
T {25 pF holds the follower's gate through a load step
and sets the loop's dominant pole.} 0 -310 0 0 0.2 0.2 {}
T {14 units of 29.7 um square, 1.79 pF each.
29.7 um stays inside the generator's 30 um limit.
c0 is the capm top plate and sits on gate.} 380 -140 0 0 0.2 0.2 {}
N 0 -200 440 -200 {lab=gate}
N 200 -200 200 -130 {lab=gate}
N 200 -70 200 0 {lab=vss}
N 0 0 440 0 {lab=vss}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=gate}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C[14:1] model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
