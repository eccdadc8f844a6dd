#!/usr/bin/env python3
"""Integrator settling harmonics"""

import argparse
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CLOCK = 781.25e-9
RELEASE = 3e-6
STEPS = 128
FIRST_POSITION = 33
SAMPLE_LEAD = 30e-9
HARMONICS = range(2, 10)
SUPPLIES = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def read(path):
    """Time and named columns of a wrdata record with vector names."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    table = np.loadtxt(lines[1:])
    if table.ndim != 2 or table.shape[1] != len(names):
        raise SystemExit(f"settle.py: {path} does not hold the columns {names}")
    return {name: table[:, index] for index, name in enumerate(names)}


def harmonics(samples):
    """Harmonics 2 to 9 of one period in dBc, and the fundamental's amplitude."""
    bins = np.fft.rfft(samples) * 2 / samples.size
    fundamental = abs(bins[1])
    return {order: 20 * np.log10(abs(bins[order]) / fundamental) for order in HARMONICS}, fundamental


def period_samples(time, output, points):
    """One period of samples from the first step, turned to start at the crest.

    With points = 1 the sample sits SAMPLE_LEAD before the next step, as the
    whole-generator report takes it. Otherwise the points are uniform over
    each clock, starting at its step edge.
    """
    edges = RELEASE + np.arange(1, STEPS + 1) * CLOCK
    if points == 1:
        moments = edges + CLOCK - SAMPLE_LEAD
    else:
        moments = (edges[:, None] + np.arange(points)[None, :] * CLOCK / points).ravel()
    if moments[-1] > time[-1]:
        raise SystemExit(f"settle.py: the record ends at {time[-1] * 1e6:.2f} us, before {moments[-1] * 1e6:.2f} us")
    samples = np.interp(moments, time, output)

    # Start the period at p = 0, the crest
    crest = (STEPS - FIRST_POSITION) * points
    return np.roll(samples, -crest)


def step_table(time, output, fractions):
    """Each step's remaining error at the given fractions of a clock."""
    edges = RELEASE + np.arange(1, STEPS + 1) * CLOCK
    ends = np.interp(edges - SAMPLE_LEAD, time, output)
    finals = np.interp(edges + CLOCK - SAMPLE_LEAD, time, output)
    rows = []
    for index, edge in enumerate(edges):
        size = finals[index] - ends[index]
        values = np.interp(edge + np.asarray(fractions) * CLOCK, time, output)
        rows.append((FIRST_POSITION + index, size, (finals[index] - values) / size))
    return rows


def report(expected, path, points):
    print(f"settle.py: reading {path}")
    record = read(path)
    time, output = record["time"], record["v(out)"]

    # Name the corner from the record's supply
    supply = float(np.median(record["v(vdd)"]))
    corner = min(SUPPLIES, key=lambda name: abs(SUPPLIES[name] - supply))
    print(f"settle.py: supply {supply:.3f} V, corner {corner}")
    if corner != expected:
        raise SystemExit(f"settle.py: {path.name} holds a run at {corner}, not {expected}")

    # Compare the clock-end and continuous spectra
    figures = {}
    for name, count in (("clock_end", 1), ("continuous", points)):
        levels, fundamental = harmonics(period_samples(time, output, count))
        order = max(levels, key=levels.get)
        figures[name] = levels[order]
        print(f"{name}_amplitude_mv = {fundamental * 1e3:.3f}")
        print(f"{name}_hd_max_dbc = {levels[order]:.2f}")
        print(f"{name}_hd_order = {order}")
        print(f"  {name} " + " ".join(f"H{k} {levels[k]:.1f}" for k in HARMONICS))
    print(f"continuous_gap_db = {figures['continuous'] - figures['clock_end']:.2f}")

    # List the large steps near the mean, down near p = 32 and up near p = 96
    fractions = [0.1, 0.18, 0.25, 0.5]
    print("  step p, size mV, left at " + ", ".join(f"{f:.2f}" for f in fractions) + " of a clock (%)")
    rows = step_table(time, output, fractions)
    for position, size, left in rows:
        if position % STEPS in range(28, 37) or position % STEPS in range(92, 101):
            print(f"  {position % STEPS:4d} {size * 1e3:7.3f} " + " ".join(f"{100 * value:6.1f}" for value in left))

    # Spread of the normalised large steps against their common mean
    largest = max(abs(row[1]) for row in rows)
    large = [row for row in rows if abs(row[1]) > 0.95 * largest]
    left = np.array([row[2] for row in large])
    sizes = np.array([row[1] for row in large])
    spread = np.max(np.abs((left - left.mean(axis=0)) * sizes[:, None]), axis=0)
    print("large_steps = %d" % len(large))
    for fraction, value in zip(fractions, spread):
        print(f"large_step_spread_mv_{int(round(fraction * 100))} = {value * 1e3:.3f}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+", choices=list(SUPPLIES))
    parser.add_argument("--folder", type=Path, default=HERE / "run", help="folder of the settle_CORNER.txt records")
    parser.add_argument("--points", type=int, default=64, help="continuous samples a clock")
    arguments = parser.parse_args()
    for corner in arguments.corners:
        report(corner, arguments.folder / f"settle_{corner}.txt", arguments.points)
    return 0


if __name__ == "__main__":
    sys.exit(main())
