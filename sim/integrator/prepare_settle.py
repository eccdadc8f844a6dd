#!/usr/bin/env python3
"""Sine array with its drawn top-plate coupling"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCE = ROOT / "spice" / "sine_array.spice"
TARGET = HERE / "run" / "sine_array_coupled.spice"

sys.path.insert(0, str(ROOT / "tools"))
from sine_array import read_coupling  # noqa: E402


def coupled(text, coupling):
    """The schematic array with each weight's extracted coupling to VG put back.

    The schematic sizes each weight's MIM less the coupling that the drawn
    array adds through its TopMetal1 strap, so without it every weight is
    about 0.5 fF short and the staircase carries a triangle of odd harmonics
    near -68 dBc that the drawn array does not have.
    """
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    added = ["", "* Top-plate coupling of the drawn array, from layout/top_coupling.txt"]
    added += [f"Ccouple{index} top{index} VG {value:.4e}" for index, value in sorted(coupling.items())]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main():
    coupling = read_coupling()
    TARGET.parent.mkdir(exist_ok=True)
    TARGET.write_text("* Written by prepare_settle.py from spice/sine_array.spice\n" + coupled(SOURCE.read_text(), coupling))
    print(f"prepare_settle.py: wrote {TARGET.name} with {len(coupling)} coupling capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
