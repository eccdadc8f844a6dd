#!/usr/bin/env python3
"""String DAC schematic generator"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "dc_loop"))
from draw import Sheet  # noqa: E402

SEGMENTS = 90
FIRST_TAP = 48
BITS = 4

# Segment: 7.34 squares of 2u rppd, 1944 Ohm at tt, 175 kOhm in all
SEGMENT = "w=2e-6 l=14.73e-6"
# Top segment, shortened by the PD switch (about 130 Ohm at tt) and the 100 Ohm reference source
TOP_SEGMENT = "w=2e-6 l=12.95e-6"

# Leaves that one device serves at ss_cold: NMOS up to 0.51 V, PMOS from 0.60 V
NMOS_ONLY = range(48, 52)
PMOS_ONLY = range(60, 64)


def switch(sheet, name, x, y, a, b, on, off, w, tap=None):
    """Tree switch from a to b, closed when on is high; a leaf may keep one device."""
    if tap is None or tap not in PMOS_ONLY:
        sheet.mos("nmos", f"{name}N", x, y, a, on, b, w, "0.13u")
    if tap is None or tap not in NMOS_ONLY:
        sheet.mos("pmos", f"{name}P", x + 160, y, a, off, b, w, "0.13u", body="VREF")


def tree(sheet, output, x0, w, note):
    """16:1 binary tree from taps 48 to 63, code0 at the leaves."""
    sheet.text(x0, -400, note, 0.4)
    nodes = [f"tap{FIRST_TAP + i}" for i in range(2 ** BITS)]
    for bit in range(BITS):
        merged = []
        for j in range(len(nodes) // 2):
            target = output if len(nodes) == 2 else f"{output}_{bit + 1}_{j}"
            y = -300 + 300 * (2 ** bit) * (2 * j + 1) - 150
            x = x0 + 500 * bit
            leaf = bit == 0
            switch(sheet, f"M{output}{bit}_{2 * j}", x, y - 60, nodes[2 * j], target,
                   f"code{bit}_b", f"code{bit}", w, FIRST_TAP + 2 * j if leaf else None)
            switch(sheet, f"M{output}{bit}_{2 * j + 1}", x, y + 60, nodes[2 * j + 1], target,
                   f"code{bit}", f"code{bit}_b", w, FIRST_TAP + 2 * j + 1 if leaf else None)
            merged.append(target)
        nodes = merged


def draw(path):
    sheet = Sheet("String DAC: 90 rppd segments, taps 48 to 63, VDAC = 0.48 V + 10 mV x CODE")

    # Ports in the order of the cell interface
    for i, (kind, net) in enumerate([("iopin", "VREF"), ("ipin", "code0"), ("ipin", "code1"), ("ipin", "code2"),
                                     ("ipin", "code3"), ("opin", "VDACQ"), ("opin", "VDACL"), ("ipin", "pd"),
                                     ("ipin", "pdb"), ("iopin", "VDD"), ("iopin", "VSS")]):
        sheet.pin(kind, net, -1600, -1000 + 60 * i)
    sheet.text(-1600, -1100, "pdb is not used: pd alone turns the string off")

    # Reference switch and string
    sheet.text(-1200, -800, "String: 90 equal segments, 10 mV each from 0.9 V", 0.4)
    sheet.mos("pmos", "MPD", -1200, -600, "top", "pd", "VREF", "30u", "0.13u", body="VREF",
              note="Inside the top segment: about 130 Ohm at tt, +-30 Ohm over corners, 0.1 to 0.2 mV at the taps")
    for k in range(SEGMENTS, 0, -1):
        upper = "top" if k == SEGMENTS else f"tap{k}"
        lower = "VSS" if k == 1 else f"tap{k - 1}"
        size = TOP_SEGMENT if k == SEGMENTS else SEGMENT
        x, y = -1000 + 300 * ((SEGMENTS - k) // 30), -400 + 80 * ((SEGMENTS - k) % 30)
        sheet.place("res", x, y, {"p": upper, "m": lower},
                    f"name=R{k} {size} model=rppd body=sub! spiceprefix=X b=0 m=1")
    sheet.text(-1000, 2100, "2u x 14.73u segments: 175 kOhm, 5.1 uA at tt and 5.7 uA at most, "
               "29 um2 each for matching")

    # Code inputs, clamped in power-down
    for bit in range(BITS):
        y = 2500 + 350 * bit
        sheet.mos("nmos", f"MCLAMP{bit}", -1200, y, f"code{bit}", "pd", "VSS", "0.3u", "0.13u")
        sheet.gate("nor", f"ICODE{bit}", -800, y, [f"code{bit}", "pd"], f"code{bit}_b", "0.3u", "0.6u")
    sheet.text(-1200, 2350, "Code inputs held low and both gate polarities low in power-down: every tree switch is off, "
               "so no NMOS gate sits at VDD over a channel at 0 V (1.3 V of gate tunneling at ff_hot)")

    # Trees and decoupling
    tree(sheet, "VDACQ", 0, "16u", "VDACQ tree: 16u switches, at most 20 kOhm in series at ss_cold "
         "against 44 kOhm of string")
    tree(sheet, "VDACL", 2400, "8u", "VDACL tree: 8u switches")
    for j in range(4):
        sheet.place("cap", 4800 + 200 * j, 0, {"c0": "VDACQ", "c1": "VSS"},
                    f"name=CQ{j + 1} model=cap_cmim w=65.78e-6 l=65.78e-6 m=1 spiceprefix=X")
    sheet.text(4800, 100, "VDACQ: 26 pF, the most that settles to 1 mV in 20 clocks at ss_cold (about 7.5 uVrms)")
    sheet.place("cap", 4800, 600, {"c0": "VDACL", "c1": "VSS"},
                "name=CL1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X")
    sheet.text(4800, 700, "VDACL: 8 pF holds the CU bottom plates while they switch; "
               "it charges from the same taps, so it is kept small for the wake-up")
    sheet.text(0, -550, "Tree PMOS wells on VREF: every node stays below 0.9 V, and the lower body bias "
               "lowers the worst on-resistance at ss_cold by a third")

    sheet.text(-1600, -1150, "Generated by sim/string_dac/draw.py; edit the generator, not this file.")
    sheet.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parents[1] / "cells" / "string_dac.sch"
    draw(target)
    print(f"draw: wrote {target}")
