#!/usr/bin/env python3
"""Types out the pass cell, the two capacitor cells, the divider and the bleed as xschem files."""
import os

OUT = os.path.dirname(os.path.abspath(__file__))

MOS_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0'''

HEAD = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def nmos(self, symbol, model, x, y, name, d, g, s, body, W, L, nf):
        self.lines.append(
            f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nL={L}\nW={W}\nbody={body}\nnf={nf}\nmult=1\n"
            f"{MOS_AREAS}\nmodel={model}\nspiceprefix=X\n}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)

    def resistor(self, x, y, name, p, m, body, W, L):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.label(x - 20, y, body)

    def capacitor(self, x, y, name, top, bottom, W, L):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def write(self, cell):
        self.text(-360, -400, "Typed out by generate_pass.py, edit the script and not this file", 0.25)
        with open(f"{OUT}/{cell}.sch", "w") as f:
            f.write(HEAD + "\n".join(self.lines) + "\n")


def symbol(cell, ports):
    """ports: list of (name, dir) in port order; left side inputs, right side the rest."""
    height = 20 * len(ports) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2\n}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}", "S {}", "E {}",
        f"L 4 -60 -10 60 -10 {{}}",
        f"L 4 -60 {height - 10} 60 {height - 10} {{}}",
        f"L 4 -60 -10 -60 {height - 10} {{}}",
        f"L 4 60 -10 60 {height - 10} {{}}",
    ]
    for index, (name, direction) in enumerate(ports):
        y = 10 + 20 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -55 {height - 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -55 -30 0 0 0.2 0.2 {{}}")
    with open(f"{OUT}/{cell}.sym", "w") as f:
        f.write("\n".join(lines) + "\n")


def pins(sheet, ports, x=-360, y=-260):
    kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (name, direction) in enumerate(ports):
        sheet.pin(kinds[direction], x, y + 30 * index, name, index + 1)


# pass: 16 follower and 16 cascode slices of 125 um
def make_pass(count=16, width=125, fingers=10, follower_length=0.5, cascode_length=0.5):
    ports = [("vdd", "inout"), ("vcasc", "in"), ("gate", "in"), ("vout", "out"), ("vss", "inout")]
    symbol("atarail_pass", ports)
    sheet = Sheet()
    pins(sheet, ports)
    for index in range(count):
        x = 140 * index
        sheet.nmos("nfet3_03v3_nvt", "nfet_03v3_nvt", x, -200, f"Mc{index + 1}",
                   "vdd", "vcasc", "mid", "vss", width, cascode_length, fingers)
        sheet.nmos("nfet3_03v3_nvt", "nfet_03v3_nvt", x, 0, f"Mf{index + 1}",
                   "mid", "gate", "vout", "vss", width, follower_length, fingers)
    sheet.text(-200, -320, "cascode, 16 x 125 um in 12.5 um fingers")
    sheet.text(-200, -290, "L = 0.5 leaves the follower 0.53 V of VDS at 3.0 V, ss, -40 C, 10 mA", 0.25)
    # start-up catch-up
    sheet.nmos("nfet3_03v3_nvt", "nfet_03v3_nvt", 140 * count + 100, -200, "Mcatch",
               "vdd", "gate", "vcasc", "vss", 4, 0.5, 1)
    sheet.text(140 * count + 160, -230, "Mcatch drags vcasc up behind the gate while vcasc lags the supply ramp,", 0.25)
    sheet.text(140 * count + 160, -205, "so the amplifier can't wind the gate up against a starved follower.", 0.25)
    sheet.text(140 * count + 160, -180, "In regulation vcasc sits 0.5 V or more above the gate and it is off.", 0.25)
    sheet.text(-200, 60, "follower, 16 x 125 um in 12.5 um fingers")
    sheet.text(-200, 90, "L = 0.5 holds the 0.6 to 10 mA VGS change to 115 to 165 mV (droop)", 0.25)
    sheet.text(-200, 115, "Longer L costs gate range and droop because the 0.6 um bin starts 0.13 V higher in VT.", 0.25)
    sheet.write("atarail_pass")


# cgate: 14 MIM units of 29.7 um square, 25 pF
def make_cgate(count=14, side=29.7):
    ports = [("gate", "inout"), ("vss", "inout")]
    symbol("atarail_cgate", ports)
    sheet = Sheet()
    pins(sheet, ports)
    for index in range(count):
        sheet.capacitor(100 * index, 0, f"C{index + 1}", "gate", "vss", side, side)
    sheet.text(-200, 60, f"{count} units of {side} um square (the 30 um generator limit), 1.79 pF each")
    sheet.text(-200, 90, "c0 is the capm top plate and sits on gate", 0.25)
    sheet.write("atarail_cgate")


# cbias: 300 kohm in five 0.69 um segments, 10 pF in six MIM units
def make_cbias(segments=5, res_width=0.69, res_length=126.3, caps=6, side=28.7):
    ports = [("vdd", "inout"), ("vcasc", "out"), ("vss", "inout")]
    symbol("atarail_cbias", ports)
    sheet = Sheet()
    pins(sheet, ports)
    for index in range(segments):
        top = "vdd" if index == 0 else f"r{index}"
        bottom = "vcasc" if index == segments - 1 else f"r{index + 1}"
        sheet.resistor(120 * index, -200, f"R{index + 1}", top, bottom, "vss", res_width, res_length)
    for index in range(caps):
        sheet.capacitor(120 * index, 0, f"C{index + 1}", "vcasc", "vss", side, side)
    sheet.text(-200, -300, f"{segments} x {res_width} / {res_length} um in series, 60 kohm each")
    sheet.text(-200, 60, f"{caps} units of {side} um square, 1.67 pF each")
    sheet.text(-200, 90, "RC near 3 us keeps supply ripple off the cascode gate", 0.25)
    sheet.write("atarail_cbias")


# fbdiv: three 30 kohm units and two dummies in one row
def make_fbdiv(width=1.41, length=129):
    ports = [("vout", "in"), ("fb", "out"), ("vss", "inout")]
    symbol("atarail_fbdiv", ports)
    sheet = Sheet()
    pins(sheet, ports)
    row = [("Rdummy1", "vss", "vss"), ("R1", "vout", "fb"), ("R2", "fb", "tap"),
           ("R3", "tap", "vss"), ("Rdummy2", "vss", "vss")]
    for index, (name, p, m) in enumerate(row):
        sheet.resistor(120 * index, 0, name, p, m, "vss", width, length)
    sheet.text(-200, 60, f"units of {width} / {length} um, 30 kohm and {width * length:.0f} um2 of body")
    sheet.text(-200, 90, "fb = 2/3 vout, dummies at both ends are tied to vss", 0.25)
    sheet.write("atarail_fbdiv")


# bleed: 1 to 20 mirror, 2 um fingers at L = 4
def make_bleed(finger=2, length=4, input_fingers=2, outputs=4, output_fingers=10):
    ports = [("vout", "inout"), ("vss", "inout"), ("ib", "in")]
    symbol("atarail_bleed", ports)
    sheet = Sheet()
    pins(sheet, ports)
    sheet.nmos("nfet3_g5v0d10v5", "nfet_g5v0d10v5", 0, 0, "Mi", "ib", "ib", "vss", "vss",
               finger * input_fingers, length, input_fingers)
    for index in range(outputs):
        sheet.nmos("nfet3_g5v0d10v5", "nfet_g5v0d10v5", 160 + 140 * index, 0, f"Mo{index + 1}",
                   "vout", "ib", "vss", "vss", finger * output_fingers, length, output_fingers)
    sheet.text(-200, 60, f"{finger} um fingers at L = {length}, {input_fingers} in and {outputs * output_fingers} out for 5 to 100 uA")
    sheet.text(-200, 90, "Long L keeps the sink flat with vout, a cascode would need its own bias line", 0.25)
    sheet.write("atarail_bleed")


if __name__ == "__main__":
    make_pass()
    make_cgate()
    make_cbias()
    make_fbdiv()
    make_bleed()
