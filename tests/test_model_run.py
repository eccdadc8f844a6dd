"""Tests of the real-number model run"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from soave_stim import measure, record

ROOT = Path(__file__).parent.parent
RUN = ROOT / "build" / "model" / "soave_stim_run.vvp"
NOMINAL = ROOT / "model" / "nominal.params"

# Nominal amplitude C0 (VB - VA) / (CF + Ctotal / gain) with 20.8 pF on VG
AMPLITUDE = 4e-12 * 0.4 / (8e-12 + 20.8e-12 / 3000)


def run(tmp_path, *arguments, params=NOMINAL):
    """Run the model and return the finished process and its record."""
    if not RUN.exists():
        pytest.fail(f"{RUN} is missing: run make model")
    path = tmp_path / "record.txt"
    command = ["vvp", "-n", str(RUN), f"+model_params={params}", f"+model_record={path}", *arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=60), path


def last_period(path, clocks_per_step):
    """The last whole period of the record, from its crest."""
    table = np.loadtxt(path)
    stepping = table[(table[:, 2] == 1) & (table[:, 3] == 0)]
    samples = stepping[clocks_per_step - 1::clocks_per_step, 1]
    positions = (32 + np.arange(samples.size)) % measure.STEPS
    return record.last_period(samples, positions)


def test_nominal_period_is_the_design_cosine(tmp_path):
    print("model: N = 1, CODE 7, nominal parameters")
    finished, path = run(tmp_path, "+n=1", "+code=7", "+clocks=600")
    assert finished.returncode == 0, finished.stdout + finished.stderr
    period = last_period(path, 1)
    assert measure.amplitude(period) == pytest.approx(AMPLITUDE, abs=1e-6)
    assert period.mean() == pytest.approx(0.55, abs=1e-6)
    assert measure.worst_harmonic(period)[0] < -120


def test_record_holds_one_line_a_clock(tmp_path):
    print("model: record columns and power-down lines")
    finished, path = run(tmp_path, "+clocks=100")
    assert finished.returncode == 0, finished.stdout + finished.stderr
    table = np.loadtxt(path)
    assert table.shape[1] == 5
    assert np.allclose(np.diff(table[:, 0]), 781.25)
    before_release = table[table[:, 0] < 2000]
    assert np.all(before_release[:, 2] == 0) and np.all(before_release[:, 4] == 0)
    assert table[-1, 0] < 2000 + 100 * 781.25


@pytest.mark.parametrize("code, mean", [(0, 0.48), (15, 0.63)])
def test_code_sets_the_mean(tmp_path, code, mean):
    print(f"model: CODE {code} at N = 3")
    finished, path = run(tmp_path, "+n=3", f"+code={code}", "+clocks=600")
    assert finished.returncode == 0, finished.stdout + finished.stderr
    period = last_period(path, 3)
    assert period.mean() == pytest.approx(mean, abs=1e-6)
    assert measure.amplitude(period) == pytest.approx(AMPLITUDE, abs=1e-6)


def test_loop_settles_the_injection_over_alpha(tmp_path):
    print("model: 1 mV injected at each dump settles 4 mV above VP")
    params = garble(tmp_path, lambda lines: [line.replace("loop_injection 0 ", "loop_injection 1e-3 ") for line in lines])
    finished, path = run(tmp_path, "+clocks=4000", params=params)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert last_period(path, 1).mean() == pytest.approx(0.554, abs=2e-5)


@pytest.mark.parametrize("hold_offset, mean", [("1e-3", 0.551), ("-2e-3", 0.548)])
def test_loop_settles_on_vg_in_hold(tmp_path, hold_offset, mean):
    print(f"model: VG in hold {float(hold_offset) * 1e3:+.0f} mV from the park level, the mean follows it")
    params = garble(tmp_path, lambda lines: [line.replace("hold_offset 0 ", f"hold_offset {hold_offset} ") for line in lines])
    finished, path = run(tmp_path, "+clocks=4000", params=params)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert last_period(path, 1).mean() == pytest.approx(mean, abs=2e-5)


def test_drift_ramps_the_held_output(tmp_path):
    print("model: a drift of 1 V/s without the loop ramps 0.1 mV a period")
    params = garble(tmp_path, lambda lines: [line.replace("drift 0 ", "drift 1.0 ").replace("alpha 0.25 ", "alpha 0 ")
                                             for line in lines])
    finished, path = run(tmp_path, "+clocks=600", params=params)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    table = np.loadtxt(path)
    stepping = table[(table[:, 2] == 1) & (table[:, 3] == 0), 1]
    assert stepping[-1] - stepping[-1 - measure.STEPS] == pytest.approx(1e-4, rel=1e-6)


def garble(tmp_path, change):
    """A copy of the nominal parameters with one change."""
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "garbled.params"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


GARBLES = {
    "unparsed value": (lambda lines: [line.replace("gain 3000", "gain 3k") for line in lines], "not a name and a number"),
    "extra word": (lambda lines: [line.replace("alpha 0.25", "alpha 0.25 0.3") for line in lines], "not a name and a number"),
    "unknown name": (lambda lines: lines + ["weight_65 1e-15"], "unknown parameter weight_65"),
    "missing name": (lambda lines: [line for line in lines if not line.startswith("drift ")], "does not set drift"),
    "repeated name": (lambda lines: lines + ["offset 1e-3"], "sets offset a second time"),
}


@pytest.mark.parametrize("name", GARBLES)
def test_garbled_parameters_stop_the_run(tmp_path, name):
    print(f"model: parameters with {name}")
    change, message = GARBLES[name]
    finished, _ = run(tmp_path, "+clocks=10", params=garble(tmp_path, change))
    assert finished.returncode != 0
    assert message in finished.stdout + finished.stderr


def test_missing_inputs_stop_the_run(tmp_path):
    print("model: missing parameter file, plusargs and run length")
    finished, _ = run(tmp_path, "+clocks=10", params=tmp_path / "none.params")
    assert finished.returncode != 0 and "cannot open" in finished.stdout

    finished = subprocess.run(["vvp", "-n", str(RUN), f"+model_record={tmp_path / 'r.txt'}", "+clocks=10"],
                              capture_output=True, text=True, timeout=60)
    assert finished.returncode != 0 and "+model_params=PATH is missing" in finished.stdout

    finished = subprocess.run(["vvp", "-n", str(RUN), f"+model_params={NOMINAL}", "+clocks=10"],
                              capture_output=True, text=True, timeout=60)
    assert finished.returncode != 0 and "+model_record=PATH is missing" in finished.stdout

    finished, _ = run(tmp_path)
    assert finished.returncode != 0 and "+clocks= is missing" in finished.stdout

    finished, _ = run(tmp_path, "+clocks=10", "+code=16")
    assert finished.returncode != 0 and "+code=16" in finished.stdout
