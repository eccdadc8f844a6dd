#!/usr/bin/env python3
"""Former array switch netlist"""

import subprocess
import sys
from pathlib import Path

# The 13-device cell with its long-channel delay stages, last drawn at this commit
FORMER = "5fb8315"
HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

# Netlist the former sheet and rename its subcircuit
run = HERE / "run"
run.mkdir(exist_ok=True)
sheet = run / "array_switch.sch"
sheet.write_text(subprocess.run(["git", "-C", str(ROOT), "show", f"{FORMER}:cells/array_switch.sch"],
                                check=True, capture_output=True, text=True).stdout)
netlist = run / "array_switch_former.spice"
subprocess.run([sys.executable, str(ROOT / "tools/netlist.py"), str(sheet), str(netlist)], check=True)
text = netlist.read_text().replace(".subckt array_switch ", ".subckt array_switch_former ")
netlist.write_text(text)
print(f"prepare_settle: wrote {netlist}")
