v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -360 -260 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -360 -230 0 0 {name=p2 lab=vcasc}
C {devices/iopin.sym} -360 -200 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 -200 0 0 {name=R2
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l4 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l5 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 -200 0 0 {name=R3
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l7 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l8 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 -200 0 0 {name=R4
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l10 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l11 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -200 0 0 {name=R5
W=0.69
L=126.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l13 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l14 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l16 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l18 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 120 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l20 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 240 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C4 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l22 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 360 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C5 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l24 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 480 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C6 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l26 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 600 30 0 0 {name=l27 sig_type=std_logic lab=vss}
T {5 x 0.69 / 126.3 um in series, 60 kohm each} -200 -300 0 0 0.3 0.3 {}
T {6 units of 28.7 um square, 1.67 pF each} -200 60 0 0 0.3 0.3 {}
T {RC near 3 us keeps supply ripple off the cascode gate} -200 90 0 0 0.25 0.25 {}
T {Typed out by generate_pass.py, edit the script and not this file} -360 -400 0 0 0.25 0.25 {}
