#!/usr/bin/env python3
"""Weight-error listing of the schematic array"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

COMMON_LIMIT = 0.4e-15
RANDOM_LIMIT = 0.7e-15
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def main():
    array = Path(sys.argv[1] if len(sys.argv) > 1 else "spice/sine_array.spice").read_text()
    cards = [line for line in array.split("\n") if re.match(r"\.(param|func)\b", line)]
    capacitors = [line for line in array.split("\n") if re.match(r"Xcap\d+[ab] ", line)]
    if len(capacitors) != 128:
        sys.exit(f"weights: expected 128 capacitor halves, found {len(capacitors)}")

    # Drive each top plate alone and read its capacitance at 1 MHz
    lines = ["* SOAVE-STIM array weights", f".lib {KIT}/models/cornerCAP.lib cap_typ", *cards]
    for i in range(1, 65):
        lines.append(f"V{i} top{i} 0 dc 0 ac 1")
    lines += [re.sub(r" VG ", " 0 ", line) for line in capacitors]
    lines += [".control", "ac lin 1 1meg 1meg"]
    lines += [f"print imag(i(v{i}))/(2*pi*1e6)" for i in range(1, 65)]
    lines += [".endc", ".end"]

    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        (Path(folder) / "weights.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "weights.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2"})
    values = [abs(float(value)) for value in re.findall(r"(?m)^imag\S* = *([-+0-9.eE]+)", done.stdout)]
    if done.returncode or len(values) != 64:
        sys.exit(f"weights: ngspice failed or printed {len(values)} of 64 weights")

    # Compare with the cosine weights of C0 = 4 pF
    index = np.arange(1, 65)
    ideal = 4e-12 * (np.cos(np.pi * (index - 1) / 64) - np.cos(np.pi * index / 64))
    error = np.array(values) - ideal
    print(" i   ideal fF   schematic fF   error aF")
    for i, (want, got, off) in enumerate(zip(ideal, values, error), 1):
        print(f"{i:2d} {want * 1e15:10.3f} {got * 1e15:14.3f} {off * 1e18:10.2f}")
    common, spread = error.mean(), error.std()
    print(f"common_error_ff = {common * 1e15:.4f}")
    print(f"random_error_rms_ff = {spread * 1e15:.4f}")
    ok = abs(common) <= COMMON_LIMIT and spread <= RANDOM_LIMIT
    print(f"weights: {'within' if ok else 'outside'} 0.4 fF common and 0.7 fF rms")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
