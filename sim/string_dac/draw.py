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

# Two strings from VREF: the load string feeds the VDACL tree, whose CU current
# would otherwise move the taps that VDACQ reads at the signal frequency.
# Load string: 10.9 squares of 2u rppd, about 2.9 kOhm at tt, 257 kOhm in all
LOAD_SEGMENT = 21.8e-6
# Quiet string: 20.6 squares, about 5.4 kOhm at tt, 484 kOhm in all
QUIET_SEGMENT = 41.25e-6
# Top segment shortening for the PD switch (about 130 Ohm at tt) and each
# string's share of the drop across the 100 Ohm reference source
LOAD_TOP_CUT = 2.19e-6
QUIET_TOP_CUT = 3.24e-6
# Length that stands for the two contact heads of a unit segment (35 Ohm of
# 2u rppd), added for each unit that a merged device replaces
HEADS = 0.27e-6
# Leaves that one device serves at ss_cold: NMOS up to 0.51 V, PMOS from 0.60 V
NMOS_ONLY = range(48, 52)
PMOS_ONLY = range(60, 64)


def switch(sheet, name, x, y, a, b, on, off, w, tap=None):
    """Tree switch from a to b, closed when on is high; a leaf may keep one device."""
    if tap is None or tap not in PMOS_ONLY:
        sheet.mos("nmos", f"{name}N", x, y, a, on, b, w, "0.13u")
    if tap is None or tap not in NMOS_ONLY:
        sheet.mos("pmos", f"{name}P", x + 160, y, a, off, b, w, "0.13u", body="VREF")


def tree(sheet, output, string, x0, w, note):
    """16:1 binary tree from taps 48 to 63 of one string, code0 at the leaves."""
    sheet.text(x0, -400, note, 0.4)
    nodes = [f"{string}{FIRST_TAP + i}" for i in range(2 ** BITS)]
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


def string(sheet, name, prefix, x0, segment, top_cut, note):
    """90 unit segments from VREF through a PD switch, taps 48 to 63 named after the string.

    Segments below tap 48 and above tap 63 are drawn as one device each, of
    the same resistance as their units, since only the used taps need nodes.
    """
    sheet.text(x0, -800, note, 0.4)
    top = f"{name}_top"
    sheet.mos("pmos", f"MPD{prefix[1:]}", x0, -600, top, "pd", "VREF", "30u", "0.13u", body="VREF",
              note="Inside the top segment: about 130 Ohm at tt, +-30 Ohm over corners, 0.1 to 0.2 mV at the taps")
    last = FIRST_TAP + 2 ** BITS - 1
    upper_units = SEGMENTS - last
    devices = [(f"{prefix}TOP", top, f"{name}{last}",
                upper_units * segment - top_cut + (upper_units - 1) * HEADS,
                f"segments {last + 1} to {SEGMENTS} in one device, the top one shortened")]
    devices += [(f"{prefix}{k}", f"{name}{k}", f"{name}{k - 1}", segment, None)
                for k in range(last, FIRST_TAP, -1)]
    devices.append((f"{prefix}BOTTOM", f"{name}{FIRST_TAP}", "VSS",
                    FIRST_TAP * segment + (FIRST_TAP - 1) * HEADS, f"segments 1 to {FIRST_TAP} in one device"))
    for index, (device, upper, lower, length, text) in enumerate(devices):
        x, y = x0 + 200, -400 + 100 * index
        sheet.place("res", x, y, {"p": upper, "m": lower},
                    f"name={device} w=2e-6 l={length:.4e} model=rppd body=sub! spiceprefix=X b=0 m=1")
        if text:
            sheet.text(x + 100, y, text)


def draw(path):
    sheet = Sheet("String DAC: 90 rppd segments, taps 48 to 63, VDAC = 0.48 V + 10 mV x CODE")

    # Ports in the order of the cell interface
    for i, (kind, net) in enumerate([("iopin", "VREF"), ("ipin", "code0"), ("ipin", "code1"), ("ipin", "code2"),
                                     ("ipin", "code3"), ("opin", "VDACQ"), ("opin", "VDACL"), ("ipin", "pd"),
                                     ("ipin", "pdb"), ("iopin", "VDD"), ("iopin", "VSS")]):
        sheet.pin(kind, net, -1600, -1000 + 60 * i)
    sheet.text(-1600, -1100, "pdb is not used: pd alone turns the string off")

    # Reference switches and strings
    string(sheet, "load", "R", -1200, LOAD_SEGMENT, LOAD_TOP_CUT,
           "Load string: 90 equal segments, 10 mV each from 0.9 V, taps to the VDACL tree")
    sheet.text(-1000, 2100, "2u x 21.8u segments: 257 kOhm, 3.5 uA at tt, 44 um2 each for matching")
    string(sheet, "quiet", "RQ", 6000, QUIET_SEGMENT, QUIET_TOP_CUT,
           "Quiet string: 90 equal segments, taps to the VDACQ tree only, no load current")
    sheet.text(6200, 2100, "2u x 41.25u segments: 484 kOhm, 1.9 uA at tt. Both strings draw 5.4 uA at tt and 5.9 uA at ff_hot")

    # Code inputs, clamped in power-down
    for bit in range(BITS):
        y = 2500 + 350 * bit
        sheet.mos("nmos", f"MCLAMP{bit}", -1200, y, f"code{bit}", "pd", "VSS", "0.3u", "0.13u")
        sheet.gate("nor", f"ICODE{bit}", -800, y, [f"code{bit}", "pd"], f"code{bit}_b", "0.3u", "0.6u")
    sheet.text(-1200, 2350, "Code inputs held low and both gate polarities low in power-down: every tree switch is off, "
               "so no NMOS gate sits at VDD over a channel at 0 V (1.3 V of gate tunneling at ff_hot)")

    # Trees and decoupling
    tree(sheet, "VDACQ", "quiet", 0, "16u", "VDACQ tree: 16u switches, at most 20 kOhm in series at ss_cold "
         "against 112 kOhm of quiet string")
    tree(sheet, "VDACL", "load", 2400, "8u", "VDACL tree: 8u switches")
    for j in range(2):
        sheet.place("cap", 4800 + 200 * j, 0, {"c0": "VDACQ", "c1": "VSS"},
                    f"name=CQ{j + 1} model=cap_cmim w=65.78e-6 l=65.78e-6 m=1 spiceprefix=X")
    sheet.text(4800, 100, "VDACQ: 13 pF, which settles to 1 mV in 20 clocks at ss_cold from the quiet string")
    sheet.place("cap", 4800, 600, {"c0": "VDACL", "c1": "VSS"},
                "name=CL1 model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X")
    sheet.text(4800, 700, "VDACL: 8 pF holds the CU bottom plates while they switch; "
               "it charges from the load string, so it is kept small for the wake-up")
    sheet.text(0, -550, "Tree PMOS wells on VREF: every node stays below 0.9 V, and the lower body bias "
               "lowers the worst on-resistance at ss_cold by a third")

    sheet.text(-1600, -1150, "Generated by sim/string_dac/draw.py; edit the generator, not this file.")
    sheet.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parents[1] / "cells" / "string_dac.sch"
    draw(target)
    print(f"draw: wrote {target}")
