v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Charge-pump pass array: drain cascode over the follower} -200 -1380 0 0 0.4 0.4 {}
T {The main output's pass cell at a quarter of its width, for 0.5 to 2 mA.
Mc, Mf and Ms are arrays of 4 instances and not m=4, because ngspice can
drop m on a subcircuit and copies made with m share one mismatch draw.} -200 -1330 0 0 0.2 0.2 {}
T {Power-down} -760 -1160 0 0 0.4 0.4 {}
T {pd cuts the rail above the cascode, as in the main
pass cell. This output's own vcasc filter hangs from
vdd_sw, so a short on either output can't pull the
other's cascode gate down.} -760 -1110 0 0 0.2 0.2 {}
T {Soft start: four 0.42 / 20 um in series sink about
0.25 uA from sw_gate. The switch has a quarter of the
main one's Miller capacitance, so this keeps vdd_sw
rising as slowly as the main one does. One device let
vdd_sw jump, and the cascode saw 3.3 V while vcasc
was still low.} -760 -900 0 0 0.2 0.2 {}
T {head switch, 4 x 125 um in 12.5 um fingers
19 ohm at ss, 85 C, 3.0 V, so 38 mV at 2 mA} 520 -1070 0 0 0.2 0.2 {}
T {Start-up catch-up, 4 um at L = 0.5
pulls vcasc up behind the gate
while vcasc lags a ramp} -760 -520 0 0 0.2 0.2 {}
T {Mpre, a 5 V diode, drags vcasc up
behind vdd_sw on a wake, as in the
main pass cell} -760 -420 0 0 0.2 0.2 {}
T {cascode, 4 x 125 um in 12.5 um fingers} 520 -430 0 0 0.2 0.2 {}
T {follower, 4 x 125 um in 12.5 um fingers
At 2 mA it runs at the density of the main
follower at 8 mA. The VGS change from 0.5
to 2 mA is 55 to 80 mV, most of the 100 mV
droop allowed.} 520 -230 0 0 0.2 0.2 {}
T {Mgoff empties cgate
while pd is high} -460 -110 0 0 0.2 0.2 {}
T {Mvoff, W/L of 1/4, is a weak
pull-down that holds vout at vss
against the switch's leakage} 600 -40 0 0 0.2 0.2 {}
T {vss is the body of every native device} -180 70 0 0 0.2 0.2 {}
N -200 -1100 400 -1100 {lab=vdd}
N 320 -1070 320 -1100 {lab=vdd}
N 120 -1070 120 -1100 {lab=vdd}
N 320 -1010 320 -520 {lab=vdd_sw}
N 120 -1010 120 -970 {lab=sw_gate}
N 120 -990 200 -990 {lab=sw_gate}
N 200 -990 200 -1040 {lab=sw_gate}
N 200 -1040 280 -1040 {lab=sw_gate}
N 40 -1040 80 -1040 {lab=pd_b}
N 120 -520 320 -520 {lab=vdd_sw}
N -200 -520 120 -520 {lab=vdd_sw}
N -40 -480 -40 -520 {lab=vdd_sw}
N -40 -420 -40 -400 {lab=vcasc}
N -120 -450 -80 -450 {lab=vdd_sw}
N 120 -480 120 -520 {lab=vdd_sw}
N 320 -430 320 -520 {lab=vdd_sw}
N -200 40 600 40 {lab=vss}
N 20 -150 20 -200 {lab=gate}
N 20 -90 20 40 {lab=vss}
N -60 -120 -20 -120 {lab=pd}
N 440 -70 440 -100 {lab=vout}
N 440 -10 440 40 {lab=vss}
N 360 -40 400 -40 {lab=pd}
N -200 -400 280 -400 {lab=vcasc}
N 120 -420 120 -400 {lab=vcasc}
N 40 -450 80 -450 {lab=gate}
N 320 -370 320 -230 {lab=mid}
N -200 -200 280 -200 {lab=gate}
N 320 -170 320 -100 {lab=vout}
N 320 -100 500 -100 {lab=vout}
N 40 -940 80 -940 {lab=pd_b}
N 120 -910 120 -890 {lab=ramp1}
N 40 -860 80 -860 {lab=pd_b}
N 120 -830 120 -810 {lab=ramp2}
N 40 -780 80 -780 {lab=pd_b}
N 120 -750 120 -730 {lab=ramp3}
N 40 -700 80 -700 {lab=pd_b}
N 120 -670 120 -650 {lab=vss}
C {devices/iopin.sym} -200 -1100 0 1 {name=p1 lab=vdd}
C {devices/ipin.sym} -200 -240 0 0 {name=p7 lab=pd}
C {devices/ipin.sym} -200 -1000 0 0 {name=p8 lab=pd_b}
C {devices/lab_pin.sym} 40 -1040 0 0 {name=l5 sig_type=std_logic lab=pd_b}
C {devices/lab_wire.sym} 240 -1040 0 0 {name=l8 sig_type=std_logic lab=sw_gate}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 360 -40 0 0 {name=l4 sig_type=std_logic lab=pd}
C {devices/ipin.sym} -200 -400 0 0 {name=p2 lab=vcasc}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=gate}
C {devices/opin.sym} 500 -100 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -200 40 0 1 {name=p5 lab=vss}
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
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 300 -400 0 0 {name=Mc[4:1]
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
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 300 -200 0 0 {name=Mf[4:1]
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 300 -1040 0 0 {name=Ms[4:1]
L=0.5
W=125
body=vdd
nf=10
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -120 0 0 {name=Mgoff
L=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 420 -40 0 0 {name=Mvoff
L=4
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -1040 0 0 {name=Msw_off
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
C {devices/iopin.sym} -200 -520 0 1 {name=p6 lab=vdd_sw}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l9 sig_type=std_logic lab=vdd_sw}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -940 0 0 {name=Msw_ramp1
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
C {devices/lab_pin.sym} 40 -940 0 0 {name=l10 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -860 0 0 {name=Msw_ramp2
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
C {devices/lab_pin.sym} 40 -860 0 0 {name=l11 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -780 0 0 {name=Msw_ramp3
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
C {devices/lab_pin.sym} 40 -780 0 0 {name=l12 sig_type=std_logic lab=pd_b}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -700 0 0 {name=Msw_ramp4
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
C {devices/lab_pin.sym} 40 -700 0 0 {name=l13 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 120 -650 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -60 -450 0 0 {name=Mpre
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
