v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias from ib} -100 -1080 0 0 0.4 0.4 {}
T {Input pair} 1180 -1080 0 0 0.4 0.4 {}
T {Folded cascode} 1800 -1080 0 0 0.4 0.4 {}
T {Mbias takes the 10 uA from the bias cell. Mnbp, Mnbc and Mpbn copy it into three diodes, which give the source bias vbp and the cascode gates vcp and vcn.
The tail is 40 uA and Mpsp and Mpsn source 40 uA each, so 20 uA runs down each cascode at balance. A rising inn lowers out.} -100 -1030 0 0 0.2 0.2 {}
T {Mbias, the ib diode,
is a quarter of Mtail} 140 -150 0 0 0.2 0.2 {}
T {Mnbp and Mnbc make
10 uA copies of ib} 440 -150 0 0 0.2 0.2 {}
T {Mpbd is a quarter of Mpsp,
so Mpsp carries 40 uA} 440 -700 0 0 0.2 0.2 {}
T {Mpcd is a weak diode
that leaves about 0.4 V
across the sources} 740 -700 0 0 0.2 0.2 {}
T {Mpbn puts 10 uA
into the vcn diode} 1040 -700 0 0 0.2 0.2 {}
T {Mncd is a weak diode
that leaves about 0.65 V
across the mirror} 1040 -150 0 0 0.2 0.2 {}
T {Mtail, at W/L of 100, stays
in weak inversion with VDS
of 0.22 V at ss, -40 C} 1470 -150 0 0 0.2 0.2 {}
T {The pair has W x L of
216 um2 for offset and
W/L of 67 for gm/Id
near 17, in 8 fingers
for the ABBA layout} 1350 -540 0 0 0.2 0.2 {}
T {Mpsp and Mpsn use a long L
for offset and flicker noise} 2340 -830 0 0 0.2 0.2 {}
T {Mpcp and Mpcn use a short L,
which keeps the folding pole high} 2340 -620 0 0 0.2 0.2 {}
T {Mncp and Mncn run at low
overdrive to leave room
under the output} 2340 -460 0 0 0.2 0.2 {}
T {Mnmp and Mnmn use an L of 8
for offset. W of 10 keeps them
out of triode at 20 uA with the
output low, in 2 fingers} 2340 -260 0 0 0.2 0.2 {}
N -100 -900 2400 -900 {lab=vdd}
N -100 0 2400 0 {lab=vss}
N -100 -280 200 -280 {lab=ib}
N 80 -230 80 -280 {lab=ib}
N 200 -280 200 -200 {lab=ib}
N 120 -200 380 -200 {lab=ib}
N 80 -170 80 0 {lab=vss}
N 420 -170 420 0 {lab=vss}
N 420 -830 420 -900 {lab=vdd}
N 420 -770 420 -230 {lab=vbp}
N 380 -800 360 -800 {lab=vbp}
N 360 -800 360 -720 {lab=vbp}
N 360 -720 420 -720 {lab=vbp}
N 720 -170 720 0 {lab=vss}
N 720 -830 720 -900 {lab=vdd}
N 720 -770 720 -230 {lab=vcp}
N 680 -800 660 -800 {lab=vcp}
N 660 -800 660 -720 {lab=vcp}
N 660 -720 720 -720 {lab=vcp}
N 1020 -830 1020 -900 {lab=vdd}
N 1020 -770 1020 -230 {lab=vcn}
N 1020 -170 1020 0 {lab=vss}
N 980 -200 960 -200 {lab=vcn}
N 960 -200 960 -280 {lab=vcn}
N 960 -280 1020 -280 {lab=vcn}
N 1180 -330 1280 -330 {lab=inp}
N 1620 -330 1720 -330 {lab=inn}
N 1320 -300 1320 -270 {lab=tail}
N 1580 -300 1580 -270 {lab=tail}
N 1320 -270 1580 -270 {lab=tail}
N 1450 -230 1450 -270 {lab=tail}
N 1450 -170 1450 0 {lab=vss}
N 1320 -360 1320 -740 {lab=foldp}
N 1320 -740 1880 -740 {lab=foldp}
N 1580 -360 1580 -660 {lab=foldn}
N 1580 -660 2220 -660 {lab=foldn}
N 1880 -830 1880 -900 {lab=vdd}
N 1880 -770 1880 -620 {lab=foldp}
N 1880 -560 1880 -460 {lab=mirror}
N 1880 -400 1880 -260 {lab=sinkp}
N 1880 -200 1880 0 {lab=vss}
N 2220 -830 2220 -900 {lab=vdd}
N 2220 -770 2220 -620 {lab=foldn}
N 2220 -560 2220 -460 {lab=out}
N 2220 -510 2400 -510 {lab=out}
N 2220 -400 2220 -260 {lab=sinkn}
N 2220 -200 2220 0 {lab=vss}
N 1920 -800 2180 -800 {lab=vbp}
N 1920 -590 2180 -590 {lab=vcp}
N 1920 -230 2180 -230 {lab=mirror}
N 1880 -510 2050 -510 {lab=mirror}
N 2050 -510 2050 -230 {lab=mirror}
C {devices/iopin.sym} -100 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 1180 -330 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 1720 -330 0 1 {name=p4 lab=inn}
C {devices/opin.sym} 2400 -510 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -100 -280 0 0 {name=p6 lab=ib}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1410 -200 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1920 -430 0 1 {name=l4 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2180 -430 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} 420 -500 3 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 720 -500 3 0 {name=l7 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} 1020 -500 3 0 {name=l8 sig_type=std_logic lab=vcn}
C {devices/lab_wire.sym} 2060 -800 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 2060 -590 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {devices/lab_wire.sym} 1560 -270 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1880 -700 0 1 {name=l12 sig_type=std_logic lab=foldp}
C {devices/lab_wire.sym} 2220 -700 0 1 {name=l13 sig_type=std_logic lab=foldn}
C {devices/lab_wire.sym} 2040 -510 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 1880 -390 3 0 {name=l15 sig_type=std_logic lab=sinkp}
C {devices/lab_wire.sym} 2220 -390 3 0 {name=l16 sig_type=std_logic lab=sinkn}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -200 0 1 {name=Mbias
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -200 0 0 {name=Mnbp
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 400 -800 0 0 {name=Mpbd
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 -200 0 0 {name=Mnbc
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 -800 0 0 {name=Mpcd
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 -800 0 0 {name=Mpbn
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 -200 0 0 {name=Mncd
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1300 -330 0 0 {name=Minp
L=1.8
W=120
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1600 -330 0 1 {name=Minn
L=1.8
W=120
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1430 -200 0 0 {name=Mtail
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1900 -800 0 1 {name=Mpsp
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1900 -590 0 1 {name=Mpcp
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1900 -430 0 1 {name=Mncp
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1900 -230 0 1 {name=Mnmp
L=8
W=10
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2200 -800 0 0 {name=Mpsn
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2200 -590 0 0 {name=Mpcn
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2200 -430 0 0 {name=Mncn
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2200 -230 0 0 {name=Mnmn
L=8
W=10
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
