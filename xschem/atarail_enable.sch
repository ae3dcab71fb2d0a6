v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Input buffer on dvdd} -100 -1000 0 0 0.4 0.4 {}
T {Level shifter to vdd} 700 -1000 0 0 0.4 0.4 {}
T {Output drivers} 1420 -1000 0 0 0.4 0.4 {}
T {en high is on. pd at vdd with pd_b at vss is off.} -100 -940 0 0 0.2 0.2 {}
T {x high is off. With dvdd gone neither NMOS is driven,
so MPup1 and MPup2 hold x high.} 700 -940 0 0 0.2 0.2 {}
T {pd follows x, pd_b is its inverse} 1420 -940 0 0 0.2 0.2 {}
T {MNdown1 and MNdown2, 2 x 0.42 / 20 um, hold an open
en low and take at most 0.85 uA from the en driver
(enable bench, ff, -40 C, 1.98 V). Their gates are on
dvdd, so they let go when dvdd is gone, where the
pull-up on x keeps the output off.} -100 40 0 0 0.2 0.2 {}
T {MNin and MPin, 1 / 2 um, drive only
the level shifter's 4 um gates} -100 180 0 0 0.2 0.2 {}
T {MNxb and MNx, 4 / 0.5 um, beat MPxb and MPx,
0.42 / 1 um, with 1.62 V on their gates. At sf,
-40 C, 3.6 V the latch still flipped with 0.42 um
NMOS (enable bench), so 4 um leaves room for
mismatch.} 700 40 0 0 0.2 0.2 {}
T {MPup1 and MPup2, 2 x 0.42 / 20 um, are the
only static vdd current when on, at most
1.37 uA (enable bench, ff, -40 C, 3.6 V).
Two in series, because L above 20 um finds
no model at ff.} 1180 180 0 0 0.2 0.2 {}
T {MNpd 4 / 0.5 um and MPpd 8 / 0.5 um
move 4 pF within 23 ns of en (enable
bench, worst at ss, 85 C, 3.0 V).
MNpd_b and MPpd_b, 1 / 2 um, drive them
and 50 fF of bias cell gates.} 1560 40 0 0 0.2 0.2 {}
N -100 -800 480 -800 {lab=dvdd}
N 600 -800 1900 -800 {lab=vdd}
N -100 0 1900 0 {lab=vss}
N -100 -450 80 -450 {lab=en}
N 80 -450 200 -450 {lab=en}
N 80 -450 80 -330 {lab=en}
N 80 -270 80 -210 {lab=down_mid}
N 80 -150 80 0 {lab=vss}
N 240 -800 240 -630 {lab=dvdd}
N 240 -570 240 -450 {lab=en_b}
N 240 -450 240 -330 {lab=en_b}
N 240 -270 240 0 {lab=vss}
N 200 -600 200 -450 {lab=en}
N 200 -450 200 -300 {lab=en}
N 240 -450 400 -450 {lab=en_b}
N 440 -800 440 -630 {lab=dvdd}
N 440 -570 440 -450 {lab=en_buf}
N 440 -450 440 -330 {lab=en_buf}
N 440 -270 440 0 {lab=vss}
N 400 -600 400 -450 {lab=en_b}
N 400 -450 400 -300 {lab=en_b}
N 440 -450 520 -450 {lab=en_buf}
N 820 -800 820 -630 {lab=vdd}
N 820 -570 820 -450 {lab=xb}
N 820 -450 820 -330 {lab=xb}
N 820 -270 820 0 {lab=vss}
N 820 -450 880 -450 {lab=xb}
N 1100 -800 1100 -630 {lab=vdd}
N 1100 -570 1100 -450 {lab=x}
N 1100 -450 1100 -330 {lab=x}
N 1100 -270 1100 0 {lab=vss}
N 1260 -800 1260 -730 {lab=vdd}
N 1260 -670 1260 -610 {lab=up_mid}
N 1260 -550 1260 -450 {lab=x}
N 1100 -450 1260 -450 {lab=x}
N 1260 -450 1440 -450 {lab=x}
N 1480 -800 1480 -630 {lab=vdd}
N 1480 -570 1480 -450 {lab=pd_b}
N 1480 -450 1480 -330 {lab=pd_b}
N 1480 -270 1480 0 {lab=vss}
N 1440 -600 1440 -450 {lab=x}
N 1440 -450 1440 -300 {lab=x}
N 1480 -450 1560 -450 {lab=pd_b}
N 1560 -450 1660 -450 {lab=pd_b}
N 1780 -150 1900 -150 {lab=pd_b}
N 1700 -800 1700 -630 {lab=vdd}
N 1700 -570 1700 -450 {lab=pd}
N 1700 -450 1700 -330 {lab=pd}
N 1700 -270 1700 0 {lab=vss}
N 1660 -600 1660 -450 {lab=pd_b}
N 1660 -450 1660 -300 {lab=pd_b}
N 1700 -450 1900 -450 {lab=pd}
C {devices/iopin.sym} -100 -800 0 1 {name=p1 lab=dvdd}
C {devices/iopin.sym} 600 -800 0 1 {name=p2 lab=vdd}
C {devices/iopin.sym} -100 0 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} -100 -450 0 0 {name=p4 lab=en}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 60 -300 0 0 {name=MNdown1
L=20
W=0.42
body=vss
nf=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 60 -180 0 0 {name=MNdown2
L=20
W=0.42
body=vss
nf=1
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
C {devices/lab_pin.sym} 40 -300 0 0 {name=l1 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l2 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 220 -600 0 0 {name=MPin1
L=0.5
W=2
body=dvdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 220 -300 0 0 {name=MNin1
L=0.5
W=1
body=vss
nf=1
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 420 -600 0 0 {name=MPin2
L=0.5
W=2
body=dvdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 420 -300 0 0 {name=MNin2
L=0.5
W=1
body=vss
nf=1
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
C {devices/lab_pin.sym} 520 -450 0 1 {name=l3 sig_type=std_logic lab=en_buf}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -600 0 0 {name=MPxb
L=1
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -300 0 0 {name=MNxb
L=0.5
W=4
body=vss
nf=1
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
C {devices/lab_pin.sym} 780 -600 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l6 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1080 -600 0 0 {name=MPx
L=1
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1080 -300 0 0 {name=MNx
L=0.5
W=4
body=vss
nf=1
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
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l7 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l8 sig_type=std_logic lab=en_buf}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -700 0 0 {name=MPup1
L=20
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1240 -580 0 0 {name=MPup2
L=20
W=0.42
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1460 -600 0 0 {name=MPpd_b
L=0.5
W=2
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1460 -300 0 0 {name=MNpd_b
L=0.5
W=1
body=vss
nf=1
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
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l11 sig_type=std_logic lab=pd_b}
C {devices/opin.sym} 1900 -150 0 0 {name=p5 lab=pd_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1680 -600 0 0 {name=MPpd
L=0.5
W=8
body=vdd
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1680 -300 0 0 {name=MNpd
L=0.5
W=4
body=vss
nf=1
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
C {devices/opin.sym} 1900 -450 0 0 {name=p6 lab=pd}
C {devices/lab_wire.sym} 80 -240 3 0 {name=l12 sig_type=std_logic lab=down_mid}
C {devices/lab_wire.sym} 320 -450 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {devices/lab_wire.sym} 1180 -450 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 1260 -640 3 0 {name=l15 sig_type=std_logic lab=up_mid}
C {devices/lab_wire.sym} 1520 -450 0 0 {name=l16 sig_type=std_logic lab=pd_b}
