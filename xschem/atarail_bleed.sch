v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -360 -260 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -360 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -360 -200 0 0 {name=p3 lab=ib}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 0 0 0 {name=Mi
L=4
W=4
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 160 0 0 0 {name=Mo1
L=4
W=20
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l4 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 180 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 0 0 0 {name=Mo2
L=4
W=20
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 440 0 0 0 {name=Mo3
L=4
W=20
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l10 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 460 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 580 0 0 0 {name=Mo4
L=4
W=20
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 sig_type=std_logic lab=vss}
T {2 um fingers at L = 4, 2 in and 40 out for 5 to 100 uA} -200 60 0 0 0.3 0.3 {}
T {Long L keeps the sink flat with vout, a cascode would need its own bias line} -200 90 0 0 0.25 0.25 {}
T {Typed out by generate_pass.py, edit the script and not this file} -360 -400 0 0 0.25 0.25 {}
