v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Start-up} -100 -1060 0 0 0.4 0.4 {}
T {Beta multiplier} 600 -1060 0 0 0.4 0.4 {}
T {Power-down} -100 -1180 0 0 0.4 0.4 {}
T {While pd is high, Mpu_en cuts the start-up chain and Msn_off holds sn low, so Msu is off.
Mpb_off lifts pb to vdd and Mnb_off pulls nb to vss, which stops every branch and copy.
When pd falls the chain pulls sn up again, so the reference restarts on every wake.} -100 -1130 0 0 0.2 0.2 {}
T {Output copies} 1640 -1060 0 0 0.4 0.4 {}
T {The 8:1 pair and R1 set 5 uA in each branch at tt. While the core is off, nb is low, the Mpu chain pulls sn up and Msu
pulls pb down until the mirrors conduct. Once the core runs, Msense holds sn low and Msu is off.} -100 -1010 0 0 0.2 0.2 {}
T {Mpu1 to Mpu4 give 80 um of channel
in four 0.42 / 20 um devices, for
0.1 to 0.3 uA. Their gates on nb
weaken the chain once the core runs.} 240 -800 0 0 0.2 0.2 {}
T {Msense sinks 1.7 uA or more,
five times the pull-up at
its worst corner} 140 -140 0 0 0.2 0.2 {}
T {Msu pulls pb down
while sn is high. Weak, so
a wake with the rail up
kicks ib to 13 uA, not 120} 440 -240 0 0 0.2 0.2 {}
T {C1, 7 pF, holds pb to vdd
at 1 MHz, so its bottom
plate is on vdd} 720 -760 0 0 0.2 0.2 {}
T {MN1 is the 1x of the 8:1 pair, in weak
inversion so that I x R tracks kT/q.
MN2 is the 8x, 16 fingers of 20 um.} 720 -160 0 0 0.2 0.2 {}
T {R1, 16 kohm,
about 80 mV at 5 uA} 1240 -110 0 0 0.2 0.2 {}
T {MNcas hides the big drain
of MN2 from pb, so ripple
stays off the PMOS gates} 1160 -380 0 0 0.2 0.2 {}
T {MPcas gives 1 uA
for the cascode gate} 1440 -720 0 0 0.2 0.2 {}
T {MNcasd is long and narrow, so ncas
sits about 0.3 V above the cascode VGS} 1440 -400 0 0 0.2 0.2 {}
T {Mout_ea, twice MP2, gives the
amplifier 10 uA for its gm at 1 MHz.
Mout_bleed gives 5 uA, the size of MP2} 1700 -570 0 0 0.2 0.2 {}
T {Mout_casc is 0.292 of MN1
and sinks 1.5 uA} 1840 -130 0 0 0.2 0.2 {}
T {Charge-pump output} 2280 -1060 0 0 0.4 0.4 {}
T {Mout_ea_cp, half of MP2, gives the
charge pump's amplifier 2.5 uA.
Mout_bleed_cp gives 1 uA
for its 10 uA bleed} 2300 -500 0 0 0.2 0.2 {}
T {Mout_casc_cp, a copy of Mout_casc,
sinks the 1.5 uA of the charge
pump's own vcasc filter} 2340 -130 0 0 0.2 0.2 {}
N -100 -960 2100 -960 {lab=vdd}
N -100 0 2100 0 {lab=vss}
N 120 -910 120 -960 {lab=vdd}
N 120 -850 120 -830 {lab=pu4}
N 120 -770 120 -710 {lab=pu3}
N 120 -650 120 -590 {lab=pu2}
N 120 -530 120 -470 {lab=pu1}
N 120 -410 120 -230 {lab=sn}
N 120 -170 120 0 {lab=vss}
N 80 -800 80 -200 {lab=nb}
N 80 -350 20 -350 {lab=nb}
N 120 -300 380 -300 {lab=sn}
N 420 -330 420 -400 {lab=pb}
N 420 -400 460 -400 {lab=pb}
N 420 -270 420 0 {lab=vss}
N 680 -830 680 -960 {lab=vdd}
N 680 -770 680 -230 {lab=nb}
N 680 -170 680 0 {lab=vss}
N 680 -280 800 -280 {lab=nb}
N 800 -280 800 -200 {lab=nb}
N 720 -200 1080 -200 {lab=nb}
N 720 -800 1080 -800 {lab=pb}
N 860 -840 860 -800 {lab=pb}
N 1120 -830 1120 -960 {lab=vdd}
N 1120 -770 1120 -530 {lab=pb}
N 1120 -700 1000 -700 {lab=pb}
N 1000 -700 1000 -800 {lab=pb}
N 1120 -470 1120 -230 {lab=n2}
N 1120 -170 1120 -130 {lab=ns}
N 1120 -70 1120 0 {lab=vss}
N 1100 -100 1100 0 {lab=vss}
N 1120 -700 1360 -700 {lab=pb}
N 1360 -700 1360 -800 {lab=pb}
N 1360 -800 1380 -800 {lab=pb}
N 1420 -830 1420 -960 {lab=vdd}
N 1420 -770 1420 -480 {lab=ncas}
N 1160 -500 1420 -500 {lab=ncas}
N 1360 -500 1360 -450 {lab=ncas}
N 1360 -450 1380 -450 {lab=ncas}
N 1420 -420 1420 0 {lab=vss}
N 1680 -830 1680 -960 {lab=vdd}
N 1920 -830 1920 -960 {lab=vdd}
N 1720 -800 1880 -800 {lab=pb}
N 1680 -770 1680 -600 {lab=ib_ea}
N 1680 -600 2100 -600 {lab=ib_ea}
N 1920 -770 1920 -700 {lab=ib_bleed}
N 1920 -700 2100 -700 {lab=ib_bleed}
N 1780 -200 1740 -200 {lab=nb}
N 1820 -230 1820 -300 {lab=ib_casc}
N 1820 -300 2100 -300 {lab=ib_casc}
N 1820 -170 1820 0 {lab=vss}
N 860 -900 860 -960 {lab=vdd}
N 40 -880 80 -880 {lab=pd}
N 320 -230 320 -300 {lab=sn}
N 320 -170 320 0 {lab=vss}
N 260 -200 280 -200 {lab=pd}
N 960 -910 960 -960 {lab=vdd}
N 960 -850 960 -800 {lab=pb}
N 900 -880 920 -880 {lab=pd_b}
N 980 -160 980 -200 {lab=nb}
N 980 -100 980 0 {lab=vss}
N 920 -130 940 -130 {lab=pd}
N 2100 -960 2720 -960 {lab=vdd}
N 1880 -800 2280 -800 {lab=pb}
N 2280 -800 2480 -800 {lab=pb}
N 2320 -830 2320 -960 {lab=vdd}
N 2520 -830 2520 -960 {lab=vdd}
N 2320 -770 2320 -580 {lab=ib_ea_cp}
N 2320 -580 2720 -580 {lab=ib_ea_cp}
N 2520 -770 2520 -680 {lab=ib_bleed_cp}
N 2520 -680 2720 -680 {lab=ib_bleed_cp}
N 2100 0 2720 0 {lab=vss}
N 2240 -200 2280 -200 {lab=nb}
N 2320 -230 2320 -300 {lab=ib_casc_cp}
N 2320 -300 2720 -300 {lab=ib_casc_cp}
N 2320 -170 2320 0 {lab=vss}
C {devices/iopin.sym} -100 -960 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 0 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 2100 -600 0 0 {name=p3 lab=ib_ea}
C {devices/opin.sym} 2100 -700 0 0 {name=p4 lab=ib_bleed}
C {devices/opin.sym} 2100 -300 0 0 {name=p5 lab=ib_casc}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l2 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 1800 -800 0 0 {name=l4 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 120 -740 0 1 {name=l5 sig_type=std_logic lab=pu3}
C {devices/lab_wire.sym} 120 -620 0 1 {name=l6 sig_type=std_logic lab=pu2}
C {devices/lab_wire.sym} 120 -500 0 1 {name=l7 sig_type=std_logic lab=pu1}
C {devices/lab_wire.sym} 120 -340 3 0 {name=l8 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 680 -500 3 0 {name=l9 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 1120 -600 3 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} 1120 -300 3 0 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1120 -150 0 1 {name=l12 sig_type=std_logic lab=ns}
C {devices/lab_wire.sym} 1420 -600 3 0 {name=l13 sig_type=std_logic lab=ncas}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -800 0 0 {name=Mpu4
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -680 0 0 {name=Mpu3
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -560 0 0 {name=Mpu2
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -440 0 0 {name=Mpu1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 100 -200 0 0 {name=Msense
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 400 -300 0 0 {name=Msu
L=10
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 -800 0 1 {name=MP1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -870 2 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1100 -800 0 0 {name=MP2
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1140 -500 0 1 {name=MNcas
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 -200 0 1 {name=MN1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 -200 0 0 {name=MN2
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
C {sky130_fd_pr/res_high_po.sym} 1120 -100 0 0 {name=R1
W=1.41
L=68.5
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1400 -800 0 0 {name=MPcas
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1400 -450 0 0 {name=MNcasd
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1700 -800 0 1 {name=Mout_ea
L=4
W=20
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1900 -800 0 0 {name=Mout_bleed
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1800 -200 0 0 {name=Mout_casc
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
C {devices/ipin.sym} -100 -60 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -100 -120 0 0 {name=p7 lab=pd_b}
C {devices/lab_wire.sym} 120 -840 0 1 {name=l18 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 40 -880 0 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l15 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 900 -880 0 0 {name=l16 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l17 sig_type=std_logic lab=pd}
T {off switches, 1 / 1 um,
gate charge only} 1000 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 100 -880 0 0 {name=Mpu_en
L=1
W=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 -200 0 0 {name=Msn_off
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 940 -880 0 0 {name=Mpb_off
L=1
W=1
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
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -130 0 0 {name=Mnb_off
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
C {devices/opin.sym} 2720 -580 0 0 {name=p8 lab=ib_ea_cp}
C {devices/opin.sym} 2720 -680 0 0 {name=p9 lab=ib_bleed_cp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2300 -800 0 0 {name=Mout_ea_cp
L=4
W=5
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
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2500 -800 0 0 {name=Mout_bleed_cp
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
C {devices/opin.sym} 2720 -300 0 0 {name=p10 lab=ib_casc_cp}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l19 sig_type=std_logic lab=nb}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2300 -200 0 0 {name=Mout_casc_cp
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
