"""Tests of the model bench's measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, model, record, spicerun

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


def test_deck_with_a_missing_include_is_rejected():
    print("model: a deck whose include is not there")
    setting = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}
    with pytest.raises(model.BenchError, match="no_such_file.inc"):
        model.deck(CASES / "model_deck_missing_include.sp", setting)


SETTING = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


@pytest.mark.parametrize("name", ["array", "integrator", "loop", "dac", "park", "vg", "dump"])
def test_block_decks_take_the_header_and_parameters(name):
    print(f"model: benches/model_{name}.sp with the header, the netlist and CODE 15")
    text = model.deck(model.BENCHES / f"model_{name}.sp", SETTING, code=15)
    lines = text.splitlines()
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[-2:] == [".param code=15", ".end"]
    assert not [line for line in lines if line.startswith(".include") and '"/' not in line]


def test_held_core_is_shared_by_the_drift_and_noise_benches_and_the_model():
    print("model: one held-core include in the drift, noise, park, VG and dump decks")
    for name in ("drift.sp", "noise.sp", "model_park.sp", "model_vg.sp", "model_dump.sp"):
        text = (model.BENCHES / name).read_text()
        assert text.count(".include held_core.inc") == 1, name
        assert "Vsel1 " not in text and "Vcode0 " not in text, name


# Dump fit: the loop gain 0.25 and an injection of +0.1 mV
ALPHA, INJECTION = 0.25, 1e-4


def dump(error, alpha=ALPHA, injection=INJECTION):
    return error, -alpha * error + injection


@pytest.mark.parametrize("errors", [(10e-3, -8e-3), (-8e-3, 10e-3), (4e-3, 25e-3)])
def test_dump_fit_reads_alpha_and_injection_in_either_order(errors):
    print(f"model: dumps at {errors[0] * 1e3:+.0f} and {errors[1] * 1e3:+.0f} mV with alpha 0.25 and +0.1 mV")
    alpha, injection = model.dump_fit([dump(error) for error in errors])
    assert alpha == pytest.approx(ALPHA, abs=1e-9)
    assert injection == pytest.approx(INJECTION, abs=1e-12)


def test_dump_fit_catches_a_halved_gain_and_a_flipped_injection():
    print("model: dumps with alpha 0.125, and with an injection of -0.1 mV")
    alpha, _ = model.dump_fit([dump(10e-3, alpha=0.125), dump(-8e-3, alpha=0.125)])
    assert alpha == pytest.approx(0.125, abs=1e-9)
    _, injection = model.dump_fit([dump(10e-3, injection=-INJECTION), dump(-8e-3, injection=-INJECTION)])
    assert injection == pytest.approx(-INJECTION, abs=1e-12)


def test_dump_fit_rejects_steps_of_the_wrong_sign():
    print("model: dumps that move OUT with the error, not against it")
    with pytest.raises(model.BenchError, match="alpha"):
        model.dump_fit([(10e-3, 2.5e-3), (-8e-3, -2e-3)])


def test_dump_fit_needs_two_errors_apart():
    print("model: dumps 1 mV apart, and a single dump")
    with pytest.raises(model.BenchError, match="too close"):
        model.dump_fit([dump(10e-3), dump(9e-3)])
    with pytest.raises(model.BenchError, match="two cycles"):
        model.dump_fit([dump(10e-3)])


def test_dump_cycle_takes_each_plate_against_vdacl():
    print("model: a cycle whose VDACL sits 0.8 mV low at the samples")
    values = spicerun.values((CASES / "model_dump_values.log").read_text())
    assert model.dump_cycle(values, 1) == pytest.approx((10e-3, -2.4e-3), abs=1e-9)
    assert model.dump_cycle(values, 2) == pytest.approx((-8e-3, 2.1e-3), abs=1e-9)


def test_dump_run_gives_drift_alpha_and_injection():
    print("model: the typed dump printout, alpha 0.25, +0.1 mV, 1.6 pA on 8 pF")
    values = spicerun.values((CASES / "model_dump_values.log").read_text())
    parameters, figures = model.hold_values(values, 8e-12)
    assert parameters["alpha"] == pytest.approx(0.25, abs=1e-6)
    assert parameters["loop_injection"] == pytest.approx(1e-4, abs=1e-9)
    assert parameters["drift"] == pytest.approx(0.2, rel=1e-9)
    assert parameters["hold_offset"] == pytest.approx(0.3e-3, abs=1e-9)


def test_garbled_or_missing_dump_values_are_rejected():
    print("model: a dump printout with a letter in a number, and one without its last line")
    values = spicerun.values((CASES / "model_dump_garbled.log").read_text())
    with pytest.raises(model.BenchError, match="before_2_v"):
        model.hold_values(values, 8e-12)
    values = spicerun.values((CASES / "model_dump_values.log").read_text())
    del values["after_2_v"]
    with pytest.raises(model.BenchError, match="after_2_v"):
        model.hold_values(values, 8e-12)


@pytest.mark.parametrize("leakage, drift", [(1.6e-12, 0.2), (-0.8e-12, -0.1)])
def test_drift_is_the_leakage_over_cf_with_its_sign(leakage, drift):
    print(f"model: {leakage * 1e12:+.1f} pA out of VG on 8 pF")
    assert model.drift_rate(leakage, 8e-12) == pytest.approx(drift, rel=1e-12)


def test_drift_needs_a_feedback_capacitance():
    print("model: a drift on no CF")
    with pytest.raises(model.BenchError):
        model.drift_rate(1.6e-12, 0.0)


def test_other_capacitance_on_vg():
    print("model: 20.6 pF on VG less 8 pF of weights and 8 pF of CF")
    found = cosine_weights()
    assert model.other_capacitance(20.6e-12, found, 8e-12) == pytest.approx(4.6e-12, rel=1e-9)
    assert model.other_capacitance(28.6e-12, found, 16e-12) == pytest.approx(4.6e-12, rel=1e-9)


def test_other_capacitance_rejects_a_total_below_its_parts():
    print("model: 15 pF on VG, less than the weights and CF")
    with pytest.raises(model.BenchError, match="less than"):
        model.other_capacitance(15e-12, cosine_weights(), 8e-12)


@pytest.mark.parametrize("model_mv, transistor_mv, error", [(199.0, 200.0, 0.5), (201.0, 200.0, 0.5),
                                                             (200.0, 199.0, 100 / 199), (400.0, 200.0, 100.0)])
def test_amplitude_error_against_the_transistors(model_mv, transistor_mv, error):
    print(f"model: {model_mv} mV against {transistor_mv} mV")
    assert model.amplitude_error(model_mv * 1e-3, transistor_mv * 1e-3) == pytest.approx(error, rel=1e-9)


def test_amplitude_error_needs_two_amplitudes():
    print("model: a transistor amplitude of zero")
    with pytest.raises(model.BenchError):
        model.amplitude_error(0.2, 0.0)
