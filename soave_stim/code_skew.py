"""Figures of the CODE step with skewed bits"""

import numpy as np

from . import record, report
from .measure import RecordError

# Largest distance of a weighed bit sum from a whole code, in codes
CODE_TOLERANCE = 0.1


def codes_at(time, weighed, moments, vdd):
    """The codes that a sum of bit voltages, each weighed by its place, holds at given moments."""
    values = np.interp(moments, time, weighed) / vdd
    codes = np.rint(values)
    off = np.abs(values - codes)
    if np.any(off > CODE_TOLERANCE) or np.any(codes < 0) or np.any(codes > 15):
        worst = int(np.argmax(off))
        raise RecordError(f"the bits weigh {values[worst]:.3f} codes at {moments[worst] * 1e6:.3f} us, "
                          "not a whole code from 0 to 15")
    return codes.astype(int)


def runs(codes):
    """The codes in order with repeats collapsed."""
    return [int(code) for k, code in enumerate(codes) if k == 0 or code != codes[k - 1]]


def sequences(time, vectors, vdd):
    """The CODE pins at each phi1 edge and the CODE applied in each clock, in order.

    The pins are read at the phi1 rising edges, where the sequencer's first
    flops take them, and the applied CODE half a clock after each edge. An
    applied CODE is unsettled when the pins never held it on two successive
    edges, as a mix of old and new bits caught at one edge would be.
    """
    edges = record.edges(time, vectors["phi1"], vdd / 2, rising=True)
    edges = edges[edges + record.CLOCK_PERIOD / 2 <= time[-1]]
    if edges.size < 2:
        raise RecordError(f"the record holds {edges.size} phi1 edges, too few to read CODE")
    sampled = codes_at(time, vectors["pins"], edges, vdd)
    applied = codes_at(time, vectors["applied"], edges + record.CLOCK_PERIOD / 2, vdd)

    held = {int(code) for code, before in zip(sampled[1:], sampled[:-1]) if code == before}
    applied_runs = runs(applied)
    return runs(sampled), applied_runs, [code for code in applied_runs if code not in held]


def measure(path, vdd):
    """The CODE step's figures, then the pin and applied CODE sequences."""
    time, vectors = record.read(path, ["phi1", "pins", "applied"])
    sampled, applied, unsettled = sequences(time, vectors, vdd)
    figures = report.code_step(path)
    figures["sampled_codes"] = len(sampled)
    for k, code in enumerate(sampled):
        figures[f"sampled_code{k + 1}"] = code
    figures["applied_codes"] = len(applied)
    for k, code in enumerate(applied):
        figures[f"applied_code{k + 1}"] = code
    figures["unsettled_codes_applied"] = len(unsettled)
    return figures


def main():
    vdd = 2 * report.threshold()
    report.post("code_skew", "record.txt", lambda path: measure(path, vdd))


if __name__ == "__main__":
    main()
