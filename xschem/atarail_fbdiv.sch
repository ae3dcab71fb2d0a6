v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -360 -260 0 0 {name=p1 lab=vout}
C {devices/opin.sym} -360 -230 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -360 -200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rdummy1
W=1.41
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R1
W=1.41
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R2
W=1.41
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R3
W=1.41
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l10 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=Rdummy2
W=1.41
L=129
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {units of 1.41 / 129 um, 30 kohm and 182 um2 of body} -200 60 0 0 0.3 0.3 {}
T {fb = 2/3 vout, dummies at both ends are tied to vss} -200 90 0 0 0.25 0.25 {}
T {Typed out by generate_pass.py, edit the script and not this file} -360 -400 0 0 0.25 0.25 {}
