v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 200 -300 0 0 {name=MN1
L=2
W=40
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l3 sig_type=std_logic lab=vss}
T {1x of the 8:1 pair, weak inversion
so I x R tracks kT/q} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 -300 0 0 {name=MN2
L=2
W=320
body=vss
nf=16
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
C {devices/lab_pin.sym} 520 -330 0 0 {name=l4 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l6 sig_type=std_logic lab=ns}
T {8x, 16 fingers of 20 um} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 500 -450 0 0 {name=MNcas
L=1
W=10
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
C {devices/lab_pin.sym} 520 -480 0 0 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l8 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 520 -420 0 0 {name=l9 sig_type=std_logic lab=n2}
T {hides the big drain of MN2 from pb
so ripple stays off the PMOS gates} 540 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 -600 0 0 {name=MP1
L=4
W=10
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
C {devices/lab_pin.sym} 220 -570 0 0 {name=l10 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l11 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 500 -600 0 0 {name=MP2
L=4
W=10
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
C {devices/lab_pin.sym} 520 -570 0 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 800 -600 0 0 {name=MPcas
L=4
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
C {devices/lab_pin.sym} 820 -570 0 0 {name=l16 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {1 uA for the cascode gate} 840 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 800 -300 0 0 {name=MNcasd
L=8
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
C {devices/lab_pin.sym} 820 -330 0 0 {name=l19 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l20 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l21 sig_type=std_logic lab=vss}
T {long and narrow, so ncas sits about
0.3 V above the cascode VGS} 840 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 -600 0 0 {name=Mout_ea
L=4
W=10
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
C {devices/lab_pin.sym} 1120 -570 0 0 {name=l22 sig_type=std_logic lab=ib_ea}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1120 -630 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {5 uA, same size as MP2} 1140 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1400 -600 0 0 {name=Mout_bleed
L=4
W=10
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
C {devices/lab_pin.sym} 1420 -570 0 0 {name=l25 sig_type=std_logic lab=ib_bleed}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -630 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {5 uA} 1440 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 -300 0 0 {name=Mout_casc
L=2
W=11.7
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
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l28 sig_type=std_logic lab=ib_casc}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l30 sig_type=std_logic lab=vss}
T {0.292 of MN1 for 1.5 uA} 1140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1700 -300 0 0 {name=Msense
L=2
W=20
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
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l31 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l32 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l33 sig_type=std_logic lab=vss}
T {sinks 1.7 uA or more, five times
the pull-up at its worst corner} 1740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1700 -450 0 0 {name=Mpu1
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
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l34 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l35 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l36 sig_type=std_logic lab=pu1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1700 -550 0 0 {name=Mpu2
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
C {devices/lab_pin.sym} 1720 -520 0 0 {name=l37 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=l38 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -580 0 0 {name=l39 sig_type=std_logic lab=pu2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1700 -650 0 0 {name=Mpu3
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
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l40 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l41 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l42 sig_type=std_logic lab=pu3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1700 -750 0 0 {name=Mpu4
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
C {devices/lab_pin.sym} 1720 -720 0 0 {name=l43 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -780 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {80 um of channel for 0.1 to 0.3 uA.
Gates on nb weaken it once the core runs} 1740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2000 -450 0 0 {name=Msu
L=1
W=2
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
C {devices/lab_pin.sym} 2020 -480 0 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1980 -450 0 0 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2020 -420 0 0 {name=l48 sig_type=std_logic lab=vss}
T {pulls pb down while sn is high} 2040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=R1
W=1.41
L=68.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l49 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l51 sig_type=std_logic lab=vss}
T {16 kohm, about 80 mV at 5 uA} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l52 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {7 pF holds pb to vdd at 1 MHz
bottom plate on vdd} 240 -830 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 -870 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 60 -840 0 0 {name=p3 lab=ib_ea}
C {devices/opin.sym} 60 -810 0 0 {name=p4 lab=ib_bleed}
C {devices/opin.sym} 60 -780 0 0 {name=p5 lab=ib_casc}
T {Typed out by generate_bias.py, edit the script and not this file} 60 -1000 0 0 0.25 0.25 {}
