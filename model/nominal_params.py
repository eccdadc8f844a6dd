"""Nominal model parameters"""

import argparse
import math
from pathlib import Path

C0 = 4e-12
CELLS = 64

# Capacitance on VG besides the array and CF: the noise gain of 2.6 makes the
# whole of VG 2.6 CF, so CT and the wiring add 20.8 - 8 - 8 = 4.8 pF
DESIGN = [
    ("vg_capacitance", 4.8e-12, "CT, OTA input and wiring, from the noise gain of 2.6"),
    ("feedback_capacitance", 8e-12, "CF = 2 C0"),
    ("gain", 3000.0, "OTA DC gain in hold, about 70 dB"),
    ("v_low", 0.35, "VA"),
    ("v_high", 0.75, "VB"),
    ("offset", 0.0, "no OTA offset"),
    ("alpha", 0.25, "DC loop gain per period"),
    ("loop_injection", 0.0, "no charge from the loop's switches"),
    ("drift", 0.0, "no leakage into VG"),
    ("dac_base", 0.48, "VDACQ at CODE 0"),
    ("dac_step", 0.01, "10 mV a code"),
    ("hold_offset", 0.0, "no OTA offset in hold"),
]


def text():
    """The parameter file, one name and value a line."""
    lines = ["# SOAVE-STIM model parameters: the architecture's design values, not simulated ones",
             "# Written by model/nominal_params.py", ""]

    # Cosine weights, Ci = C0 (cos(pi (i - 1) / 64) - cos(pi i / 64))
    for i in range(1, CELLS + 1):
        weight = C0 * (math.cos(math.pi * (i - 1) / CELLS) - math.cos(math.pi * i / CELLS))
        lines.append(f"weight_{i} {weight:.12e}")

    lines.append("")
    for name, value, about in DESIGN:
        lines.append(f"{name} {value:.12g}  # {about}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", type=Path)
    path = parser.parse_args().path
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text())
    print(f"nominal_params: wrote {path}")


if __name__ == "__main__":
    main()
