v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -360 -260 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -360 -230 0 0 {name=p2 lab=vcasc}
C {devices/ipin.sym} -360 -200 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -360 -170 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -360 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 0 -200 0 0 {name=Mc1
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 0 0 0 0 {name=Mf1
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 140 -200 0 0 {name=Mc2
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l8 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 160 -170 0 0 {name=l9 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 140 0 0 0 {name=Mf2
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 0 0 0 {name=l11 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 160 30 0 0 {name=l12 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 280 -200 0 0 {name=Mc3
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l14 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l15 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 280 0 0 0 {name=Mf3
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l16 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 260 0 0 0 {name=l17 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 420 -200 0 0 {name=Mc4
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l20 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l21 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 420 0 0 0 {name=Mf4
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l22 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 0 0 0 {name=l23 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 440 30 0 0 {name=l24 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 560 -200 0 0 {name=Mc5
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l26 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l27 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 560 0 0 0 {name=Mf5
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l28 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 540 0 0 0 {name=l29 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 580 30 0 0 {name=l30 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 700 -200 0 0 {name=Mc6
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l32 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l33 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 700 0 0 0 {name=Mf6
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l34 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 680 0 0 0 {name=l35 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 30 0 0 {name=l36 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 840 -200 0 0 {name=Mc7
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l38 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l39 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 840 0 0 0 {name=Mf7
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l40 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 0 0 0 {name=l41 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 860 30 0 0 {name=l42 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 980 -200 0 0 {name=Mc8
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l44 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l45 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 980 0 0 0 {name=Mf8
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l46 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 960 0 0 0 {name=l47 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l48 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1120 -200 0 0 {name=Mc9
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -230 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l50 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1140 -170 0 0 {name=l51 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1120 0 0 0 {name=Mf9
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l52 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l53 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l54 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1260 -200 0 0 {name=Mc10
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -230 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l56 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1280 -170 0 0 {name=l57 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1260 0 0 0 {name=Mf10
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l58 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l59 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l60 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1400 -200 0 0 {name=Mc11
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l62 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l63 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1400 0 0 0 {name=Mf11
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l64 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l65 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l66 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1540 -200 0 0 {name=Mc12
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l68 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l69 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1540 0 0 0 {name=Mf12
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l70 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l71 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l72 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1680 -200 0 0 {name=Mc13
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=l74 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1700 -170 0 0 {name=l75 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1680 0 0 0 {name=Mf13
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l76 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l77 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l78 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1820 -200 0 0 {name=Mc14
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -230 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l80 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1840 -170 0 0 {name=l81 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1820 0 0 0 {name=Mf14
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l82 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l83 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l84 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1960 -200 0 0 {name=Mc15
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -230 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1940 -200 0 0 {name=l86 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1980 -170 0 0 {name=l87 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1960 0 0 0 {name=Mf15
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -30 0 0 {name=l88 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l89 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1980 30 0 0 {name=l90 sig_type=std_logic lab=vout}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2100 -200 0 0 {name=Mc16
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l92 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l93 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2100 0 0 0 {name=Mf16
L=0.5
W=125
body=vss
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l94 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l95 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l96 sig_type=std_logic lab=vout}
T {cascode, 16 x 125 um in 12.5 um fingers} -200 -320 0 0 0.3 0.3 {}
T {L = 0.5 leaves the follower 0.53 V of VDS at 3.0 V, ss, -40 C, 10 mA} -200 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2340 -200 0 0 {name=Mcatch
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
model=nfet_03v3_nvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -230 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l98 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2360 -170 0 0 {name=l99 sig_type=std_logic lab=vcasc}
T {Mcatch drags vcasc up behind the gate while vcasc lags the supply ramp,} 2400 -230 0 0 0.25 0.25 {}
T {so the amplifier can't wind the gate up against a starved follower.} 2400 -205 0 0 0.25 0.25 {}
T {In regulation vcasc sits 0.5 V or more above the gate and it is off.} 2400 -180 0 0 0.25 0.25 {}
T {follower, 16 x 125 um in 12.5 um fingers} -200 60 0 0 0.3 0.3 {}
T {L = 0.5 holds the 0.6 to 10 mA VGS change to 115 to 165 mV (droop)} -200 90 0 0 0.25 0.25 {}
T {Longer L costs gate range and droop because the 0.6 um bin starts 0.13 V higher in VT.} -200 115 0 0 0.25 0.25 {}
T {Typed out by generate_pass.py, edit the script and not this file} -360 -400 0 0 0.25 0.25 {}
