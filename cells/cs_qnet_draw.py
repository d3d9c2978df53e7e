#!/usr/bin/env python3
"""Draws cells/cs_qnet.sch from the section equations and the tuned factors below.

Each branch is a chain of pi sections at the branch level R (R_HIGH at 910 MHz, scaling with f0
because the inductors are shared by both bands). The star-side arms of the four branches cancel,
so they are left out. Every capacitor has a high-band part that is always connected and a low-band
addition behind an nfet band switch. The factors were found by a search over whole duplex runs at
both band centres, with gate pulses shaped like the drivers' (62 ps rise, 45 ps fall, 25 ps dead
time at 0.15 V).
"""
import math
import sys

W_HIGH = 2 * math.pi * 910e6
W_LOW = 2 * math.pi * 440e6

# tuned factors
R_HIGH = 273.4
X_ANT = 28.53
L_TRAP = 15.39e-9
SHUNT = {"high": 1.381, "low": 1.754}
SERIES = {"high": 3.49, "low": 1.463}
STAR = {"high": 0.2096, "low": 0.2308}
ANT = {"high": 0.2756, "low": 1.072}
TRAP = {"high": 0.9932, "low": 0.5081}

# pi-section arms for 45 and 67.5 degrees, in units of 1/R and R
ARM_45 = (1 - math.cos(math.pi / 4)) / math.sin(math.pi / 4)
ARM_67 = (1 - math.cos(3 * math.pi / 8)) / math.sin(3 * math.pi / 8)
SERIES_45 = math.sin(math.pi / 4)
SERIES_67 = math.sin(3 * math.pi / 8)

MIM_AREA = 2.0e-15
MIM_EDGE = 0.15e-15
MIM_MAX = 1.75e-12


def level(band):
    return R_HIGH if band == "high" else R_HIGH * W_LOW / W_HIGH


def omega(band):
    return W_HIGH if band == "high" else W_LOW


def values():
    """Element values: inductors in H, capacitors as (high band, low band) in F."""
    shunt_l = R_HIGH / (W_HIGH * ARM_67)
    caps = {}
    for band in ("high", "low"):
        r, w = level(band), omega(band)
        caps.setdefault("c0s", []).append(SERIES[band] / (w * SERIES_67 * r))
        caps.setdefault("c1", []).append(SHUNT[band] * (ARM_67 - ARM_45) / (r * w))
        caps.setdefault("c1s", []).append(SERIES[band] / (w * SERIES_45 * r))
        caps.setdefault("c2", []).append(SHUNT[band] * (ARM_67 + ARM_45) / (r * w))
        caps.setdefault("c3", []).append(SHUNT[band] * 2 * ARM_67 / (r * w))
        caps.setdefault("cst", []).append(STAR[band] / (w * 50))
        caps.setdefault("ctr", []).append(TRAP[band] / ((2 * w) ** 2 * L_TRAP))
        caps.setdefault("cant", []).append(ANT[band] / (w * 50))
    inductors = {
        "lsh": shunt_l,
        "l0m": R_HIGH / (W_HIGH * 2 * ARM_67),
        "l2s": SERIES_45 * R_HIGH / W_HIGH,
        "l3s": SERIES_67 * R_HIGH / W_HIGH,
        "ltr": L_TRAP,
        "la": X_ANT / W_HIGH,
    }
    return inductors, caps


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net, index):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def mim(self, name, x, y, top, bottom, capacitance):
        copies = max(1, math.ceil(capacitance / MIM_MAX))
        each = capacitance / copies
        side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * each)) / (2 * MIM_AREA)
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
                          f"W={side:.2f} L={side:.2f} MF={copies} spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def inductor(self, name, x, y, a, b, henry, note=None):
        self.lines.append(f"C {{ind_q10.sym}} {x} {y} 0 0 {{name={name} l={henry * 1e9:.3g}n fa=400e6 fb=960e6 spiceprefix=X}}")
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        if note:
            self.text(note, x + 20, y - 10)

    def nfet(self, name, x, y, drain, gate, source, width, note=None):
        fingers = max(1, round(width / 5))
        if fingers > 1:
            fingers += fingers % 2
            width = fingers * 5
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={width:g} L=0.15 nf={fingers} "
                          f"model=nfet_01v8 spiceprefix=X}}")
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, "VSS")
        if note:
            self.text(note, x + 40, y - 10)

    def pfet(self, name, x, y, drain, gate, width):
        self.lines.append(f"C {{sky130_fd_pr/pfet_01v8.sym}} {x} {y} 0 0 {{name={name} W={width:g} L=0.15 nf=1 "
                          f"model=pfet_01v8 spiceprefix=X}}")
        self.label(x + 20, y - 30, "VDD")
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, drain)
        self.label(x + 20, y, "VDD")

    def bias(self, name, x, y, node):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W=0.35 L=20 model=res_high_po "
                          f"spiceprefix=X mult=1}}")
        self.label(x, y - 30, node)
        self.label(x, y + 30, "rng")
        self.label(x - 20, y, "VSS")


def switch_width(addition):
    # Ron near 1/(40 w C) in the low band at the slow corner
    return max(2.0, 1.6e14 * addition)


def shunt(sheet, tag, x, y, node, pair):
    high, low = pair
    sheet.mim(f"C{tag}", x, y, node, "VSS", high)
    sheet.mim(f"C{tag}L", x + 200, y, node, f"x{tag}", low - high)
    sheet.nfet(f"M{tag}", x + 180, y + 110, f"x{tag}", "rangeb", "VSS", switch_width(low - high))
    sheet.bias(f"R{tag}", x + 340, y + 80, f"x{tag}")


def series(sheet, tag, x, y, a, b, pair):
    high, low = pair
    sheet.mim(f"C{tag}", x, y, a, b, high)
    sheet.mim(f"C{tag}A", x + 200, y, a, f"x{tag}", 2 * (low - high))
    sheet.nfet(f"M{tag}", x + 180, y + 110, f"x{tag}", "rangeb", f"y{tag}", switch_width(low - high))
    sheet.mim(f"C{tag}B", x + 200, y + 220, f"y{tag}", b, 2 * (low - high))
    sheet.bias(f"R{tag}X", x + 340, y + 80, f"x{tag}")
    sheet.bias(f"R{tag}Y", x + 340, y + 200, f"y{tag}")


def draw():
    inductors, caps = values()
    sheet = Sheet()
    sheet.text("Drawn by cells/cs_qnet_draw.py: change the factors there and run make qnet-schematic", -400, -520, 0.25)
    for index, (kind, net) in enumerate([("iopin", "B0"), ("iopin", "B1"), ("iopin", "B2"), ("iopin", "B3"),
                                         ("iopin", "ANT"), ("ipin", "RANGE"), ("iopin", "VDD"), ("iopin", "VSS")]):
        sheet.port(kind, -400, -440 + 20 * index, net, index)

    sheet.text("RANGE decode", -400, -200, 0.3)
    sheet.text("rangeb turns the band switches on in the low band", -400, -170)
    sheet.text("rng holds both terminals of every off switch at VDD in the high band", -400, -150)
    sheet.nfet("MRN1", -300, 0, "rangeb", "RANGE", "VSS", 1)
    sheet.pfet("MRP1", -300, -100, "rangeb", "RANGE", 2)
    sheet.nfet("MRN2", -150, 0, "rng", "rangeb", "VSS", 1)
    sheet.pfet("MRP2", -150, -100, "rng", "rangeb", 2)

    shunt_l = inductors["lsh"]
    sheet.text("Branch 0, +135 degrees: two high-pass sections", 0, -300, 0.3)
    sheet.text(f"each switch node has the same {shunt_l * 1e9:.3g} nH to VSS, which returns the IF current", 0, -270)
    sheet.inductor("L0", 0, -150, "B0", "VSS", shunt_l)
    series(sheet, "0A", 150, -150, "B0", "m0", caps["c0s"])
    sheet.inductor("L0M", 0, 300, "m0", "VSS", inductors["l0m"], "mid shunt arm")
    series(sheet, "0B", 150, 300, "m0", "st", caps["c0s"])

    sheet.text("Branch 1, +45 degrees: high-pass", 700, -300, 0.3)
    sheet.inductor("L1", 700, -150, "B1", "VSS", shunt_l)
    shunt(sheet, "1", 850, -150, "B1", caps["c1"])
    series(sheet, "1S", 850, 300, "B1", "st", caps["c1s"])

    sheet.text("Branch 2, -45 degrees: low-pass", 1400, -300, 0.3)
    sheet.inductor("L2", 1400, -150, "B2", "VSS", shunt_l)
    shunt(sheet, "2", 1550, -150, "B2", caps["c2"])
    sheet.inductor("L2S", 1400, 300, "B2", "st", inductors["l2s"], "series arm")

    sheet.text("Branch 3, -135 degrees: two low-pass sections", 2100, -300, 0.3)
    sheet.inductor("L3", 2100, -150, "B3", "VSS", shunt_l)
    shunt(sheet, "3", 2250, -150, "B3", caps["c3"])
    sheet.inductor("L3A", 2100, 300, "B3", "m3", inductors["l3s"])
    shunt(sheet, "3M", 2250, 300, "m3", caps["c3"])
    sheet.inductor("L3B", 2100, 750, "m3", "st", inductors["l3s"])

    sheet.text("Star, trap and antenna section", 2800, -300, 0.3)
    sheet.text("the star-side arms of the four branches cancel, so only the match to ANT sits here", 2800, -270)
    shunt(sheet, "ST", 2950, -150, "st", caps["cst"])
    sheet.inductor("LTR", 2800, 300, "st", "trm", inductors["ltr"], "trap near f0 + fM (high band) and f0 + 2 fM (low band)")
    shunt(sheet, "TR", 2950, 300, "trm", caps["ctr"])
    sheet.inductor("LA", 2800, 750, "st", "ANT", inductors["la"], "star to 50 ohm")
    shunt(sheet, "AN", 2950, 750, "ANT", caps["cant"])
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    with open(sys.argv[1], "w") as handle:
        handle.write(draw())
