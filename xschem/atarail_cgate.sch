v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -360 -260 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -360 -230 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C6 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C8 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C9 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C10 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C11 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C12 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C13 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l25 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C14 model=cap_mim_m3_1 W=29.7 L=29.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l27 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {14 units of 29.7 um square (the 30 um generator limit), 1.79 pF each} -200 60 0 0 0.3 0.3 {}
T {c0 is the capm top plate and sits on gate} -200 90 0 0 0.25 0.25 {}
T {Typed out by generate_pass.py, edit the script and not this file} -360 -400 0 0 0.25 0.25 {}
