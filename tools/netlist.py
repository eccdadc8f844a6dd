#!/usr/bin/env python3
"""Leaf cell netlister"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = {"vdd", "vss", "0", "gnd", "vddl"}
MOS = re.compile(r"(?i)^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$")
DEVICE = re.compile(r"(?i)^[xmrc]\S*\s")

# Estimated wire load per net: a short local wire plus a share per pin
WIRE_BASE_FF = 0.5
WIRE_PER_PIN_FF = 0.25

# Source and drain extension of the kit's layout rules (outer and inner)
OUTER_UM = 0.34
INNER_UM = 0.38


def number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match[1]) * scales.get(match[2].lower(), 1)


def junctions(width, fingers):
    """Drain and source areas and perimeters in m2 and m, as the kit draws them."""
    finger = width / fingers
    outer, inner = OUTER_UM * 1e-6, INNER_UM * 1e-6
    if fingers % 2:
        area = finger * (outer + (fingers - 1) / 2 * inner)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + outer + (fingers - 1) / 2 * inner)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * outer + max(0, (fingers - 2) / 2) * inner)
    drain_area = finger * inner / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * outer + max(fingers - 2, 0) / 2 * inner)
    drain_perimeter = (finger + inner) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def with_junctions(line):
    match = MOS.match(line)
    if not match or re.search(r"(?i)\bas=", line):
        return line
    values = dict(re.findall(r"(\w+)=(\S+)", match[6]))
    width, fingers = number(values["w"]), int(float(values.get("ng", "1")))
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    return (f"{line} as={source_area:.4g} ad={drain_area:.4g} "
            f"ps={source_perimeter:.4g} pd={drain_perimeter:.4g}")


def with_wire_loads(lines, ground):
    """Add one kit parasitic capacitor to ground on every signal net of the subcircuit."""
    pins = {}
    for line in lines:
        if not DEVICE.match(line):
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        for node in words[:-1]:
            pins[node] = pins.get(node, 0) + 1
    loads = []
    for node, count in sorted(pins.items()):
        if node.lower() in SUPPLIES:
            continue
        farads = (WIRE_BASE_FF + WIRE_PER_PIN_FF * count) * 1e-15
        name = re.sub(r"\W", "_", node)
        loads.append(f"XCWIRE_{name} {node} {ground} cparasitic c={farads:.3g}")
    return loads


def netlist(schematic, output, rcfile):
    """Run xschem on one leaf schematic and write its subcircuit with estimated parasitics."""
    home = Path(os.environ.get("HOME", "/tmp")) / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    raw = output.with_suffix(".xschem.spice")
    command = ["xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x",
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(raw.parent), "-N", raw.name, str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not raw.exists():
        sys.exit(f"xschem failed on {schematic}: {done.stderr.strip()}")

    text = raw.read_text().replace("\n+", " ")
    lines = text.split("\n")
    head = next((i for i, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    tail = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if head is None or tail is None:
        sys.exit(f"{raw}: no .subckt in the xschem netlist")
    ports = lines[head].split()[2:]
    ground = next((port for port in ports if port.lower() == "vss"), None)
    if ground is None:
        sys.exit(f"{schematic}: a leaf cell needs a VSS port for its wire loads")

    # Tie the resistors' substrate terminal to the cell's ground
    body = [re.sub(r"(?<=\s)sub!(?=\s|$)", ground, with_junctions(line)) for line in lines[head + 1:tail]]
    body += ["* Estimated wire loads, one kit parasitic capacitor a net"] + with_wire_loads(body, ground)
    header = [f"* {schematic.stem}, netlisted from {schematic.name} by tools/netlist.py (generated)"]
    output.write_text("\n".join(header + [lines[head]] + body + [lines[tail], ""]))
    raw.unlink()
    print(f"netlist: {schematic} -> {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--rcfile", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc")
    arguments = parser.parse_args()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    netlist(arguments.schematic, arguments.output, arguments.rcfile)


if __name__ == "__main__":
    main()
