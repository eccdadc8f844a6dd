"""Tests of the skewed CODE step's sequences"""

import numpy as np
import pytest

from soave_stim import code_skew, record
from soave_stim.measure import RecordError

VDD = 1.2
PERIOD = record.CLOCK_PERIOD
PHI1_DELAY = 10e-9
CLOCKS = 12
STEP = 5e-9


def level(time, start, changes):
    """A weighed bit sum in codes that starts at one code and moves 2 ns after each (moment, code)."""
    value = np.full_like(time, float(start))
    before = float(start)
    for moment, code in changes:
        ramp = np.clip((time - moment) / 2e-9, 0, 1)
        value = value + (code - before) * ramp
        before = float(code)
    return value * VDD


def edge(clock):
    """The moment of a phi1 rising edge."""
    return clock * PERIOD + PHI1_DELAY


def build(pins, applied):
    """A record's time and vectors from pin changes and applied changes, each (clock, code).

    A pin change lands half a clock before its phi1 edge, and an applied
    change a nanosecond after its edge.
    """
    time = np.arange(0, CLOCKS * PERIOD, STEP)
    phase = (time - PHI1_DELAY) % PERIOD
    phi1 = VDD * ((phase >= 0) & (phase < PERIOD / 2)) * (time >= PHI1_DELAY)
    vectors = {
        "phi1": phi1,
        "pins": level(time, pins[0], [(edge(clock) - PERIOD / 2, code) for clock, code in pins[1:]]),
        "applied": level(time, applied[0], [(edge(clock) + 1e-9, code) for clock, code in applied[1:]]),
    }
    return time, vectors


def test_mix_on_one_edge_is_sampled_and_not_applied():
    print("code_skew: CODE 7 to 8 with 15 on the pins at one edge, 8 applied four edges later")
    time, vectors = build([7, (3, 15), (4, 8)], [7, (8, 8)])
    sampled, applied, unsettled = code_skew.sequences(time, vectors, VDD)
    assert sampled == [7, 15, 8]
    assert applied == [7, 8]
    assert unsettled == []


@pytest.mark.parametrize("old, mix, new", [(7, 15, 8), (8, 0, 7)])
def test_applied_mix_is_counted_in_both_orders(old, mix, new):
    print(f"code_skew: CODE {old} to {new} with {mix} applied for a clock")
    time, vectors = build([old, (3, mix), (4, new)], [old, (5, mix), (6, new)])
    sampled, applied, unsettled = code_skew.sequences(time, vectors, VDD)
    assert sampled == [old, mix, new]
    assert applied == [old, mix, new]
    assert unsettled == [mix]


def test_code_held_on_two_edges_counts_as_settled():
    print("code_skew: 15 on the pins for two edges and then applied")
    time, vectors = build([7, (3, 15), (5, 8)], [7, (7, 15), (9, 8)])
    _, applied, unsettled = code_skew.sequences(time, vectors, VDD)
    assert applied == [7, 15, 8]
    assert unsettled == []


def test_half_level_at_an_edge_fails():
    print("code_skew: a pin bit at half the supply across a phi1 edge")
    time, vectors = build([7, (3, 8)], [7])
    vectors["pins"] = np.where((time > edge(5) - 50e-9) & (time < edge(5) + 50e-9), 7.5 * VDD, vectors["pins"])
    with pytest.raises(RecordError):
        code_skew.sequences(time, vectors, VDD)


def test_record_without_phi1_edges_fails():
    print("code_skew: phi1 held low through the record")
    time, vectors = build([7], [7])
    vectors["phi1"] = np.zeros_like(time)
    with pytest.raises(RecordError):
        code_skew.sequences(time, vectors, VDD)


def write(path, time, vectors):
    names = ["time"] + list(vectors)
    rows = np.column_stack([time] + list(vectors.values()))
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n")
    return path


def test_record_without_a_code_park_fails(tmp_path):
    print("code_skew: pins and phi1 readable, but OUT and park hold no CODE park")
    time, vectors = build([7, (3, 15), (4, 8)], [7, (8, 8)])
    vectors["out"] = np.full_like(time, 0.55)
    vectors["park"] = np.where(time < edge(2), VDD, 0.0)
    with pytest.raises(RecordError):
        code_skew.measure(write(tmp_path / "record.txt", time, vectors), VDD)


def test_missing_column_fails(tmp_path):
    print("code_skew: a record without the applied CODE")
    time, vectors = build([7], [7])
    del vectors["applied"]
    with pytest.raises(RecordError):
        code_skew.measure(write(tmp_path / "record.txt", time, vectors), VDD)


def test_missing_record_fails(tmp_path):
    print("code_skew: no record")
    with pytest.raises(RecordError):
        code_skew.measure(tmp_path / "record.txt", VDD)
