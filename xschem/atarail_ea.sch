v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 0 0 0 {name=Mbias
L=2
W=50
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
T {ib diode, tail / 4} 70 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 0 0 0 {name=Mtail
L=2
W=200
body=vss
nf=8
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l4 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=ib}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
T {W/L 100 keeps it in weak inversion, VDS 0.22 V at ss, -40 C} 370 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 -200 0 0 {name=Minp
L=1.8
W=120
body=vss
nf=6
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
C {devices/lab_pin.sym} 620 -230 0 1 {name=l7 lab=foldp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l9 lab=tail}
T {W*L 216 for offset, W/L 67 for gm/Id near 19} 670 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 900 -200 0 0 {name=Minn
L=1.8
W=120
body=vss
nf=6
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l10 lab=foldn}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 -700 0 0 {name=Mpsp
L=6
W=60
body=vdd
nf=4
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l15 lab=foldp}
T {long L for offset and flicker noise} 670 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -700 0 0 {name=Mpsn
L=6
W=60
body=vdd
nf=4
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
C {devices/lab_pin.sym} 920 -730 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l18 lab=foldn}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 -500 0 0 {name=Mpcp
L=1
W=20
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l19 lab=foldp}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l20 lab=vcp}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l21 lab=mirror}
T {short L keeps the folding pole high} 670 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 900 -500 0 0 {name=Mpcn
L=1
W=20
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
C {devices/lab_pin.sym} 920 -530 0 1 {name=l22 lab=foldn}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l23 lab=vcp}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l24 lab=out}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -300 0 0 {name=Mncp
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l27 lab=sinkp}
T {low overdrive leaves room under the output} 1270 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1500 -300 0 0 {name=Mncn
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
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l28 lab=out}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l29 lab=vcn}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l30 lab=sinkn}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1200 -100 0 0 {name=Mnmp
L=8
W=5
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
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l31 lab=sinkp}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l32 lab=mirror}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l33 lab=vss}
T {L 8 for offset, high overdrive keeps the mirror pole near 20 MHz} 1270 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1500 -100 0 0 {name=Mnmn
L=8
W=5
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
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l34 lab=sinkn}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l35 lab=mirror}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -300 0 0 {name=Mnbp
L=2
W=50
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l39 lab=vss}
T {5 uA copies of ib} 70 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -600 0 0 {name=Mpbd
L=6
W=15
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l42 lab=vbp}
T {source copy at 1/4} 70 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -300 0 0 {name=Mnbc
L=2
W=50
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l43 lab=vcp}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l44 lab=ib}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -600 0 0 {name=Mpcd
L=6
W=4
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
C {devices/lab_pin.sym} 320 -630 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l47 lab=vcp}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l48 lab=vcp}
T {weak diode leaves about 0.4 V across the sources} 370 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1800 -600 0 0 {name=Mpbn
L=6
W=15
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
C {devices/lab_pin.sym} 1820 -630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1820 -570 0 1 {name=l51 lab=vcn}
T {5 uA into the vcn diode} 1870 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1800 -300 0 0 {name=Mncd
L=12
W=1.5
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
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l52 lab=vcn}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l53 lab=vcn}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l54 lab=vss}
T {weak diode leaves about 0.65 V across the mirror} 1870 -280 0 0 0.2 0.2 {}
T {Typed out by generate_ea.py, edit the script and not this file} -400 -800 0 0 0.25 0.25 {}
