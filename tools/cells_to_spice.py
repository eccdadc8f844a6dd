#!/usr/bin/env python3
"""Kit-cell netlist to SPICE"""

import os
import re
import sys
from pathlib import Path

KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def node(name):
    """A SPICE node for a Verilog net or bus bit, such as sel[5] -> sel5."""
    name = name.strip().lstrip("\\")
    match = re.fullmatch(r"(\w+)\s*\[(\d+)\]", name)
    if match:
        return f"{match[1]}{match[2]}"
    if not re.fullmatch(r"[\w$.]+", name):
        raise ValueError(f"cannot name the net {name!r}")
    return name.replace("$", "_").replace(".", "_")


def kit_pins():
    """Pin order of every kit cell's SPICE subcircuit."""
    pins = {}
    for line in KIT_SPICE.read_text().split("\n"):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def convert(verilog, output):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog.read_text(), flags=re.S)
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\);(.*?)endmodule", text, re.S)
    if not module:
        sys.exit(f"{verilog}: no module")
    name, body = module[1], module[3]

    # Expand the ports bit by bit, in declaration order
    ports = []
    for direction, width, names in re.findall(r"\b(input|output)\s*(\[\d+:\d+\])?\s*([^;]+);", body):
        for port in names.split(","):
            port = port.strip()
            if width:
                high, low = map(int, width[1:-1].split(":"))
                ports += [f"{port}{i}" for i in range(high, low - 1, -1)]
            else:
                ports.append(port)

    # Join nets that an assign makes equal
    alias = {}
    for left, right in re.findall(r"assign\s+([^=]+?)\s*=\s*([^;]+);", body):
        if re.fullmatch(r"\d+'[bh][01]", right.strip()):
            sys.exit(f"{verilog}: constant assign to {left}; map constants to tie cells")
        alias[node(left)] = node(right)

    def resolve(net):
        seen = 0
        while net in alias and seen < 1000:
            net, seen = alias[net], seen + 1
        return net

    pins = kit_pins()
    lines = [f"* {name} mapped onto kit cells, written by tools/cells_to_spice.py from {verilog.name} (generated)",
             f".subckt {name}_cells {' '.join(ports)} VDDL VSS"]
    count = 0
    for cell, instance, connections in re.findall(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", body, re.S):
        if cell not in pins:
            sys.exit(f"{verilog}: {cell} has no SPICE subcircuit in the kit")
        named = {pin: resolve(node(net)) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connections)}
        named |= {"VDD": "VDDL", "VSS": "VSS"}
        missing = [pin for pin in pins[cell] if pin not in named]
        if missing:
            sys.exit(f"{verilog}: {instance} ({cell}) leaves {missing} open")
        lines.append(f"X{node(instance).strip('_')}_{count} {' '.join(named[pin] for pin in pins[cell])} {cell}")
        count += 1

    # Tie output ports that yosys wrote as aliases of inner nets
    for port in ports:
        if resolve(port) != port:
            sys.exit(f"{verilog}: port {port} is an alias of {resolve(port)}; rename before conversion")
    lines.append(f".ends {name}_cells")
    output.write_text("\n".join(lines) + "\n")
    print(f"cells_to_spice: {count} kit cells -> {output}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cells_to_spice.py NETLIST.v OUTPUT.spice")
    convert(Path(sys.argv[1]), Path(sys.argv[2]))


if __name__ == "__main__":
    main()
