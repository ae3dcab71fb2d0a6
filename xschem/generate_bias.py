#!/usr/bin/env python3
"""Types out the current reference as xschem files from its device table."""
import os

OUT = os.path.dirname(os.path.abspath(__file__))

FET_EXTRA = '''nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X'''

# name, kind, (d, g, s), W, L, nf, x, y, note
devices = [
    ("MN1", "n", ("nb", "nb", "vss"), 40, 2, 2, 200, -300, "1x of the 8:1 pair, weak inversion\nso I x R tracks kT/q"),
    ("MN2", "n", ("n2", "nb", "ns"), 320, 2, 16, 500, -300, "8x, 16 fingers of 20 um"),
    ("MNcas", "n", ("pb", "ncas", "n2"), 10, 1, 1, 500, -450, "hides the big drain of MN2 from pb\nso ripple stays off the PMOS gates"),
    ("MP1", "p", ("nb", "pb", "vdd"), 10, 4, 1, 200, -600, ""),
    ("MP2", "p", ("pb", "pb", "vdd"), 10, 4, 1, 500, -600, ""),
    ("MPcas", "p", ("ncas", "pb", "vdd"), 2, 4, 1, 800, -600, "1 uA for the cascode gate"),
    ("MNcasd", "n", ("ncas", "ncas", "vss"), 1, 8, 1, 800, -300, "long and narrow, so ncas sits about\n0.3 V above the cascode VGS"),
    ("Mout_ea", "p", ("ib_ea", "pb", "vdd"), 10, 4, 1, 1100, -600, "5 uA, same size as MP2"),
    ("Mout_bleed", "p", ("ib_bleed", "pb", "vdd"), 10, 4, 1, 1400, -600, "5 uA"),
    ("Mout_casc", "n", ("ib_casc", "nb", "vss"), 11.7, 2, 1, 1100, -300, "0.292 of MN1 for 1.5 uA"),
    ("Msense", "n", ("sn", "nb", "vss"), 20, 2, 1, 1700, -300, "sinks 1.7 uA or more, five times\nthe pull-up at its worst corner"),
    ("Mpu1", "p", ("sn", "nb", "pu1"), 0.42, 20, 1, 1700, -450, ""),
    ("Mpu2", "p", ("pu1", "nb", "pu2"), 0.42, 20, 1, 1700, -550, ""),
    ("Mpu3", "p", ("pu2", "nb", "pu3"), 0.42, 20, 1, 1700, -650, ""),
    ("Mpu4", "p", ("pu3", "nb", "vdd"), 0.42, 20, 1, 1700, -750, "80 um of channel for 0.1 to 0.3 uA.\nGates on nb weaken it once the core runs"),
    ("Msu", "n", ("pb", "sn", "vss"), 2, 1, 1, 2000, -450, "pulls pb down while sn is high"),
]

lines = ['v {xschem version=3.4.5 file_version=1.2', '}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
label = 0

def lab(x, y, net):
    global label
    label += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")

def text(x, y, note):
    if note:
        lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

for name, kind, (d, g, s), w, l, nf, x, y, note in devices:
    if kind == "n":
        sym, model, body = "sky130_fd_pr/nfet3_g5v0d10v5.sym", "nfet_g5v0d10v5", "vss"
        dy, sy = -30, 30
    else:
        sym, model, body = "sky130_fd_pr/pfet3_g5v0d10v5.sym", "pfet_g5v0d10v5", "vdd"
        dy, sy = 30, -30
    attrs = f"name={name}\nL={l}\nW={w}\nbody={body}\n" + FET_EXTRA.format(nf=nf, model=model)
    lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}\n}}")
    lab(x + 20, y + dy, d)
    lab(x - 20, y, g)
    lab(x + 20, y + sy, s)
    text(x + 40, y + 40, note)

# resistor and filter capacitor
lines.append("C {sky130_fd_pr/res_high_po.sym} 500 -150 0 0 {name=R1\nW=1.41\nL=68.5\nmodel=res_high_po\nspiceprefix=X\nmult=1\n}")
lab(500, -180, "ns"); lab(500, -120, "vss"); lab(480, -150, "vss")
text(540, -170, "16 kohm, about 80 mV at 5 uA")
lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -800 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}")
lab(200, -830, "pb"); lab(200, -770, "vdd")
text(240, -830, "7 pF holds pb to vdd at 1 MHz\nbottom plate on vdd")

# ports
for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("opin", "ib_ea"), ("opin", "ib_bleed"), ("opin", "ib_casc")]):
    lines.append(f"C {{devices/{kind}.sym}} 60 {-900 + 30 * i} 0 0 {{name=p{i + 1} lab={net}}}")

lines.append("T {Typed out by generate_bias.py, edit the script and not this file} 60 -1000 0 0 0.25 0.25 {}")
open(f"{OUT}/atarail_bias.sch", "w").write("\n".join(lines) + "\n")

sym = '''v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -30 80 -30 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=ib_ea dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=ib_bleed dir=out}
B 5 77.5 27.5 82.5 32.5 {name=ib_casc dir=out}
T {@symname} -50 -20 0 0 0.2 0.2 {}
T {@name} 5 -100 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 42 0 0 0.15 0.15 {}
T {ib_ea} 55 -37 0 1 0.15 0.15 {}
T {ib_bleed} 55 -7 0 1 0.15 0.15 {}
T {ib_casc} 55 23 0 1 0.15 0.15 {}
'''
open(f"{OUT}/atarail_bias.sym", "w").write(sym)
