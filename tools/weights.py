#!/usr/bin/env python3
"""Weight-error listing of the array"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sine_array import COUPLING, read_coupling  # noqa: E402

COMMON_LIMIT = 0.4e-15
RANDOM_LIMIT = 0.7e-15
COUPLING_SPREAD_LIMIT = 0.4e-15
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def couplings(array):
    """Extracted capacitance from each top-plate net to VG, by weight index."""
    found = {}
    for line in array.split("\n"):
        match = re.match(r"(?i)C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", line)
        if not match:
            continue
        nets = {match[1], match[2]}
        if "VG" not in nets:
            continue
        other = (nets - {"VG"} or {""}).pop()
        index = re.fullmatch(r"top(\d+)", other)
        if index:
            found[int(index[1])] = found.get(int(index[1]), 0.0) + float(match[3])
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="spice/sine_array.spice")
    parser.add_argument("--extracted", action="store_true",
                        help="add the extracted top-plate-to-VG coupling to each weight")
    parser.add_argument("--write-coupling", metavar="PATH",
                        help="write the extracted coupling of each weight as a table that tools/sine_array.py reads")
    arguments = parser.parse_args()
    array = Path(arguments.netlist).read_text()
    print(f"weights: reading {arguments.netlist}")
    cards = [line for line in array.split("\n") if re.match(r"\.(param|func)\b", line)]
    capacitors = [line for line in array.split("\n") if re.match(r"X\S+\s+top\d+\s+VG\s+cap_cmim\b", line)]
    if len(capacitors) != 128:
        sys.exit(f"weights: expected 128 capacitor halves, found {len(capacitors)}")

    # Take the coupling from the extraction, or the planned one from the table
    try:
        planned = read_coupling()
    except (OSError, ValueError) as error:
        sys.exit(f"weights: {error}")
    if arguments.extracted:
        coupling = couplings(array)
        if not coupling:
            sys.exit("weights: the extracted netlist holds no capacitance from a top plate to VG")
    else:
        coupling = planned
        print(f"weights: adding the planned coupling of {COUPLING.name} to the schematic's MIMs")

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
    extra = np.array([coupling.get(i, 0.0) for i in index])
    total = np.array(values) + extra
    error = total - ideal
    print(" i   ideal fF     MIM fF   to VG fF   total fF   error aF")
    for i in index:
        print(f"{i:2d} {ideal[i - 1] * 1e15:10.3f} {values[i - 1] * 1e15:10.3f} {extra[i - 1] * 1e15:10.3f} "
              f"{total[i - 1] * 1e15:10.3f} {error[i - 1] * 1e18:10.2f}")
    common, spread = error.mean(), error.std()
    print(f"common_error_ff = {common * 1e15:.4f}")
    print(f"random_error_rms_ff = {spread * 1e15:.4f}")
    ok = abs(common) <= COMMON_LIMIT and spread <= RANDOM_LIMIT
    print(f"weights: {'within' if ok else 'outside'} 0.4 fF common and 0.7 fF rms")
    if arguments.extracted:
        missing = [i for i in index if i not in coupling]
        if missing:
            sys.exit(f"weights: no extracted coupling to VG on top{missing[0]} and {len(missing) - 1} more")
        width = extra.max() - extra.min()
        print(f"coupling_spread_ff = {width * 1e15:.4f}")
        print(f"weights: coupling spread {'within' if width <= COUPLING_SPREAD_LIMIT else 'over'} 0.4 fF")
        change = max(abs(coupling[i] - planned[i]) for i in index)
        print(f"coupling_change_ff = {change * 1e15:.4f}")
        print(f"weights: the extraction differs from {COUPLING.name} by at most {change * 1e18:.1f} aF")
        ok = ok and width <= COUPLING_SPREAD_LIMIT

    # Write the extracted coupling for the generator
    if arguments.write_coupling:
        if not arguments.extracted:
            sys.exit("weights: --write-coupling needs --extracted")
        table = ["# Top-plate-to-VG coupling of each weight in fF",
                 f"# Generated by tools/weights.py --extracted from {arguments.netlist}.",
                 "# tools/sine_array.py subtracts it from each weight's MIM."]
        table += [f"{i} {coupling[i] * 1e15:.4f}" for i in index]
        Path(arguments.write_coupling).write_text("\n".join(table) + "\n")
        print(f"weights: wrote {arguments.write_coupling}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
