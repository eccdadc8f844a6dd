"""Waveform records of the whole-generator benches"""

from pathlib import Path

import numpy as np

from .measure import STEPS, RecordError

CLOCK_PERIOD = 1 / 1.28e6

# Sample each clock this long before the next array step
SAMPLE_LEAD = 30e-9

# Uniform samples a clock for the continuous output's harmonics
CONTINUOUS_POINTS = 32


def read(path, columns):
    """Read an ngspice wrdata file with one time column and the named vectors."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: the record is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:1] != ["time"] or any(name not in names for name in columns):
        raise RecordError(f"{path}: the header {names} lacks time or one of {columns}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(names):
        raise RecordError(f"{path}: the record has no rows or ragged rows")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return table[:, 0], {name: table[:, names.index(name)] for name in columns}


def edges(time, signal, level, after=0.0, rising=False):
    """Every time after a moment that a signal falls, or rises, through a level.

    Each crossing is interpolated between its two samples and kept only if
    it lies after the moment, so a search from one edge's own time finds
    the next edge, not the same one again.
    """
    above = signal > level
    found = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    moments = time[found] + (time[found + 1] - time[found]) * (level - signal[found]) / (signal[found + 1] - signal[found])
    return moments[moments > after]


def falling_edge(time, signal, level, after=0.0):
    """The first time after a moment that a signal falls through a level."""
    found = edges(time, signal, level, after)
    if not found.size:
        raise RecordError(f"the signal never falls through {level:.3g} V after {after * 1e6:.2f} us")
    return float(found[0])


def rising_edge(time, signal, level, after=0.0):
    """The first time after a moment that a signal rises through a level."""
    found = edges(time, signal, level, after, rising=True)
    if not found.size:
        raise RecordError(f"the signal never rises through {level:.3g} V after {after * 1e6:.2f} us")
    return float(found[0])


def largest_distance(time, signal, level, start, stop):
    """The largest distance of a signal from a level between two moments."""
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"the window {start * 1e6:.2f} to {stop * 1e6:.2f} us lies outside the record "
                          f"({time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us)")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    return float(np.max(np.abs(np.concatenate([signal[inside], ends]) - level)))


def staircase_distance(time, signal, start, levels, clocks_per_step=1):
    """The largest distance of a signal outside its staircase, step by step.

    levels holds the level before the first step and then one level a step.
    Step k spans a step length from SAMPLE_LEAD before its edge at start,
    as the clock samples do, and its band runs between the levels of steps
    k - 1 and k, so the settling of a step counts and its overshoot does.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2:
        raise RecordError("a staircase needs a level before its first step and one step")
    length = clocks_per_step * CLOCK_PERIOD
    stop = start + (levels.size - 1) * length - SAMPLE_LEAD
    if not time[0] <= start - SAMPLE_LEAD < stop <= time[-1]:
        raise RecordError(f"the staircase from {start * 1e6:.2f} to {stop * 1e6:.2f} us lies outside the record "
                          f"({time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us)")
    largest = 0.0
    for step in range(levels.size - 1):
        first = start + step * length - SAMPLE_LEAD
        last = first + length
        inside = (time > first) & (time < last)
        values = np.concatenate([signal[inside], np.interp([first, last], time, signal)])
        low, high = sorted(levels[step:step + 2])
        outside = np.maximum(low - values, values - high)
        largest = max(largest, float(np.max(outside)))
    return largest


def sample_moments(start, steps, clocks_per_step=1):
    """The moments at the end of the given steps after the edge at start."""
    return start + (np.asarray(steps) + 1) * clocks_per_step * CLOCK_PERIOD - SAMPLE_LEAD


def clock_samples(time, output, start, count, clocks_per_step=1):
    """Sample the output at the end of each step after the edge at start."""
    moments = sample_moments(start, np.arange(count), clocks_per_step)
    if moments[-1] > time[-1]:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.1f} us, before its last clock at "
                          f"{moments[-1] * 1e6:.1f} us: it is truncated")
    return np.interp(moments, time, output)


def step_positions(time, park, level, clocks_per_step=1):
    """The end of the wake-up park, and the position of each whole step after it."""
    if clocks_per_step < 1:
        raise RecordError(f"a step of {clocks_per_step} clocks")
    start = falling_edge(time, park, level)
    count = int((time[-1] - start) / (clocks_per_step * CLOCK_PERIOD))
    return start, (32 + np.arange(count)) % STEPS


def stepping(time, output, park, level, clocks_per_step=1):
    """Step samples from the end of the wake-up park, with the step position of each."""
    start, positions = step_positions(time, park, level, clocks_per_step)
    return clock_samples(time, output, start, positions.size, clocks_per_step), positions


def last_period(samples, positions):
    """The last whole period of clock samples, turned to start at the crest.

    Any 128 consecutive steps of the staircase make one whole period, so the
    bench need not run on to a second crest.
    """
    if len(samples) < STEPS:
        raise RecordError(f"the record holds {len(samples)} clocks of stepping, less than a period: it is truncated")
    window = samples[-STEPS:]
    crest = int(np.flatnonzero(positions[-STEPS:] == 0)[0])
    return np.roll(window, -crest)


def continuous_period(time, output, park, level, clocks_per_step=1, points=CONTINUOUS_POINTS):
    """The last whole period sampled uniformly, points a clock, from the crest step.

    Each step's samples end at its clock-end sample, so the continuous period
    spans the same 128 steps as last_period. The record's own time points
    must lie no further apart than the resampling, or linear interpolation
    would stand in for the settling that the figure measures.
    """
    start, positions = step_positions(time, park, level, clocks_per_step)
    steps = last_period(np.arange(positions.size), positions)
    spacing = clocks_per_step * CLOCK_PERIOD / points
    fractions = np.arange(1, points + 1) * spacing
    moments = (start + steps[:, None] * clocks_per_step * CLOCK_PERIOD + fractions[None, :] - SAMPLE_LEAD).ravel()

    # Check that ngspice stepped finely enough over the window
    inside = time[(time >= moments.min() - spacing) & (time <= moments.max())]
    widest = float(np.max(np.diff(inside))) if inside.size > 1 else np.inf
    if widest > 1.05 * spacing:
        raise RecordError(f"the record's steps reach {widest * 1e9:.1f} ns over the last period, wider than the "
                          f"{spacing * 1e9:.1f} ns of the continuous samples")
    return np.interp(moments, time, output)
