#!/usr/bin/env python3
"""Types out the error amplifier as xschem files from the device table below."""
import os

ROOT = os.path.dirname(os.path.abspath(__file__))

# name, kind, drain, gate, source, W, L, nf, x, y, note
DEVICES = [
    ("Mbias", "n", "ib", "ib", "vss", 50, 2, 2, 0, 0, "ib diode, tail / 4"),
    ("Mtail", "n", "tail", "ib", "vss", 200, 2, 8, 300, 0,
     "W/L 100 keeps it in weak inversion, VDS 0.22 V at ss, -40 C"),
    ("Minp", "n", "foldp", "inp", "tail", 120, 1.8, 6, 600, -200,
     "W*L 216 for offset, W/L 67 for gm/Id near 19"),
    ("Minn", "n", "foldn", "inn", "tail", 120, 1.8, 6, 900, -200, ""),
    ("Mpsp", "p", "foldp", "vbp", "vdd", 60, 6, 4, 600, -700,
     "long L for offset and flicker noise"),
    ("Mpsn", "p", "foldn", "vbp", "vdd", 60, 6, 4, 900, -700, ""),
    ("Mpcp", "p", "mirror", "vcp", "foldp", 20, 1, 2, 600, -500,
     "short L keeps the folding pole high"),
    ("Mpcn", "p", "out", "vcp", "foldn", 20, 1, 2, 900, -500, ""),
    ("Mncp", "n", "mirror", "vcn", "sinkp", 10, 1, 1, 1200, -300,
     "low overdrive leaves room under the output"),
    ("Mncn", "n", "out", "vcn", "sinkn", 10, 1, 1, 1500, -300, ""),
    ("Mnmp", "n", "sinkp", "mirror", "vss", 5, 8, 1, 1200, -100,
     "L 8 for offset, high overdrive keeps the mirror pole near 20 MHz"),
    ("Mnmn", "n", "sinkn", "mirror", "vss", 5, 8, 1, 1500, -100, ""),
    ("Mnbp", "n", "vbp", "ib", "vss", 50, 2, 2, 0, -300, "5 uA copies of ib"),
    ("Mpbd", "p", "vbp", "vbp", "vdd", 15, 6, 1, 0, -600, "source copy at 1/4"),
    ("Mnbc", "n", "vcp", "ib", "vss", 50, 2, 2, 300, -300, ""),
    ("Mpcd", "p", "vcp", "vcp", "vdd", 4, 6, 1, 300, -600,
     "weak diode leaves about 0.4 V across the sources"),
    ("Mpbn", "p", "vcn", "vbp", "vdd", 15, 6, 1, 1800, -600, "5 uA into the vcn diode"),
    ("Mncd", "n", "vcn", "vcn", "vss", 1.5, 12, 1, 1800, -300,
     "weak diode leaves about 0.65 V across the mirror"),
]

PINS = [("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
        ("out", "opin"), ("ib", "ipin")]


def schematic(devices):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for index, (name, kind) in enumerate(PINS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-700 + 40 * index} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")
    for name, kind, drain, gate, source, width, length, nf, x, y, note in devices:
        symbol = "nfet3_g5v0d10v5" if kind == "n" else "pfet3_g5v0d10v5"
        body = "vss" if kind == "n" else "vdd"
        model = "nfet_g5v0d10v5" if kind == "n" else "pfet_g5v0d10v5"
        lines.append(
            f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"L={length}\nW={width}\nbody={body}\nnf={nf}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f"sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        for net, px, py, flip in ((top, x + 20, y - 30, 1), (gate, x - 20, y, 0),
                                  (bottom, x + 20, y + 30, 1)):
            label += 1
            lines.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 {flip} {{name=l{label} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 70} {y + 20} 0 0 0.2 0.2 {{}}")
    lines.append("T {Typed out by generate_ea.py, edit the script and not this file} -400 -800 0 0 0.25 0.25 {}")
    return "\n".join(lines) + "\n"


def symbol():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             "L 4 -60 -70 60 0 {}", "L 4 -60 70 60 0 {}", "L 4 -60 -70 -60 70 {}"]
    places = {"vdd": (0, -60, "inout"), "vss": (0, 60, "inout"), "inp": (-80, -20, "in"),
              "inn": (-80, 20, "in"), "out": (80, 0, "out"), "ib": (-80, 50, "in")}
    for name, _ in PINS:
        x, y, direction = places[name]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    lines += ["L 4 -80 -20 -60 -20 {}", "L 4 -80 20 -60 20 {}", "L 4 -80 50 -60 50 {}",
              "L 4 60 0 80 0 {}", "L 4 0 -60 0 -35 {}", "L 4 0 35 0 60 {}",
              "T {+} -55 -30 0 0 0.2 0.2 {}", "T {-} -55 10 0 0 0.2 0.2 {}",
              "T {ib} -55 40 0 0 0.2 0.2 {}", "T {vdd} 5 -60 0 0 0.2 0.2 {}",
              "T {vss} 5 45 0 0 0.2 0.2 {}", "T {out} 40 -15 0 0 0.2 0.2 {}",
              "T {@symname} -50 -95 0 0 0.25 0.25 {}", "T {@name} -50 75 0 0 0.2 0.2 {}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(f"{ROOT}/atarail_ea.sch", "w") as handle:
        handle.write(schematic(DEVICES))
    with open(f"{ROOT}/atarail_ea.sym", "w") as handle:
        handle.write(symbol())
