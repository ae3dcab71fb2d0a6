v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Charge-pump gate capacitor} 0 -360 0 0 0.4 0.4 {}
T {18 pF holds the charge pump's follower through a
load step and sets that loop's dominant pole.} 0 -310 0 0 0.2 0.2 {}
T {10 units of 29.7 um square, 1.79 pF each, as in
the main gate capacitor. The 10 uA the amplifier can
give slews it 1.9 V in 3.4 us at tt, and its pole keeps
the loop's output noise under 50 uV at 85 C. Six units
gave 58 uV. c0 is the capm top plate and sits on gate.} 380 -140 0 0 0.2 0.2 {}
N 0 -200 440 -200 {lab=gate}
N 200 -200 200 -130 {lab=gate}
N 200 -70 200 0 {lab=vss}
N 0 0 440 0 {lab=vss}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=gate}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C[10:1] model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
