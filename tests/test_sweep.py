"""Tests of the model sweep's period search"""

import sys
from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, sweep

CASES = Path(__file__).parent / "cases"


def index_of(position):
    return position if position <= 64 else 128 - position


def write_steps(path, peaks, start=32, wake=5):
    """A runner record at one line a step: undriven lines, then periods of the given peaks from p = start."""
    lines = [f"{step * 781.25:.3f} 0.000000000 0 1 0" for step in range(wake)]
    position = start
    for peak in peaks:
        for _ in range(128):
            out = 0.55 + peak * np.cos(np.pi * index_of(position) / 64)
            lines.append(f"{len(lines) * 781.25:.3f} {out:.9f} 1 0 {index_of(position)}")
            position = (position + 1) % 128
    path.write_text("\n".join(lines) + "\n")


def test_last_period_is_a_whole_cosine_from_the_crest(tmp_path):
    print("sweep: a 200 mV cosine over three periods")
    record = tmp_path / "steps.txt"
    write_steps(record, [0.2, 0.2, 0.2])
    period = sweep.last_period(*sweep.steps_record(record))
    assert len(period) == 128
    assert period[0] == pytest.approx(0.75, abs=1e-6)
    assert measure.amplitude(period) == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("peaks, expected", [([0.1, 0.2, 0.3, 0.4], 0.4), ([0.4, 0.3, 0.2, 0.1], 0.1)])
def test_last_whole_period_is_taken(tmp_path, peaks, expected):
    print(f"sweep: periods of {peaks} V, the last whole one from a crest")
    record = tmp_path / "steps.txt"
    write_steps(record, peaks, start=0)
    period = sweep.last_period(*sweep.steps_record(record))
    assert measure.amplitude(period) == pytest.approx(expected, rel=0.02)


def test_record_without_a_whole_period_fails(tmp_path):
    print("sweep: a record shorter than a period after its crest")
    record = tmp_path / "steps.txt"
    write_steps(record, [0.2])
    with pytest.raises(measure.RecordError):
        sweep.last_period(*sweep.steps_record(record))


def test_garbled_record_fails(tmp_path):
    print("sweep: a record with a missing column and a word")
    record = tmp_path / "steps.txt"
    record.write_text("0.000 0.55 1 0\n781.250 high 1 0 1\n")
    with pytest.raises(measure.RecordError):
        sweep.steps_record(record)


def test_dac_level_read_from_the_parameter_file(tmp_path):
    print("sweep: the DAC line of a parameter file")
    parameters = tmp_path / "model.params"
    parameters.write_text("gain 3000  # OTA\ndac_base 0.48  # CODE 0\ndac_step 0.01  # a code\n")
    assert sweep.dac_level(parameters) == pytest.approx(0.55)
    assert sweep.dac_level(parameters, 15) == pytest.approx(0.63)


@pytest.mark.parametrize("text", ["dac_base 0.48\n", "dac_base 0.48\ndac_step ten\n"])
def test_dac_level_needs_both_readable_values(tmp_path, text):
    print(f"sweep: a parameter file with {text!r}")
    parameters = tmp_path / "model.params"
    parameters.write_text(text)
    with pytest.raises(measure.RecordError):
        sweep.dac_level(parameters)


@pytest.mark.parametrize("worst, mean, expected", [(-60, 0.5515, True), (-49, 0.5515, False),
                                                   (-60, 0.5525, False), (-60, 0.5475, False),
                                                   (-60, 0.5485, True)])
def test_usable_needs_both_the_harmonics_and_the_mean(worst, mean, expected):
    print(f"sweep: {worst} dBc with the mean at {mean * 1e3:.1f} mV against 550 mV")
    assert sweep.usable(worst, mean, 0.55) is expected


def test_sweep_fails_on_a_garbled_record(tmp_path, monkeypatch, capsys):
    print("sweep: a model record with a letter in a number ends the sweep with a failure")
    parameters = tmp_path / "model.params"
    parameters.write_text("dac_base 0.48\ndac_step 0.01\n")
    garbled = (CASES / "sweep_garbled_steps.txt").read_text()
    monkeypatch.setattr(sweep, "simulate", lambda parameters, steps, record: Path(record).write_text(garbled))
    monkeypatch.setattr(sys, "argv", ["sweep", str(tmp_path / "out"), f"tt={parameters}"])
    with pytest.raises(SystemExit) as stop:
        sweep.main()
    assert stop.value.code and "garbled" in str(stop.value.code)
    assert "usable_n" not in capsys.readouterr().out


def test_sweep_fails_on_a_record_with_no_number(tmp_path):
    print("sweep: a record with nan in it")
    path = tmp_path / "steps.txt"
    write_steps(path, [0.2, 0.2])
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:1] + ["nan"] + lines[40].split()[2:])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.RecordError, match="no number"):
        sweep.steps_record(path)
