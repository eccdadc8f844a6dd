"""Break-before-make of the array switch"""

import os

import numpy as np

from . import record, report
from .measure import RecordError

# TOP levels of the bench, in mV, as its column suffixes
LEVELS = (40, 55, 70)

# A gate conducts above this share of its settled on current
SHARE = 0.01

# Settled current is read over this span, ending this long before an edge
SETTLE_SPAN = 2e-9
SETTLE_LEAD = 0.2e-9


def settled(time, current, edge):
    """Median magnitude of a current over the settled span before an edge."""
    window = (time >= edge - SETTLE_LEAD - SETTLE_SPAN) & (time <= edge - SETTLE_LEAD)
    if np.count_nonzero(window) < 3:
        raise RecordError(f"the record holds no settled span before the edge at {edge * 1e9:.3f} ns")
    return float(np.median(np.abs(current[window])))


def conduction(time, current, threshold, start, end):
    """Intervals within a window over which a current's magnitude exceeds a threshold.

    An interval that holds at the window's first or last sample is taken to
    begin or end with the window itself.
    """
    inside = (time >= start) & (time <= end)
    moments, magnitude = time[inside], np.abs(current[inside])
    if moments.size < 2:
        raise RecordError(f"the record holds no samples from {start * 1e9:.3f} to {end * 1e9:.3f} ns")

    # Take each crossing of the threshold, either way, interpolated between its samples
    crossings = np.sort(np.concatenate([record.edges(moments, magnitude, threshold, after=-np.inf, rising=True),
                                        record.edges(moments, magnitude, threshold, after=-np.inf)]))
    above = magnitude > threshold
    bounds = [start] if above[0] else []
    bounds += list(crossings)
    if above[-1]:
        bounds.append(end)
    return [(float(bounds[k]), float(bounds[k + 1])) for k in range(0, len(bounds), 2)]


def longest_overlap(first, second):
    """Longest interval in which both lists of intervals hold."""
    longest = 0.0
    for start_first, end_first in first:
        for start_second, end_second in second:
            longest = max(longest, min(end_first, end_second) - max(start_first, start_second))
    return longest


def transfer(time, old, new, old_on, new_on, start, end, names):
    """Overlap and gap of one edge, from the gate that opens to the gate that closes."""
    opening = conduction(time, old, SHARE * old_on, start, end)
    closing = conduction(time, new, SHARE * new_on, start, end)
    if not opening or opening[0][0] > start:
        raise RecordError(f"gate {names[0]} does not conduct at {start * 1e9:.3f} ns, before the edge")
    if opening[-1][1] >= end:
        raise RecordError(f"gate {names[0]} still conducts at {end * 1e9:.3f} ns")
    if not closing or closing[-1][1] < end:
        raise RecordError(f"gate {names[1]} does not conduct at {end * 1e9:.3f} ns, after the edge")
    if closing[0][0] <= start:
        raise RecordError(f"gate {names[1]} already conducts at {start * 1e9:.3f} ns")
    return longest_overlap(opening, closing), closing[0][0] - opening[-1][1]


def measure(path, vdd):
    """Worst overlap and gap of the two gates, for each sel direction and over all TOP levels."""
    columns = ["select"] + [f"{gate}{level}" for level in LEVELS for gate in "ab"]
    time, vectors = record.read(path, columns)
    rise = record.rising_edge(time, vectors["select"], vdd / 2)
    fall = record.falling_edge(time, vectors["select"], vdd / 2, after=rise)

    # Split the record halfway between the edges
    windows = {
        "rise": ((time[0] + rise) / 2, (rise + fall) / 2),
        "fall": ((rise + fall) / 2, (fall + time[-1]) / 2),
    }
    figures = {}
    for direction in ("rise", "fall"):
        overlaps, gaps = [], []
        for level in LEVELS:
            gate_a, gate_b = vectors[f"a{level}"], vectors[f"b{level}"]
            on_a, on_b = settled(time, gate_a, rise), settled(time, gate_b, fall)
            start, end = windows[direction]
            if direction == "rise":
                overlap, gap = transfer(time, gate_a, gate_b, on_a, on_b, start, end, "AB")
            else:
                overlap, gap = transfer(time, gate_b, gate_a, on_b, on_a, start, end, "BA")
            overlaps.append(overlap)
            gaps.append(gap)
        figures[f"overlap_{direction}_ps"] = max(overlaps) * 1e12
        figures[f"gap_{direction}_ps"] = min(gaps) * 1e12
    figures["overlap_ps"] = max(figures["overlap_rise_ps"], figures["overlap_fall_ps"])
    figures["gap_ps"] = min(figures["gap_rise_ps"], figures["gap_fall_ps"])
    return figures


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    report.post("overlap", "switch_overlap.txt", lambda path: measure(path, vdd))


if __name__ == "__main__":
    main()
