v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Cascode gate filter} -40 -900 0 0 0.4 0.4 {}
T {The bias cell's ib_casc sinks 1.5 uA through the resistor,
so vcasc sits about 0.45 V under vdd. RC near 10 us keeps
supply ripple off the cascode gate.} -40 -850 0 0 0.2 0.2 {}
T {5 x 0.69 / 126.3 um in series,
60 kohm each, 300 kohm in all} 300 -470 0 0 0.2 0.2 {}
T {20 units of 28.7 um square, 1.67 pF each, 33 pF in all.
The count is the array's range, so it is one edit.} 420 -140 0 0 0.2 0.2 {}
N -40 -700 100 -700 {lab=vdd}
N 100 -700 100 -670 {lab=vdd}
N 100 -610 100 -570 {lab=r1}
N 100 -510 100 -470 {lab=r2}
N 100 -410 100 -370 {lab=r3}
N 100 -310 100 -270 {lab=r4}
N 100 -210 100 -180 {lab=vcasc}
N 100 -180 560 -180 {lab=vcasc}
N 280 -180 280 -150 {lab=vcasc}
N 280 -90 280 -40 {lab=vss}
N 80 -640 40 -640 {lab=vss}
N 80 -540 40 -540 {lab=vss}
N 80 -440 40 -440 {lab=vss}
N 80 -340 40 -340 {lab=vss}
N 80 -240 40 -240 {lab=vss}
N 40 -640 40 -40 {lab=vss}
N -40 -40 560 -40 {lab=vss}
C {devices/iopin.sym} -40 -700 0 1 {name=p1 lab=vdd}
C {devices/opin.sym} 560 -180 0 0 {name=p2 lab=vcasc}
C {devices/iopin.sym} -40 -40 0 1 {name=p3 lab=vss}
C {devices/lab_wire.sym} 100 -590 0 0 {name=l1 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 100 -490 0 0 {name=l2 sig_type=std_logic lab=r2}
C {devices/lab_wire.sym} 100 -390 0 0 {name=l3 sig_type=std_logic lab=r3}
C {devices/lab_wire.sym} 100 -290 0 0 {name=l4 sig_type=std_logic lab=r4}
C {sky130_fd_pr/res_high_po.sym} 100 -640 0 0 {name=R1
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -540 0 0 {name=R2
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -440 0 0 {name=R3
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -340 0 0 {name=R4
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 100 -240 0 0 {name=R5
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -120 0 0 {name=C[20:1] model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
