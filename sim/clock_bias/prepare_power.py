#!/usr/bin/env python3
"""Split the clock_bias supply by block for current measurement"""

import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = HERE.parents[1] / "build" / "netlist" / "clock_bias.spice"
TARGET = HERE / "run" / "clock_bias_split.spice"

# Instance name prefixes of each block, as named on cells/clock_bias.sch
BLOCKS = {"XMB": "VDD_BIAS", "XRB": "VDD_BIAS", "XCB": "VDD_BIAS",
          "XMC": "VDD_CLOCK", "XRC": "VDD_CLOCK", "XCC": "VDD_CLOCK",
          "XMR": "VDD_RESET", "XRR": "VDD_RESET", "XCR": "VDD_RESET",
          "XMH": "VDD_HEADER", "XCH": "VDD_HEADER"}


def split(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".subckt"):
            ports = [port for port in words[2:] if port != "VDD"]
            ports[-1:-1] = ["VDD_BIAS", "VDD_CLOCK", "VDD_RESET", "VDD_HEADER"]
            line = " ".join([".subckt", "clock_bias_split"] + ports)
        elif words and words[0][:3] in BLOCKS and not words[0].startswith("XCWIRE"):
            supply = BLOCKS[words[0][:3]]
            line = " ".join(supply if word == "VDD" else word for word in words)
        elif re.search(r"\bVDD\b", line) and not line.startswith("*"):
            sys.exit(f"prepare_power: no block for {words[0]}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if not SOURCE.exists():
        sys.exit(f"prepare_power: {SOURCE} is missing, run make build/netlist/clock_bias.spice")
    TARGET.parent.mkdir(exist_ok=True)
    TARGET.write_text(split(SOURCE.read_text()))
    print(f"prepare_power: {TARGET.relative_to(HERE)}")


if __name__ == "__main__":
    main()
