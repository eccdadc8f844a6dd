"""Charge staircase of the sine array bench"""

import numpy as np

from . import measure, record, report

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


def figures(path):
    """Harmonics and peak charge of the array bench's record."""
    time, vectors = record.read(path, ["charge"])
    period = staircase(time, vectors["charge"])
    worst, order = measure.worst_harmonic(period)
    return {"hd_max_dbc": worst, "hd_worst_order": order, "peak_charge_fc": measure.amplitude(period) * 1e15}


def main():
    report.post("array", "array_charge.txt", figures)


if __name__ == "__main__":
    main()
