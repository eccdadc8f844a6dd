#!/usr/bin/env python3
"""Wake-up excursion against the ideal staircase"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from soave_stim import measure, record  # noqa: E402

TARGET_MEAN = 0.55
CLOCKS_AFTER_PARK = 8


def judge(path, supply):
    """Distance of OUT from 0.55 V before park ends, and from its staircase band after."""
    time, vectors = record.read(path, ["out", "park", "pd"])
    level = supply / 2
    release = record.falling_edge(time, vectors["pd"], level)
    start = record.falling_edge(time, vectors["park"], level, after=release)

    # Fit mean and amplitude over the last period, as the wake-up report does
    count = int((time[-1] - start) / record.CLOCK_PERIOD)
    steps = np.arange(count)
    samples = np.interp(record.sample_moments(start, steps), time, vectors["out"])
    positions = (32 + steps) % measure.STEPS
    period = record.last_period(samples, positions)
    peak = measure.amplitude(period)
    mean = float(np.mean(period))
    print(f"excursion: fitted mean {mean * 1e3:.2f} mV, amplitude {peak * 1e3:.2f} mV", flush=True)

    # Before park ends, OUT against the mean target
    figures = {"before_park_mv": record.largest_distance(time, vectors["out"], TARGET_MEAN, release, start) * 1e3}

    # In each stepping clock, OUT against the band from the previous to the present ideal level
    worst = 0.0
    for clock in range(CLOCKS_AFTER_PARK):
        low_edge, high_edge = start + clock * record.CLOCK_PERIOD, start + (clock + 1) * record.CLOCK_PERIOD
        present = measure.ideal_staircase(32 + clock, mean, peak)
        previous = mean if clock == 0 else measure.ideal_staircase(32 + clock - 1, mean, peak)
        inside = (time > low_edge) & (time < high_edge)
        values = np.concatenate([vectors["out"][inside], np.interp([low_edge, high_edge], time, vectors["out"])])
        above = np.max(values) - max(previous, present)
        below = min(previous, present) - np.min(values)
        outside = max(above, below, 0.0)
        figures[f"clock{clock}_outside_mv"] = outside * 1e3
        worst = max(worst, outside)
    figures["after_park_mv"] = worst * 1e3
    figures["excursion_mv"] = max(figures["before_park_mv"], figures["after_park_mv"])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record.txt of a wake-up run (out, park, pd)")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the run, for the logic threshold")
    arguments = parser.parse_args()
    print(f"excursion: reading {arguments.record}", flush=True)
    try:
        figures = judge(arguments.record, arguments.vdd)
    except measure.RecordError as error:
        sys.exit(f"excursion: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
