#!/usr/bin/env python3
"""Type out the bias, stage2 and pair schematics.

These three sheets were written by this script, device by device, with a
lab_pin on every terminal and no wires. comp.sch and gain_res.sch were written
directly. Run: python3 xschem/draw.py
"""
from pathlib import Path

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PORT_SYM = {"io": "iopin.sym", "i": "ipin.sym", "o": "opin.sym"}


class Sheet:
    def __init__(self, title):
        self.lines = [f"T {{{title}}} -200 -260 0 0 0.4 0.4 {{}}"]
        self.label_count = 0

    def ports(self, ports):
        for index, (kind, name) in enumerate(ports):
            self.lines.append(f"C {{{PORT_SYM[kind]}}} -200 {-180 + 20 * index} 0 0 "
                              f"{{name=p{index + 1} lab={name}}}")

    def label(self, x, y, net, flip):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.label_count} lab={net}}}")

    def mos(self, kind, name, x, y, w, l, nf, d, g, s, b, note):
        self.lines.append(
            f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\n"
            f"W={w}\nL={l}\nnf={nf}\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            "sa=0 sb=0 sd=0\n"
            f"model={kind}\nspiceprefix=X\n}}")
        dy = -30 if kind.startswith("nfet") else 30
        self.label(x + 20, y + dy, d, 1)
        self.label(x - 20, y, g, 0)
        self.label(x + 20, y - dy, s, 1)
        self.label(x + 20, y, b, 1)
        self.lines.append(f"T {{{name} {note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

    def wire_cap(self, name, x, y, value, plus, minus):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          "footprint=1206 device=\"wire load estimate\"}")
        self.label(x, y - 30, plus, 0)
        self.label(x, y + 30, minus, 0)
        self.lines.append(f"T {{{name} wire load estimate}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")

    def write(self, path):
        Path(path).write_text(HEAD + "\n".join(self.lines) + "\n")


def bias(folder):
    sheet = Sheet("bias: pfet current source gate vbp from 10 uA into ibias")
    sheet.ports([("io", "vdd"), ("io", "vss"), ("i", "ibias"), ("i", "pd"), ("o", "vbp")])
    sheet.mos("nfet_01v8", "MB1", 0, 100, 4, 2, 1, "ibias", "ibias", "vss", "vss",
              "long L diode for matching")
    sheet.mos("nfet_01v8", "MB2", 250, 100, 4, 2, 1, "vbp", "ibias", "vss", "vss",
              "copy of MB1, 10 uA")
    sheet.mos("pfet_01v8", "MB3", 500, 100, 20, 2, 2, "vbp", "vbp", "vdd", "vdd",
              "two 10/2 unit fingers, 5 uA each")
    sheet.mos("pfet_01v8", "MI2", 0, 300, 1, 0.15, 1, "pdb", "pd", "vdd", "vdd",
              "minimum inverter")
    sheet.mos("nfet_01v8", "MI1", 0, 450, 0.42, 0.15, 1, "pdb", "pd", "vss", "vss",
              "minimum inverter")
    sheet.mos("pfet_01v8", "MP", 250, 300, 1, 0.15, 1, "vbp", "pdb", "vdd", "vdd",
              "switch, pulls vbp to vdd")
    sheet.mos("nfet_01v8", "MN", 500, 300, 1, 0.15, 1, "ibias", "pd", "vss", "vss",
              "switch, pulls ibias to vss")
    sheet.wire_cap("C1", 750, 100, "30f", "vbp", "vss")
    sheet.write(folder / "bias.sch")


def stage2(folder):
    sheet = Sheet("stage2: common-source second stage")
    sheet.ports([("io", "vdd"), ("io", "vss"), ("i", "v1"), ("i", "vbp"), ("i", "pd"),
                 ("o", "vout")])
    sheet.mos("pfet_01v8", "M7", 0, 100, 300, 2, 30, "vout", "vbp", "vdd", "vdd",
              "thirty unit fingers, 150 uA load, L = 2 for output resistance")
    sheet.mos("nfet_01v8", "M6", 0, 300, 240, 0.75, 30, "vout", "v1", "vss", "vss",
              "thirty 8 um fingers, short L for low v1 capacitance, wide to keep v1 low")
    sheet.mos("nfet_01v8", "MS", 400, 300, 0.42, 0.15, 1, "v1", "pd", "vss", "vss",
              "minimum switch, v1 to vss in power-down")
    sheet.write(folder / "stage2.sch")


def pair(folder):
    sheet = Sheet("first stage: PMOS LVT input pair, NMOS mirror load")
    sheet.ports([("io", "vdd"), ("io", "vss"), ("i", "inp"), ("i", "inn"), ("i", "vbp"),
                 ("o", "v1"), ("io", "tail"), ("io", "mirror")])
    sheet.mos("pfet_01v8", "M5", 250, -100, 50, 2, 5, "tail", "vbp", "vdd", "vdd",
              "five bias unit fingers, 25 uA tail")
    sheet.mos("pfet_01v8_lvt", "M1", 0, 100, 120, 3, 8, "mirror", "inn", "tail", "tail",
              "LVT with body on tail for 0.5 V common mode, L = 3 for gain")
    sheet.mos("pfet_01v8_lvt", "M2", 500, 100, 120, 3, 8, "v1", "inp", "tail", "tail",
              "matches M1 finger for finger")
    sheet.mos("nfet_01v8", "M3", 0, 300, 60, 4, 4, "mirror", "mirror", "vss", "vss",
              "low current density keeps VGS low")
    sheet.mos("nfet_01v8", "M4", 500, 300, 60, 4, 4, "v1", "mirror", "vss", "vss",
              "matches M3, long L for output resistance")
    sheet.write(folder / "pair.sch")


if __name__ == "__main__":
    here = Path(__file__).resolve().parent
    for draw in (bias, stage2, pair):
        draw(here)
