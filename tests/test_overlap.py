"""Tests of the switch overlap measurement"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from soave_stim import overlap
from soave_stim.measure import RecordError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

VDD = 1.2
RISE, FALL, EDGE, END = 5e-9, 25e-9, 150e-12, 45e-9
STEP = 2e-12
RAMP = 10e-12


def gate(time, on, starts, stops):
    """A gate current of magnitude on between each start and stop, with 10 ps ramps."""
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        up = np.clip((time - start) / RAMP, 0, 1)
        down = np.clip((stop - time) / RAMP, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return on * level


def write_record(path, timing, levels=overlap.LEVELS):
    """A bench record from each level's gate moments after each sel edge, in ps.

    timing maps a level to (A stops, B starts) after the rising edge and
    (B stops, A starts) after the falling edge. Gate A's current is positive
    and gate B's negative, as with TOP between VA and VB.
    """
    time = np.arange(0, END + STEP / 2, STEP)
    select = VDD * np.clip((time - RISE) / EDGE, 0, 1) * (1 - np.clip((time - FALL) / EDGE, 0, 1))
    columns = {"select": select}
    for level in levels:
        (a_stop, b_start), (b_stop, a_start) = timing[level]
        columns[f"a{level}"] = gate(time, 60e-6, [-1.0, FALL + a_start * 1e-12], [RISE + a_stop * 1e-12, 1.0])
        columns[f"b{level}"] = -gate(time, 30e-6, [RISE + b_start * 1e-12], [FALL + b_stop * 1e-12])
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def clean(a_stop=100, b_start=160, b_stop=100, a_start=140):
    return {level: ((a_stop, b_start), (b_stop, a_start)) for level in overlap.LEVELS}


def test_known_gap_read_within_a_picosecond(tmp_path):
    print("overlap: gaps of 60 ps after the rising and 40 ps after the falling edge")
    figures = overlap.measure(write_record(tmp_path / "record.txt", clean()), VDD)
    assert figures["gap_rise_ps"] == pytest.approx(60, abs=1)
    assert figures["gap_fall_ps"] == pytest.approx(40, abs=1)
    assert figures["gap_ps"] == pytest.approx(40, abs=1)
    assert figures["overlap_ps"] == 0


def test_known_overlap_catches_a_factor_of_two(tmp_path):
    print("overlap: gate B closes 50 ps before gate A opens after the rising edge")
    figures = overlap.measure(write_record(tmp_path / "record.txt", clean(a_stop=200, b_start=150)), VDD)
    assert figures["overlap_rise_ps"] == pytest.approx(50, abs=1)
    assert figures["gap_rise_ps"] == pytest.approx(-50, abs=1)
    assert figures["overlap_ps"] == pytest.approx(50, abs=1)
    assert not 24 <= figures["overlap_ps"] <= 26
    assert not 99 <= figures["overlap_ps"] <= 101


@pytest.mark.parametrize("overlapping", ["rise", "fall"])
def test_worst_direction_in_both_orders(tmp_path, overlapping):
    print(f"overlap: 50 ps of overlap after the {overlapping} edge, 30 ps of gap after the other")
    if overlapping == "rise":
        timing = clean(a_stop=200, b_start=150, b_stop=100, a_start=130)
    else:
        timing = clean(a_stop=100, b_start=130, b_stop=200, a_start=150)
    other = "fall" if overlapping == "rise" else "rise"
    figures = overlap.measure(write_record(tmp_path / "record.txt", timing), VDD)
    assert figures["overlap_ps"] == pytest.approx(50, abs=1)
    assert figures[f"overlap_{overlapping}_ps"] == pytest.approx(50, abs=1)
    assert figures[f"overlap_{other}_ps"] == 0
    assert figures["gap_ps"] == pytest.approx(-50, abs=1)
    assert figures[f"gap_{other}_ps"] == pytest.approx(30, abs=1)


@pytest.mark.parametrize("worst", [overlap.LEVELS[0], overlap.LEVELS[-1]])
def test_worst_level_in_both_orders(tmp_path, worst):
    print(f"overlap: 20 ps of gap at TOP = 0.{worst} V, 80 ps at the other levels")
    timing = {level: ((100, 180), (100, 180)) for level in overlap.LEVELS}
    timing[worst] = ((100, 120), (100, 180))
    figures = overlap.measure(write_record(tmp_path / "record.txt", timing), VDD)
    assert figures["gap_rise_ps"] == pytest.approx(20, abs=1)
    assert figures["gap_fall_ps"] == pytest.approx(80, abs=1)


def test_swapped_gates_fail(tmp_path):
    print("overlap: gate A's and gate B's columns swapped")
    path = write_record(tmp_path / "record.txt", clean())
    lines = path.read_text().split("\n")
    lines[0] = lines[0].replace("a40", "tmp").replace("b40", "a40").replace("tmp", "b40")
    path.write_text("\n".join(lines))
    with pytest.raises(RecordError):
        overlap.measure(path, VDD)


def test_gate_that_never_opens_fails(tmp_path):
    print("overlap: gate A still conducts when gate B has taken over")
    with pytest.raises(RecordError):
        overlap.measure(write_record(tmp_path / "record.txt", clean(a_stop=12000)), VDD)


def test_missing_column_fails(tmp_path):
    print("overlap: a record without the 0.70 V level")
    path = write_record(tmp_path / "record.txt", clean(), levels=overlap.LEVELS[:2])
    with pytest.raises(RecordError):
        overlap.measure(path, VDD)


def test_garbled_record_fails():
    print("overlap: a record with a word among its numbers")
    with pytest.raises(RecordError):
        overlap.measure(CASES / "overlap_garbled_record.txt", VDD)


def test_missing_record_fails_the_post_script(tmp_path):
    print("overlap: the post script in a run folder without a record")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, "-m", "soave_stim.overlap"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
