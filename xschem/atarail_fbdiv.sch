v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -40 -560 0 0 0.4 0.4 {}
T {fb is two thirds of vout. The 180 kohm string draws 10 uA at 1.8 V.
The row is drawn Rdummy1, R1, R2, R3, Rdummy2, and the dummies at
both ends of it are tied to vss.} -40 -510 0 0 0.2 0.2 {}
T {Units of 1.41 / 258 um, 60 kohm and 364 um2 of body each.
The body area keeps the ratio's mismatch near 0.07 %.} 420 -290 0 0 0.2 0.2 {}
N -40 -380 200 -380 {lab=vout}
N 200 -380 200 -330 {lab=vout}
N 200 -270 200 -230 {lab=fb}
N 200 -250 420 -250 {lab=fb}
N 200 -170 200 -130 {lab=tap}
N 200 -70 200 0 {lab=vss}
N 180 -300 140 -300 {lab=vss}
N 180 -200 140 -200 {lab=vss}
N 180 -100 140 -100 {lab=vss}
N 140 -300 140 0 {lab=vss}
N 80 -100 140 -100 {lab=vss}
N 60 -130 60 -150 {lab=vss}
N 60 -150 140 -150 {lab=vss}
N 60 -70 60 0 {lab=vss}
N 320 -100 280 -100 {lab=vss}
N 340 -130 340 -150 {lab=vss}
N 340 -150 280 -150 {lab=vss}
N 280 -150 280 0 {lab=vss}
N 340 -70 340 0 {lab=vss}
N -40 0 420 0 {lab=vss}
C {devices/ipin.sym} -40 -380 0 0 {name=p1 lab=vout}
C {devices/opin.sym} 420 -250 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -40 0 0 1 {name=p3 lab=vss}
C {devices/lab_wire.sym} 200 -150 0 0 {name=l1 sig_type=std_logic lab=tap}
C {sky130_fd_pr/res_high_po.sym} 60 -100 0 1 {name=Rdummy1
W=1.41
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R1
W=1.41
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R2
W=1.41
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R3
W=1.41
L=258
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 340 -100 0 0 {name=Rdummy2
W=1.41
L=258
model=res_high_po
spiceprefix=X
mult=1}
