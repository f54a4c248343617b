"""Draws the ccro schematics (cells/ccro/*.sch) and their symbols from the sizes below."""

import json
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CELL = os.path.join(ROOT, "cells", "ccro")
RC = os.path.join(ROOT, "xschemrc")

# SIZES
SIZES = {
    "ring_l": 0.18,
    "ring_wn": 1.7,
    "ring_wp": 3.4,
    "couple_wn": 0.42,
    "couple_wp": 0.85,
    "mux_data_scale": 1.5,
    "mux_select_scale": 2.0,
    "hold_wp": 1.5,
    "hold_wn": 1.0,
    "tap_wn": 1.0,
    "tap_wp": 2.0,
    "header_w": 80.0,
    "header_nf": 40,
    "header_l": 0.35,
    "decap_w": 5.0,
    "decap_l": 5.0,
    "decap_mult": 4,
    "unit_w": 0.42,
    "unit_fingers": 2,
    "unit_l": [0.72, 0.78, 0.85, 0.92, 0.99, 1.07, 1.15, 1.24, 1.34, 1.45, 1.56, 1.68, 1.81, 1.95, 2.1],
    "logic_wn": 0.5,
    "logic_wp": 1.0,
    "drive_wn": 1.0,
    "drive_wp": 2.0,
    "wire_node": "4f",
}
OVERRIDE = os.environ.get("CCRO_SIZES")
if OVERRIDE:
    with open(OVERRIDE) as handle:
        SIZES.update(json.load(handle))

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
MOS_TAIL = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)
MOS_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
}


def fmt(value):
    return f"{value:.4g}" if isinstance(value, float) else str(value)


class Sheet:
    def __init__(self, name):
        self.name = name
        self.lines = [HEADER.rstrip("\n")]
        self.ports = []
        self.slot = 0
        self.labels = 0
        self.texts = []

    def place(self, pitch=200):
        column, row = self.slot % 12, self.slot // 12
        self.slot += 1
        return 200 + column * pitch * 2, 200 + row * pitch * 2

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, nf=1, mult=1, note=None, flavor=""):
        x, y = self.place()
        model = f"{kind}_01v8{flavor}"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={fmt(l)} W={fmt(w)} nf={nf} "
            f"mult={mult} {MOS_TAIL} model={model} spiceprefix=X}}"
        )
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.note(x + 40, y - 60, note)

    def wire_cap(self, name, net, value, what):
        x, y = self.place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m=1}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")
        self.note(x + 40, y - 60, what)

    def inst(self, symbol, name, nets, note=None):
        pins = symbol_pins(symbol)
        x, y = self.place(pitch=400)
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (dx, dy) in pins.items():
            self.label(x + dx, y + dy, nets[pin])
        missing = set(nets) - set(pins)
        if missing:
            raise ValueError(f"{symbol} has no pins {missing}")
        if note:
            self.note(x - 100, y - 120, note)

    def port(self, kind, net):
        self.ports.append((kind, net))

    def write(self):
        for index, (kind, net) in enumerate(self.ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {-2000 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}")
        with open(os.path.join(CELL, self.name + ".sch"), "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def symbol_pins(symbol):
    text = open(os.path.join(CELL, symbol + ".sym")).read()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir", text, re.M):
        x1, y1, x2, y2 = (float(v) for v in match.groups()[:4])
        pins[match.group(5)] = (round((x1 + x2) / 2), round((y1 + y2) / 2))
    return pins


def make_symbol(name):
    subprocess.run(
        ["xschem", "-q", "-x", "--no_x", "--rcfile", RC, "--tcl", "set undo_type memory",
         "--command", "xschem make_symbol; exit", name + ".sch"],
        cwd=CELL, check=True, stdout=subprocess.DEVNULL,
    )


# LOGIC GATES ON VDD
def logic_gates():
    wn, wp = SIZES["logic_wn"], SIZES["logic_wp"]

    sheet = Sheet("ccro_inv")
    sheet.mos("pfet", "M1", "Y", "A", "VDD", "VDD", wp, 0.15)
    sheet.mos("nfet", "M2", "Y", "A", "VSS", "VSS", wn, 0.15)
    for kind, net in (("ipin", "A"), ("opin", "Y"), ("iopin", "VDD"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    sheet = Sheet("ccro_drv")
    sheet.mos("pfet", "M1", "Y", "A", "VDD", "VDD", SIZES["drive_wp"], 0.15, note="band line driver")
    sheet.mos("nfet", "M2", "Y", "A", "VSS", "VSS", SIZES["drive_wn"], 0.15)
    for kind, net in (("ipin", "A"), ("opin", "Y"), ("iopin", "VDD"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    sheet = Sheet("ccro_nand2")
    sheet.mos("pfet", "M1", "Y", "A", "VDD", "VDD", wp, 0.15)
    sheet.mos("pfet", "M2", "Y", "B", "VDD", "VDD", wp, 0.15)
    sheet.mos("nfet", "M3", "Y", "A", "n1", "VSS", 2 * wn, 0.15)
    sheet.mos("nfet", "M4", "n1", "B", "VSS", "VSS", 2 * wn, 0.15)
    for kind, net in (("ipin", "A"), ("ipin", "B"), ("opin", "Y"), ("iopin", "VDD"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    sheet = Sheet("ccro_nor2")
    sheet.mos("pfet", "M1", "p1", "A", "VDD", "VDD", 2 * wp, 0.15)
    sheet.mos("pfet", "M2", "Y", "B", "p1", "VDD", 2 * wp, 0.15)
    sheet.mos("nfet", "M3", "Y", "A", "VSS", "VSS", wn, 0.15)
    sheet.mos("nfet", "M4", "Y", "B", "VSS", "VSS", wn, 0.15)
    for kind, net in (("ipin", "A"), ("ipin", "B"), ("opin", "Y"), ("iopin", "VDD"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    # Y = not (A and B or C)
    sheet = Sheet("ccro_aoi21")
    sheet.mos("pfet", "M1", "p1", "A", "VDD", "VDD", 2 * wp, 0.15)
    sheet.mos("pfet", "M2", "p1", "B", "VDD", "VDD", 2 * wp, 0.15)
    sheet.mos("pfet", "M3", "Y", "C", "p1", "VDD", 2 * wp, 0.15)
    sheet.mos("nfet", "M4", "Y", "A", "n1", "VSS", 2 * wn, 0.15)
    sheet.mos("nfet", "M5", "n1", "B", "VSS", "VSS", 2 * wn, 0.15)
    sheet.mos("nfet", "M6", "Y", "C", "VSS", "VSS", wn, 0.15)
    for kind, net in (("ipin", "A"), ("ipin", "B"), ("ipin", "C"), ("opin", "Y"), ("iopin", "VDD"),
                      ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()


# RING CELLS ON VLOC
def ring_cells():
    l = SIZES["ring_l"]
    wn, wp = SIZES["ring_wn"], SIZES["ring_wp"]

    sheet = Sheet("ccro_stage")
    sheet.mos("pfet", "M1", "OUT", "IN", "VLOC", "VLOC", wp, l, note="2x min L: flicker")
    sheet.mos("nfet", "M2", "OUT", "IN", "VSS", "VSS", wn, l, note="2x min L: flicker")
    for kind, net in (("ipin", "IN"), ("opin", "OUT"), ("iopin", "VLOC"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    sheet = Sheet("ccro_couple")
    sheet.mos("pfet", "M1", "OUT", "IN", "VLOC", "VLOC", SIZES["couple_wp"], l, note="k = 1/4 of a ring stage")
    sheet.mos("nfet", "M2", "OUT", "IN", "VSS", "VSS", SIZES["couple_wn"], l, note="k = 1/4 of a ring stage")
    for kind, net in (("ipin", "IN"), ("opin", "OUT"), ("iopin", "VLOC"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    # D0 is the ring's own feedback, D1 the alternate input
    data, select = SIZES["mux_data_scale"], SIZES["mux_select_scale"]
    sheet = Sheet("ccro_mux")
    for branch in "01":
        sheet.mos("pfet", f"MP{branch}S", f"p{branch}", f"E{branch}B", "VLOC", "VLOC", select * wp, l,
                  note="stack sized for a ring stage's drive")
        sheet.mos("pfet", f"MP{branch}D", "OUT", f"D{branch}", f"p{branch}", "VLOC", data * wp, l)
        sheet.mos("nfet", f"MN{branch}D", "OUT", f"D{branch}", f"n{branch}", "VSS", data * wn, l)
        sheet.mos("nfet", f"MN{branch}S", f"n{branch}", f"E{branch}", "VSS", "VSS", select * wn, l)
    sheet.mos("pfet", "MHU", "OUT", "HUB", "VLOC", "VLOC", SIZES["hold_wp"], 0.15,
              note="holds the start pattern against a coupling inverter")
    sheet.mos("nfet", "MHD", "OUT", "HD", "VSS", "VSS", SIZES["hold_wn"], 0.15)
    for kind, net in (("ipin", "D0"), ("ipin", "D1"), ("ipin", "E0"), ("ipin", "E0B"), ("ipin", "E1"),
                      ("ipin", "E1B"), ("ipin", "HUB"), ("ipin", "HD"), ("opin", "OUT"), ("iopin", "VLOC"),
                      ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    # node polarity kept: a ring-sized stage on VLOC, then a VDD inverter
    sheet = Sheet("ccro_tap")
    sheet.mos("pfet", "M1", "mid", "IN", "VLOC", "VLOC", wp, l, note="ring stage copy: same load on every node")
    sheet.mos("nfet", "M2", "mid", "IN", "VSS", "VSS", wn, l)
    sheet.mos("pfet", "M3", "OUT", "mid", "VDD", "VDD", SIZES["tap_wp"], 0.15)
    sheet.mos("nfet", "M4", "OUT", "mid", "VSS", "VSS", SIZES["tap_wn"], 0.15)
    for kind, net in (("ipin", "IN"), ("opin", "OUT"), ("iopin", "VLOC"), ("iopin", "VDD"), ("iopin", "VSS")):
        sheet.port(kind, net)
    sheet.write()

    # each step is a pair of unit fingers; its length sets the step, so code n gives r**n of code 0's period
    sheet = Sheet("ccro_band")
    fingers = SIZES["unit_fingers"]
    for step, length in enumerate(SIZES["unit_l"], start=1):
        sheet.mos("nfet", f"MC{step}", "NODE", f"G{step}", "NODE", "VSS", round(fingers * SIZES["unit_w"], 3),
                  length, nf=fingers, note=f"step {step}")
    sheet.port("iopin", "NODE")
    for step in range(1, 16):
        sheet.port("ipin", f"G{step}")
    sheet.port("iopin", "VSS")
    sheet.write()


# BAND DECODER AND MUX CONTROL
def control_cells():
    # G(j) is high when the code is j or more
    sheet = Sheet("ccro_decode")
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    sheet.inst("ccro_nor2", "x1", {"A": "BAND3", "B": "BAND2", "Y": "x1b", **supplies})
    sheet.inst("ccro_inv", "x2", {"A": "x1b", "Y": "x1", **supplies})
    sheet.inst("ccro_nand2", "x3", {"A": "BAND3", "B": "BAND2", "Y": "x3b", **supplies})
    sheet.inst("ccro_inv", "x4", {"A": "x3b", "Y": "x3", **supplies})
    sheet.inst("ccro_nor2", "x5", {"A": "BAND1", "B": "BAND0", "Y": "y1b", **supplies})
    sheet.inst("ccro_inv", "x6", {"A": "y1b", "Y": "y1", **supplies})
    sheet.inst("ccro_nand2", "x7", {"A": "BAND1", "B": "BAND0", "Y": "y3b", **supplies})
    sheet.inst("ccro_inv", "x8", {"A": "y3b", "Y": "y3", **supplies})
    coarse = {1: "x1", 2: "BAND3", 3: "x3"}
    fine = {1: "y1", 2: "BAND1", 3: "y3"}
    for c in (1, 2, 3):
        sheet.inst("ccro_nor2", f"xt{c}", {"A": "x1", "B": fine[c], "Y": f"T{c}", **supplies})
        sheet.inst("ccro_aoi21", f"xt{4 + c}", {"A": "x1", "B": fine[c], "C": "BAND3", "Y": f"T{4 + c}", **supplies})
        sheet.inst("ccro_aoi21", f"xt{8 + c}", {"A": "BAND3", "B": fine[c], "C": "x3", "Y": f"T{8 + c}", **supplies})
        sheet.inst("ccro_nand2", f"xt{12 + c}", {"A": "x3", "B": fine[c], "Y": f"T{12 + c}", **supplies})
    sheet.inst("ccro_inv", "xt4", {"A": coarse[1], "Y": "T4", **supplies})
    sheet.inst("ccro_inv", "xt8", {"A": coarse[2], "Y": "T8", **supplies})
    sheet.inst("ccro_inv", "xt12", {"A": coarse[3], "Y": "T12", **supplies})
    for bit in (3, 2, 1, 0):
        sheet.port("ipin", f"BAND{bit}")
    for step in range(1, 16):
        sheet.inst("ccro_drv", f"xg{step}", {"A": f"T{step}", "Y": f"G{step}", **supplies})
    for step in range(1, 16):
        sheet.port("opin", f"G{step}")
    sheet.port("iopin", "VDD")
    sheet.port("iopin", "VSS")
    sheet.write()

    # PAT low holds A0 and C0 high and B0 low, PAT high the complement
    sheet = Sheet("ccro_ctrl")
    sheet.inst("ccro_inv", "x1", {"A": "SEL", "Y": "selb", **supplies})
    sheet.inst("ccro_inv", "x2", {"A": "OSC_EN", "Y": "ENB", **supplies})
    sheet.inst("ccro_inv", "x3", {"A": "PAT", "Y": "patb", **supplies})
    sheet.inst("ccro_nand2", "x4", {"A": "SEL", "B": "OSC_EN", "Y": "E1B", **supplies})
    sheet.inst("ccro_inv", "x5", {"A": "E1B", "Y": "E1", **supplies})
    sheet.inst("ccro_nand2", "x6", {"A": "selb", "B": "OSC_EN", "Y": "E0B", **supplies})
    sheet.inst("ccro_inv", "x7", {"A": "E0B", "Y": "E0", **supplies})
    sheet.inst("ccro_inv", "x8", {"A": "ENB", "Y": "EN", **supplies})
    sheet.inst("ccro_nand2", "x9", {"A": "ENB", "B": "patb", "Y": "HUB1", **supplies})
    sheet.inst("ccro_nor2", "x10", {"A": "OSC_EN", "B": "patb", "Y": "HD1", **supplies})
    sheet.inst("ccro_nand2", "x11", {"A": "ENB", "B": "PAT", "Y": "HUB2", **supplies})
    sheet.inst("ccro_nor2", "x12", {"A": "OSC_EN", "B": "PAT", "Y": "HD2", **supplies})
    for net in ("SEL", "OSC_EN", "PAT"):
        sheet.port("ipin", net)
    for net in ("E0", "E0B", "E1", "E1B", "EN", "ENB", "HUB1", "HD1", "HUB2", "HD2"):
        sheet.port("opin", net)
    sheet.port("iopin", "VDD")
    sheet.port("iopin", "VSS")
    sheet.write()


# TOP
def top():
    sheet = Sheet("ccro")
    lines = {f"G{j}": f"g{j}" for j in range(1, 16)}
    rail = {"VLOC": "VLOC", "VSS": "VSS"}

    sheet.mos("pfet", "MH", "VLOC", "VCTRL", "VDD", "VDD", SIZES["header_w"], SIZES["header_l"],
              nf=SIZES["header_nf"], flavor="_lvt",
              note="low-threshold header: strong inversion over the whole window")
    sheet.mos("nfet", "MD", "VSS", "VLOC", "VSS", "VSS", SIZES["decap_w"], SIZES["decap_l"],
              mult=SIZES["decap_mult"], note="VLOC decoupling")

    sheet.inst("ccro_ctrl", "xctrl", {"SEL": "SEL", "OSC_EN": "OSC_EN", "PAT": "PAT", "E0": "ea0", "E0B": "ea0b",
                                      "E1": "ea1", "E1B": "ea1b", "EN": "en", "ENB": "enb", "HUB1": "hub1",
                                      "HD1": "hd1", "HUB2": "hub2", "HD2": "hd2", "VDD": "VDD", "VSS": "VSS"})
    sheet.inst("ccro_decode", "xdec", {"BAND3": "BAND3", "BAND2": "BAND2", "BAND1": "BAND1", "BAND0": "BAND0",
                                       **lines, "VDD": "VDD", "VSS": "VSS"})

    # rings
    sheet.inst("ccro_mux", "xa0", {"D0": "A2", "D1": "RS", "E0": "ea0", "E0B": "ea0b", "E1": "ea1", "E1B": "ea1b",
                                   "HUB": "hub1", "HD": "hd1", "OUT": "A0", **rail}, note="injection mux")
    sheet.inst("ccro_mux", "xb0", {"D0": "B2", "D1": "VLOC", "E0": "en", "E0B": "enb", "E1": "VSS", "E1B": "VDD",
                                   "HUB": "hub2", "HD": "hd2", "OUT": "B0", **rail}, note="dummy mux")
    sheet.inst("ccro_mux", "xc0", {"D0": "C2", "D1": "VLOC", "E0": "en", "E0B": "enb", "E1": "VSS", "E1B": "VDD",
                                   "HUB": "hub1", "HD": "hd1", "OUT": "C0", **rail}, note="dummy mux")
    for ring in "ABC":
        sheet.inst("ccro_stage", f"x{ring.lower()}1", {"IN": f"{ring}0", "OUT": f"{ring}1", **rail})
        sheet.inst("ccro_stage", f"x{ring.lower()}2", {"IN": f"{ring}1", "OUT": f"{ring}2", **rail})

    # coupling, twisted closure C2 -> A0
    hops = [("A0", "B0"), ("B0", "C0"), ("C0", "A1"), ("A1", "B1"), ("B1", "C1"), ("C1", "A2"), ("A2", "B2"),
            ("B2", "C2"), ("C2", "A0")]
    for index, (source, target) in enumerate(hops):
        sheet.inst("ccro_couple", f"xk{index}", {"IN": source, "OUT": target, **rail})

    # REF stage with A2's coupling load
    sheet.inst("ccro_stage", "xref", {"IN": "REF", "OUT": "RS", **rail}, note="REF stage: copy of stage 2")
    sheet.inst("ccro_couple", "xkr", {"IN": "REF", "OUT": "RS", **rail}, note="as C1 into A2")
    sheet.inst("ccro_couple", "xkd", {"IN": "RS", "OUT": "rsd", **rail}, note="as A2 into B2")

    nodes = ["A0", "A1", "A2", "B0", "B1", "B2", "C0", "C1", "C2", "RS"]
    for node in nodes:
        sheet.inst("ccro_band", f"xband{node.lower()}", {"NODE": node, **lines, "VSS": "VSS"})
    for node in nodes:
        out = "PREF" if node == "RS" else "P" + node
        sheet.inst("ccro_tap", f"xtap{node.lower()}", {"IN": node, "OUT": out, "VLOC": "VLOC", "VDD": "VDD",
                                                      "VSS": "VSS"})
    for node in nodes:
        sheet.wire_cap(f"Cw{node.lower()}", node, SIZES["wire_node"], "node wire")
    sheet.wire_cap("Cwrsd", "rsd", SIZES["wire_node"], "node wire")

    for kind, net in (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VCTRL"), ("iopin", "VLOC"), ("ipin", "REF"),
                      ("ipin", "SEL"), ("ipin", "OSC_EN"), ("ipin", "PAT"), ("ipin", "BAND3"), ("ipin", "BAND2"),
                      ("ipin", "BAND1"), ("ipin", "BAND0")):
        sheet.port(kind, net)
    for net in ("PA0", "PA1", "PA2", "PB0", "PB1", "PB2", "PC0", "PC1", "PC2", "PREF"):
        sheet.port("opin", net)
    sheet.write()


def main():
    os.makedirs(CELL, exist_ok=True)
    logic_gates()
    for name in ("ccro_inv", "ccro_drv", "ccro_nand2", "ccro_nor2", "ccro_aoi21"):
        make_symbol(name)
    ring_cells()
    for name in ("ccro_stage", "ccro_couple", "ccro_mux", "ccro_tap", "ccro_band"):
        make_symbol(name)
    control_cells()
    for name in ("ccro_decode", "ccro_ctrl"):
        make_symbol(name)
    top()


if __name__ == "__main__":
    sys.exit(main())
