v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Reference filter capacitor} 0 -360 0 0 0.4 0.4 {}
T {20 pF on vref, with the reference's own source resistance,
spreads the charge that the main amplifier's input pair throws
onto vref on a main load step over a few hundred nanoseconds.
The main loop takes that charge back within that time, so the
charge-pump amplifier sees little of it.} 0 -310 0 0 0.2 0.2 {}
T {11 units of 29.7 um square, 1.79 pF each,
as in the gate capacitors. c0 is the capm top
plate and sits on vref.} 380 -140 0 0 0.2 0.2 {}
N 0 -200 440 -200 {lab=vref}
N 200 -200 200 -130 {lab=vref}
N 200 -70 200 0 {lab=vss}
N 0 0 440 0 {lab=vss}
C {devices/iopin.sym} 0 -200 0 1 {name=p1 lab=vref}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C[11:1] model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
