v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Native pass array: drain cascode over the follower} -200 -800 0 0 0.4 0.4 {}
T {Mc and Mf are arrays of 16 instances and not m=16, because ngspice can drop m
on a subcircuit and copies made with m share one mismatch draw.} -200 -740 0 0 0.2 0.2 {}
T {cascode, 16 x 125 um in 12.5 um fingers
L = 0.5 leaves the follower 0.53 V of VDS
at 3.0 V, ss, -40 C and 10 mA} 460 -440 0 0 0.2 0.2 {}
T {follower, 16 x 125 um in 12.5 um fingers
L = 0.5 keeps the VGS change from 0.6 to 10 mA
at 115 to 165 mV, which is most of the droop.
The 0.6 um bin starts 0.13 V higher in VT,
so a longer L costs gate range and droop.} 460 -240 0 0 0.2 0.2 {}
T {Start-up catch-up, 4 um at L = 0.5
While vcasc lags the supply ramp, Mcatch pulls it
up behind the gate, so the amplifier can't wind
the gate up against a starved follower. In regulation
vcasc sits 0.5 V or more above the gate and it is off.} -200 -660 0 0 0.2 0.2 {}
T {vss is the body of every device} -180 -30 0 0 0.2 0.2 {}
N -200 -500 400 -500 {lab=vdd}
N 120 -480 120 -500 {lab=vdd}
N 320 -430 320 -500 {lab=vdd}
N -200 -400 280 -400 {lab=vcasc}
N 120 -420 120 -400 {lab=vcasc}
N 40 -450 80 -450 {lab=gate}
N 320 -370 320 -230 {lab=mid}
N -200 -200 280 -200 {lab=gate}
N 320 -170 320 -100 {lab=vout}
N 320 -100 500 -100 {lab=vout}
C {devices/iopin.sym} -200 -500 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} -200 -400 0 0 {name=p2 lab=vcasc}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=gate}
C {devices/opin.sym} 500 -100 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -200 -40 0 1 {name=p5 lab=vss}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l1 sig_type=std_logic lab=gate}
C {devices/lab_wire.sym} 320 -300 3 0 {name=l2 sig_type=std_logic lab=mid}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 100 -450 0 0 {name=Mcatch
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
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 300 -400 0 0 {name=Mc[16:1]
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
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 300 -200 0 0 {name=Mf[16:1]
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
