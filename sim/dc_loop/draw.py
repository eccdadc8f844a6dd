#!/usr/bin/env python3
"""DC loop schematic generator"""

import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# Pin offsets of the kit symbols, unrotated
PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}


class Sheet:
    """An xschem sheet of kit devices joined by net labels at their pins."""

    def __init__(self, title):
        self.lines = [HEADER.rstrip("\n")]
        self.labels = 0
        self.text(-400, -1200, title, 0.6)

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def place(self, kind, x, y, nets, attributes, note=None):
        symbol = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
                  "res": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}[kind]
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, dx >= 0)
        if note:
            self.text(x + 80, y - 20, note)

    def mos(self, kind, name, x, y, d, g, s, w, l, note=None, body=None):
        body = body or ("VSS" if kind == "nmos" else "VDD")
        model = f"sg13_lv_{kind}"
        attributes = f"name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X"
        self.place(kind, x, y, {"d": d, "g": g, "s": s, "b": body}, attributes, note)

    def gate(self, kind, name, x, y, inputs, output, wn, wp, l="0.13u", note=None):
        """Static CMOS inverter, NOR or NAND: the series side is a stack from its rail."""
        stack = [f"{name}_stack{i + 1}" for i in range(len(inputs) - 1)]
        for i, net in enumerate(inputs):
            if kind == "nand":
                chain = [output] + stack + ["VSS"]
                self.mos("nmos", f"{name}N{i + 1}", x + 140 * i, y + 100 + 70 * i, chain[i], net, chain[i + 1], wn, l)
                self.mos("pmos", f"{name}P{i + 1}", x + 140 * i, y - 100, output, net, "VDD", wp, l)
            else:
                chain = ["VDD"] + stack + [output]
                self.mos("nmos", f"{name}N{i + 1}", x + 140 * i, y + 100, output, net, "VSS", wn, l)
                self.mos("pmos", f"{name}P{i + 1}", x + 140 * i, y - 100 - 70 * i, chain[i + 1], net, chain[i], wp, l)
        if note:
            self.text(x + 140 * len(inputs), y - 20, note)

    def tg(self, name, x, y, a, b, on, off, wn, wp=None, well="VDD", note=None):
        """Transmission gate between a and b, closed when on is high."""
        self.mos("nmos", f"{name}N", x, y, a, on, b, wn, "0.13u")
        self.mos("pmos", f"{name}P", x + 160, y, a, off, b, wp or wn, "0.13u", body=well)
        if note:
            self.text(x + 300, y - 20, note)

    def pin(self, kind, net, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def draw(path):
    sheet = Sheet("DC loop: crest and trough samples shared onto CT, then dumped into VG")

    # Ports in the order of the cell interface
    for i, (kind, net) in enumerate([("iopin", "OUT"), ("iopin", "VG"), ("iopin", "VDACL"), ("ipin", "trk1"),
                                     ("ipin", "trk2"), ("ipin", "share"), ("ipin", "pd"), ("ipin", "pdb"),
                                     ("iopin", "VDD"), ("iopin", "VSS")]):
        sheet.pin(kind, net, -900, -1000 + 60 * i)
    sheet.text(-900, -1100, "pdb is not used: every switch is opened through pd alone")

    # Sampling branches, one per crest and trough capacitor
    for i in (1, 2):
        y = -700 + 900 * (i - 1)
        trk, bar, late, lateb = f"trk{i}", f"trk{i}_b", f"trk{i}_late", f"trk{i}_late_b"
        top, bottom, tail = f"top{i}", f"bottom{i}", f"tail{i}"
        sheet.text(-400, y - 200, f"Sampling branch {i}: CU{i} tracks OUT while trk{i} is high", 0.4)

        sheet.mos("nmos", f"MCLAMP{i}", -400, y, trk, "pd", "VSS", "0.3u", "0.13u",
                  "Holds the input low in power-down, so a floating input draws no current")
        sheet.gate("inv", f"IFAST{i}", -400, y + 300, [trk], bar, "0.3u", "0.6u")
        sheet.gate("inv", f"ISLOW{i}", 0, y + 300, [bar], late, "0.15u", "0.15u", "8u",
                   note="L = 8u: a few ns of delay so the VDACL side opens first")
        sheet.gate("inv", f"ILATE{i}", 600, y + 300, [late], lateb, "0.3u", "0.6u")

        sheet.place("res", 1200, y, {"p": "OUT", "m": tail},
                    f"name=R{i} w=0.5e-6 l=47.97e-6 model=rppd body=sub! spiceprefix=X b=9 m=1",
                    "250 kOhm: 300 kHz sampled noise band, 0.5 us lag at crest and trough alike")
        sheet.tg(f"MTRACK{i}", 1500, y, tail, top, late, lateb, "0.5u",
                 note="OUT side: small against 250 kOhm at crest and trough")
        sheet.place("cap", 2100, y, {"c0": top, "c1": bottom},
                    f"name=CU{i} model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X",
                    "2 pF unit, top plate on the node that is shared")
        sheet.tg(f"MBOTTOM{i}", 1500, y + 300, "VDACL", bottom, trk, bar, "1u", well="VDACL",
                 note="VDACL side: gate straight from the input, opens first")
        sheet.tg(f"MREST{i}", 1500, y + 550, "VDACL", bottom, "rest_on", "rest_on_b", "2u", well="VDACL",
                 note="Bottom plate on VDACL while sharing, and until the top plate has left")
        sheet.tg(f"MSHARE{i}", 2400, y + 300, top, "transfer", "share_on", "share_on_b", "1u", well="VDACL",
                 note="2u: the share settles in under 100 ns at ss_cold, where this TG is 36 kOhm um at worst")

    # Share and dump timing
    y = 1300
    sheet.text(-400, y - 200, "Share and dump: CT leaves VG before the CU plates arrive, and returns after they leave", 0.4)
    sheet.mos("nmos", "MCLAMP3", -400, y, "share", "pd", "VSS", "0.3u", "0.13u")
    sheet.gate("inv", "IFAST3", -400, y + 300, ["share"], "share_b", "0.3u", "0.6u")
    sheet.gate("inv", "ISLOW3", 0, y + 300, ["share_b"], "share_late", "0.15u", "0.15u", "8u",
               note="L = 8u: break-before-make of a few ns")
    sheet.gate("inv", "ILATE3", 600, y + 300, ["share_late"], "share_late_b", "0.3u", "0.6u")
    sheet.gate("nor", "INORSHARE", 1200, y + 300, ["share_b", "share_late_b"], "share_on", "0.5u", "1u",
               note="Rises after the slow edge, falls at once")
    sheet.gate("inv", "ISHAREB", 1800, y + 300, ["share_on"], "share_on_b", "0.5u", "1u",
               note="Drives two 1u PMOS gates")
    sheet.gate("nand", "INANDREST", 1200, y + 800, ["share_b", "share_late_b"], "rest_on", "0.5u", "0.5u",
               note="Rises at once, falls after the slow edge, so the top plates leave first")
    sheet.gate("inv", "IRESTB", 1800, y + 800, ["rest_on"], "rest_on_b", "0.5u", "1u")
    sheet.gate("nor", "INORCT", 1200, y + 1300, ["rest_on", "pd"], "ct_on", "0.3u", "0.6u",
               note="CT leaves VG after the bottom plates are on VDACL and returns after they leave; pd opens it")
    sheet.gate("inv", "ICTB", 1800, y + 1300, ["ct_on"], "ct_on_b", "0.3u", "0.6u")

    # Transfer capacitor on the summing node
    sheet.tg("MCT", 2400, y + 300, "VG", "transfer", "ct_on", "ct_on_b", "0.5u", "1u", well="VDACL",
             note="CT to VG: PMOS twice the NMOS, so their gate currents cancel while closed at ff_hot")
    sheet.text(2400, y + 50, "PMOS wells of the switches at VG and VDACL levels sit on VDACL: "
               "no junction leakage into the node that dumps into VG, and a lower threshold at 0.48 to 0.63 V")
    for j in (1, 2):
        sheet.place("cap", 2400 + 200 * j, y + 800, {"c0": "transfer", "c1": "VSS"},
                    f"name=CT{j} model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X")
    sheet.text(2600, y + 900, "CT = 4 pF as two CU units, so alpha = 2 CU CT / ((2 CU + CT) CF) = 0.25 is a unit ratio")

    sheet.text(-400, -1150, "Generated by sim/dc_loop/draw.py; edit the generator, not this file.")
    sheet.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[2] / "cells" / "dc_loop.sch"
    draw(target)
    print(f"draw: wrote {target}")
