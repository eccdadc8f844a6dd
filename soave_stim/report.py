"""Figures of the whole-generator benches"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, record

TARGET_MEAN = 0.55

# Loop gain per period, 2 CU CT / ((2 CU + CT) CF) with CU = 2 pF, CT = 4 pF, CF = 8 pF
LOOP_GAIN = 0.25

# Clocks after the first dump over which the corrected mean is fitted
AFTER_DUMP = 32


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise measure.RecordError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(place)


def threshold():
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


def sine(path):
    time, vectors = record.read(path, ["out", "park"])
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], threshold())
    period = record.last_period(samples, positions)
    worst, order = measure.worst_harmonic(period)
    return {
        "amplitude_mv": measure.amplitude(period) * 1e3,
        "hd_max_dbc": worst,
        "hd_worst_order": order,
        "mean_mv": float(np.mean(period)) * 1e3,
    }


def mean(path):
    time, vectors = record.read(path, ["out", "park", "share"])
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], threshold())

    # Find the first dump, the clock at p = 66 after the first share
    shared = record.falling_edge(time, vectors["share"], threshold())
    start = record.falling_edge(time, vectors["park"], threshold())
    after_share = int(np.ceil((shared - start) / record.CLOCK_PERIOD)) - 1
    dumps = [i for i in np.flatnonzero(positions == 66) if i >= after_share]
    if not dumps:
        raise measure.RecordError("the record holds no dump after the first share")
    dump = dumps[0]
    if dump < measure.STEPS:
        raise measure.RecordError(f"the first dump comes {dump} clocks after park, before a whole period")
    if dump + AFTER_DUMP > len(samples):
        raise measure.RecordError(f"the record ends less than {AFTER_DUMP} clocks after the first dump")

    # Mean of the first whole period, and the mean fitted just after the dump
    before = float(np.mean(samples[:measure.STEPS]))
    after = measure.fitted_mean(samples[dump:dump + AFTER_DUMP], positions[dump:dump + AFTER_DUMP])
    settled = measure.settled_mean(before, after, LOOP_GAIN)
    return {
        "offset_mv": abs(settled - TARGET_MEAN) * 1e3,
        "mean_before_mv": before * 1e3,
        "mean_after_mv": after * 1e3,
        "mean_settled_mv": settled * 1e3,
    }


def wakeup(path):
    time, vectors = record.read(path, ["out", "park", "pd"])
    level = threshold()
    release = record.falling_edge(time, vectors["pd"], level)
    start = record.falling_edge(time, vectors["park"], level, after=release)

    # Sample on the array's clock grid from the first clock after release
    first = -int(np.floor((start - release) / record.CLOCK_PERIOD))
    count = int((time[-1] - start) / record.CLOCK_PERIOD)
    steps = np.arange(first, count)
    moments = start + (steps + 1) * record.CLOCK_PERIOD - record.SAMPLE_LEAD
    samples = np.interp(moments, time, vectors["out"])
    positions = np.where(steps < 0, -1, (32 + steps) % measure.STEPS)

    period = record.last_period(samples, positions)
    peak = measure.amplitude(period)
    middle = float(np.mean(period))
    index = measure.settle_clocks(samples, positions, middle, peak)
    clocks = (moments[index - 1] - release) / record.CLOCK_PERIOD
    return {"settle_clocks": float(np.ceil(clocks)), "final_amplitude_mv": peak * 1e3, "final_mean_mv": middle * 1e3}


BENCHES = {"sine": sine, "mean": mean, "wakeup": wakeup}


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench not in BENCHES:
        sys.exit(f"report: name one of {', '.join(BENCHES)}")
    path = folder() / "record.txt"
    print(f"report: reading {path}")
    try:
        figures = BENCHES[bench](path)
    except measure.RecordError as error:
        sys.exit(f"report: {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
