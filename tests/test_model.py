"""Tests of the model bench's measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, model, record

CASES = Path(__file__).parent / "cases"
C0 = 4e-12


def cosine_weights(scale=1.0):
    return [scale * C0 * (math.cos(math.pi * (i - 1) / 64) - math.cos(math.pi * i / 64)) for i in range(1, 65)]


def model_record(path, peak=0.2, mean=0.55, clocks=600, skip=None):
    """A model record as the runner writes it: park up to index 32, then stepping from index 32."""
    lines = []
    for clock in range(40):
        lines.append(f"{(clock + 1) * 781.25:.3f} {mean if clock >= 3 else 0.0:.9f} {int(clock >= 3)} 1 {min(clock, 32)}")
    for step in range(clocks - 40):
        position = (32 + step) % 128
        index = position if position <= 64 else 128 - position
        if step == skip:
            index = (index + 1) % 64
        out = mean + peak * math.cos(2 * math.pi * position / 128)
        lines.append(f"{(41 + step) * 781.25:.3f} {out:.9f} 1 0 {index}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_loop_gain_of_the_architecture():
    print("model: alpha from 2 CU + CT = 8 pF, CT = 4 pF, CF = 8 pF")
    assert model.loop_gain(8e-12, 4e-12, 8e-12) == pytest.approx(0.25, rel=1e-9)
    assert model.loop_gain(8e-12, 4e-12, 4e-12) == pytest.approx(0.5, rel=1e-9)


def test_loop_gain_rejects_swapped_capacitances():
    print("model: alpha with the share and hold readings swapped")
    with pytest.raises(model.BenchError):
        model.loop_gain(4e-12, 8e-12, 8e-12)


def test_dac_line_reads_base_and_step():
    print("model: VDACQ line through 0.48 V at 10 mV a code, with a bow of 0.1 mV")
    codes = np.arange(16)
    bow = 1e-4 * np.sin(np.pi * codes / 15)
    base, step, miss = model.dac_line(0.48 + 0.01 * codes + bow)
    assert base == pytest.approx(0.48, abs=1e-4)
    assert step == pytest.approx(0.01, rel=1e-2)
    assert 0 < miss < 1.5e-4


@pytest.mark.parametrize("levels", [np.linspace(0.48, 0.63, 15), np.r_[np.linspace(0.48, 0.62, 15), np.nan],
                                    np.linspace(0.63, 0.48, 16)])
def test_dac_line_rejects_short_broken_or_falling_taps(levels):
    print(f"model: VDACQ line from {len(levels)} levels starting {levels[0]:.3f} V")
    with pytest.raises(model.BenchError):
        model.dac_line(levels)


def test_weights_read_the_array():
    print("model: 64 cosine weights summing to 8 pF")
    values = {f"weight{i}": value for i, value in enumerate(cosine_weights(), 1)}
    found = model.weights(values)
    assert sum(found) == pytest.approx(8e-12, rel=1e-9)
    assert found[31] == pytest.approx(196.3e-15, rel=1e-3)


@pytest.mark.parametrize("change", ["missing", "unreached", "doubled"])
def test_weights_reject_a_broken_array_run(change):
    print(f"model: array run with a {change} weight set")
    values = {f"weight{i}": value for i, value in enumerate(cosine_weights(2.0 if change == "doubled" else 1.0), 1)}
    if change == "missing":
        del values["weight17"]
    if change == "unreached":
        values["weight5"] = 0.0
    with pytest.raises(model.BenchError):
        model.weights(values)


def test_need_rejects_a_value_that_is_no_number():
    print("model: a run that printed nan")
    with pytest.raises(model.BenchError, match="gain"):
        model.need({"gain": float("nan")}, ["gain"], "the integrator run")


def test_parameter_file_round_trip(tmp_path):
    print("model: write and read a whole parameter file")
    parameters = {f"weight_{i}": value for i, value in enumerate(cosine_weights(), 1)}
    parameters.update({name: 0.5 + k for k, name in enumerate(model.SCALARS)})
    path = tmp_path / "model.params"
    model.write_parameters(path, parameters, {"alpha": "dc_loop"})
    assert model.read_parameters(path) == pytest.approx(parameters, rel=1e-11)


def test_parameter_file_needs_every_name(tmp_path):
    print("model: a parameter set without gain")
    parameters = {f"weight_{i}": value for i, value in enumerate(cosine_weights(), 1)}
    parameters.update({name: 1.0 for name in model.SCALARS if name != "gain"})
    with pytest.raises(model.BenchError, match="gain"):
        model.write_parameters(tmp_path / "model.params", parameters, {})


def test_garbled_parameter_file_is_rejected():
    print("model: a parameter file with a unit after a value")
    with pytest.raises(model.BenchError, match="line 3"):
        model.read_parameters(CASES / "model_params_garbled.params")


def test_model_record_gives_the_amplitude(tmp_path):
    print("model: record of a 200 mV cosine, and of one twice as large")
    for peak in (0.2, 0.4):
        samples, positions = model.read_model_record(model_record(tmp_path / "record.txt", peak=peak))
        period = record.last_period(samples, positions)
        assert measure.amplitude(period) == pytest.approx(peak, rel=1e-6)


def test_sign_flipped_model_record_is_rejected(tmp_path):
    print("model: record whose crest and trough are swapped")
    samples, positions = model.read_model_record(model_record(tmp_path / "record.txt", peak=-0.2))
    with pytest.raises(measure.RecordError, match="sign-flipped"):
        measure.amplitude(record.last_period(samples, positions))


def test_model_record_with_a_skipped_step_is_rejected(tmp_path):
    print("model: record whose index misses a step")
    with pytest.raises(measure.RecordError, match="index"):
        model.read_model_record(model_record(tmp_path / "record.txt", skip=300))


def test_garbled_or_missing_model_record_is_rejected(tmp_path):
    print("model: a record with a letter in a number, and no record")
    with pytest.raises(measure.RecordError, match="line 3"):
        model.read_model_record(CASES / "model_record_garbled.txt")
    with pytest.raises(measure.RecordError, match="missing"):
        model.read_model_record(tmp_path / "absent.txt")


def test_sine_deck_takes_the_header_and_netlist():
    print("model: the sine bench in the command form")
    setting = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    text = model.adapt(model.ROOT / "benches/sine.sp", setting)
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert ".include ../spice/soave_stim.spice" not in text
    assert f'.include "{model.ROOT / "benches/generator.inc"}"' in text
    assert "wrdata record.txt out park" in text


def test_deck_without_the_generator_is_rejected():
    print("model: a deck that includes no generator")
    setting = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    with pytest.raises(model.BenchError, match="0 times"):
        model.adapt(CASES / "model_deck_without_core.sp", setting)
