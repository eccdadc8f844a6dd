"""Charge staircase of the sine array bench"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, record

# Bench step length and how long before each edge a step is sampled
STEP = 200e-9
SAMPLE_LEAD = 10e-9


def staircase(time, charge):
    """Charge drawn from the VG source at the end of each of the 128 steps, crest first."""
    if time[-1] < measure.STEPS * STEP + STEP - SAMPLE_LEAD:
        raise measure.RecordError(f"the record ends at {time[-1] * 1e6:.2f} us, before the period's last step")
    instants = (np.arange(measure.STEPS) + 1) * STEP - SAMPLE_LEAD
    levels = np.interp(instants, time, charge)

    # Start the period at the crest, after step 64
    return np.roll(levels, -64)


def main():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        sys.exit("array: SIGNOFF_DIR is not set: run this as the array bench's post script")
    path = Path(place) / "array_charge.txt"
    print(f"array: reading {path}")
    try:
        time, vectors = record.read(path, ["charge"])
        period = staircase(time, vectors["charge"])
        worst, order = measure.worst_harmonic(period)
        peak = measure.amplitude(period)
    except measure.RecordError as error:
        sys.exit(f"array: {error}")
    print(f"hd_max_dbc = {worst:.6g}")
    print(f"hd_worst_order = {order}")
    print(f"peak_charge_fc = {peak * 1e15:.6g}")


if __name__ == "__main__":
    main()
