v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bleed sink} -100 -480 0 0 0.4 0.4 {}
T {1:10 mirror, 5 uA in and 50 uA out of vout, so the follower
never starves at light load} -100 -430 0 0 0.2 0.2 {}
T {2 um fingers at L = 4, 2 in Mi
and 4 x 5 in Mo for 1:10} -100 -100 0 0 0.2 0.2 {}
T {Long L keeps the sink flat with vout.
A cascode would need its own bias line.} 460 -130 0 0 0.2 0.2 {}
N -100 -260 200 -260 {lab=ib}
N 80 -260 80 -230 {lab=ib}
N 200 -260 200 -200 {lab=ib}
N 120 -200 280 -200 {lab=ib}
N 320 -230 320 -320 {lab=vout}
N 320 -320 500 -320 {lab=vout}
N 80 -170 80 0 {lab=vss}
N 320 -170 320 0 {lab=vss}
N -100 0 500 0 {lab=vss}
C {devices/ipin.sym} -100 -260 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} 500 -320 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -100 0 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -200 0 1 {name=Mi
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -200 0 0 {name=Mo[4:1]
L=4
W=10
body=vss
nf=5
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
