"""Model parameters from block simulations"""

import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure, record, report, spicerun

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "build/model/soave_stim_run.vvp"
NOMINAL = ROOT / "model/nominal.params"
SEQUENCER = ROOT / "build/rtl/sequencer.vvp"
CELLS = 64
SCALARS = ("vg_capacitance", "feedback_capacitance", "gain", "v_low", "v_high", "offset", "alpha",
           "loop_injection", "drift", "dac_base", "dac_step", "hold_offset")
NAMES = tuple(f"weight_{i}" for i in range(1, CELLS + 1)) + SCALARS

# Expect the two dump cycles to sample errors at least this far apart, so
# that the fit parts alpha from the injection
DUMP_ERROR_SPREAD = 2e-3

# Run the model at N = 1 and CODE 7, as the rows ask, and read its mean at
# the lowest and highest CODE as well. The sine bench ends 173 us after its
# release, 221 clocks, where the loop has corrected the mean about once, so
# the model's mean is read at that clock for the comparison and after 4000
# clocks, where the loop has settled.
STEPS_PER_CLOCK = 1
CODE = 7
MEAN_CODES = (0, 7, 15)
CLOCKS = 600
SINE_BENCH_CLOCKS = 221
SETTLED_CLOCKS = 4000

# Expect the architecture's weight sum within 10 %
ARRAY_TOTAL = 8e-12
ARRAY_TOLERANCE = 0.1

# Block decks of the model, plain ngspice decks in benches/
BENCHES = ROOT / "benches"
DUMP_CYCLES = (1, 2)
DUMP_VALUES = ("top1", "vdacl1", "top2", "vdacl2", "share_vdacl", "before", "vg", "after")


class BenchError(RuntimeError):
    """A block run or model run that gave no usable value."""


def need(values, names, source):
    """The named values of a run, each a finite number, or raise."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{source} printed no number for {', '.join(missing)}")
    return [values[name] for name in names]


def deck(path, setting, **parameters):
    """A deck file with the run's header and cell netlist, its includes made absolute and the parameters set.

    The header gives the corner and, in a mismatch sample, the seed. Each
    parameter goes in as a .param line before .end, which ngspice lets
    override the deck's own value.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the deck {path} is missing")
    lines = path.read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not lines or not ends:
        raise BenchError(f"{path} has no title or no .end line")

    # Put the header and netlist after the title, and every include by its path
    body = [lines[0], f'.include "{setting["SIGNOFF_HEADER"]}"', f'.include "{setting["SIGNOFF_NETLIST"]}"']
    for line in lines[1:ends[-1]]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            target = (path.parent / words[1].strip('"')).resolve()
            if not target.is_file():
                raise BenchError(f"{path} includes {words[1]}, which is missing")
            line = f'.include "{target}"'
        body.append(line)

    # Set the parameters last
    for name, value in parameters.items():
        body.append(f".param {name}={value:g}")
    return "\n".join(body + [".end"]) + "\n"


def adapt(path, setting):
    """A whole-generator bench deck in the command form, which must include the generator once."""
    text = deck(path, setting)
    found = text.count(f'.include "{ROOT / "spice/soave_stim.spice"}"')
    if found != 1:
        raise BenchError(f"{path} includes ../spice/soave_stim.spice {found} times, the model bench expects once")
    return text


def block(name, setting, folder, **parameters):
    """Run the model's block deck benches/model_NAME.sp and return what it printed."""
    return spicerun.run(name, deck(BENCHES / f"model_{name}.sp", setting, **parameters), folder)


def prepare(folder):
    """Let the run folder's decks find the compiled sequencer."""
    if not SEQUENCER.exists():
        raise BenchError(f"{SEQUENCER} is missing: run make rtl")
    spicerun.link_root(folder, ROOT)


def weights(values):
    """The 64 weights of an array run, checked against the architecture's total."""
    found = need(values, [f"weight{i}" for i in range(1, CELLS + 1)], "the array run")
    total = sum(found)
    if min(found) <= 0 or abs(total - ARRAY_TOTAL) > ARRAY_TOLERANCE * ARRAY_TOTAL:
        raise BenchError(f"the array run reads weights from {min(found) * 1e15:.3g} fF and a sum of "
                         f"{total * 1e12:.4g} pF: a top plate is not reached")
    return found


def loop_gain(share, transfer, feedback):
    """Alpha = 2 CU CT / ((2 CU + CT) CF), with 2 CU + CT seen in share and CT seen in hold."""
    if not 0 < transfer < share or feedback <= 0:
        raise BenchError(f"the loop's capacitances read {share * 1e12:.4g} pF in share and "
                         f"{transfer * 1e12:.4g} pF in hold, with CF {feedback * 1e12:.4g} pF")
    return (share - transfer) * transfer / (share * feedback)


def dac_line(levels):
    """Base and step of a straight line fitted to VDACQ at codes 0 to 15, and the largest miss."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (16,) or not np.all(np.isfinite(levels)):
        raise BenchError("the DAC run needs VDACQ at all 16 codes")
    codes = np.arange(16)
    step, base = np.polyfit(codes, levels, 1)
    if not 0 < step < 0.1:
        raise BenchError(f"VDACQ steps {step * 1e3:.3g} mV a code")
    return float(base), float(step), float(np.max(np.abs(levels - base - step * codes)))


def dump_cycle(values, cycle):
    """The sampled error and the output step of one dump cycle of the dump run.

    Each CU holds its plate's level against VDACL as its bottom switch opens,
    and at the share its bottom plate returns to VDACL, so the error that the
    dump corrects is the mean of both held voltages, moved to VDACL's level
    during the share, less VG. With VDACL steady that is the mean of the
    two samples less VG.
    """
    top1, vdacl1, top2, vdacl2, share_vdacl, before, vg, after = need(
        values, [f"{name}_{cycle}_v" for name in DUMP_VALUES], "the dump run")
    error = ((top1 - vdacl1) + (top2 - vdacl2)) / 2 + share_vdacl - vg
    return error, after - before


def dump_fit(cycles):
    """Alpha and the injection from two dumps, each an error and the output step it made.

    Each dump moves OUT by -alpha error + injection, so the two steps give
    both. The cycles may come in either order.
    """
    if len(cycles) != 2:
        raise BenchError(f"the dump fit needs two cycles, not {len(cycles)}")
    (first_error, first_step), (second_error, second_step) = cycles
    if abs(first_error - second_error) < DUMP_ERROR_SPREAD:
        raise BenchError(f"the dump cycles sampled errors of {first_error * 1e3:.3g} and {second_error * 1e3:.3g} mV, "
                         "too close to part alpha from the injection")
    alpha = -(first_step - second_step) / (first_error - second_error)
    injection = first_step + alpha * first_error
    if not 0.1 < alpha < 0.5:
        raise BenchError(f"the dump cycles read alpha as {alpha:.4g}")
    return alpha, injection


def drift_rate(leakage, feedback):
    """OUT's drift in V/s from the current leaving VG, integrated on CF."""
    if feedback <= 0 or not math.isfinite(leakage):
        raise BenchError(f"a drift from {leakage:.4g} A on CF of {feedback * 1e12:.4g} pF")
    return leakage / feedback


def other_capacitance(total, found, feedback):
    """The capacitance on VG besides the array's weights and CF."""
    other = total - sum(found) - feedback
    if not 0 < other < total:
        raise BenchError(f"the VG run reads {total * 1e12:.4g} pF in all, less than the array's "
                         f"{sum(found) * 1e12:.4g} pF and CF's {feedback * 1e12:.4g} pF")
    return other


def amplitude_error(model_amplitude, transistor_amplitude):
    """The model's amplitude against the transistors', in percent of the latter."""
    if not transistor_amplitude > 0 or not model_amplitude > 0:
        raise BenchError(f"amplitudes of {model_amplitude * 1e3:.4g} mV (model) and "
                         f"{transistor_amplitude * 1e3:.4g} mV (transistors)")
    return 100 * abs(model_amplitude - transistor_amplitude) / transistor_amplitude


def hold_parameters(setting, folder, feedback):
    """Drift, alpha and the injection from the dump run, with its other figures."""
    return hold_values(block("dump", setting, folder), feedback)


def hold_values(values, feedback):
    """Drift, alpha and the injection from the values that the dump run printed, with its other figures."""
    leakage, vg, vdacq = need(values, ["leakage_pa", "hold_vg_v", "hold_vdacq_v"], "the dump run")
    cycles = [dump_cycle(values, cycle) for cycle in DUMP_CYCLES]
    alpha, injection = dump_fit(cycles)
    parameters = {"drift": drift_rate(leakage * 1e-12, feedback), "alpha": alpha, "loop_injection": injection,
                  "hold_offset": vg - vdacq}
    figures = {"leakage_pa": leakage, "hold_vg_mv": vg * 1e3}
    for cycle, (error, step) in zip(DUMP_CYCLES, cycles):
        figures[f"dump{cycle}_error_mv"] = error * 1e3
        figures[f"dump{cycle}_step_mv"] = step * 1e3
    return parameters, figures


def write_parameters(path, parameters, notes, heading=()):
    """The model's parameter file, one name and value a line with its source as a comment."""
    lines = ["# SOAVE-STIM model parameters, written by python3 -m soave_stim.model",
             f"# corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}"]
    lines += [f"# {line}" for line in heading] + [""]
    for name in NAMES:
        value = parameters.get(name)
        if value is None or not math.isfinite(value):
            raise BenchError(f"the parameter {name} has no value")
        note = notes.get(name, "")
        lines.append(f"{name} {value:.12e}" + (f"  # {note}" if note else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """A parameter file as a dictionary, every name present once."""
    found = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in found:
            raise BenchError(f"{path} line {number} is not a new parameter and a number: {raw}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise BenchError(f"{path} line {number} is not a new parameter and a number: {raw}") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise BenchError(f"{path} does not set {', '.join(missing)}")
    return found


def read_model_record(path):
    """Clock samples of a model record from the end of park, with the step position of each.

    Each line is time_ns, out, driven, park and index. Stepping starts at
    index 32 on the first line with park open, and each line after it is one
    step further, so the index must follow the positions.
    """
    path = Path(path)
    if not path.exists():
        raise measure.RecordError(f"{path}: the model record is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise measure.RecordError(f"{path} line {number} is not five numbers: {line}") from None
        if len(row) != 5 or not all(math.isfinite(value) for value in row):
            raise measure.RecordError(f"{path} line {number} is not five numbers: {line}")
        rows.append(row)
    if not rows:
        raise measure.RecordError(f"{path}: the model record is empty")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise measure.RecordError(f"{path}: time does not increase")

    # Start at the first line with park open
    parked = table[:, 3] > 0.5
    opened = np.flatnonzero(parked[:-1] & ~parked[1:])
    if not opened.size:
        raise measure.RecordError(f"{path}: park never opens")
    stepping = table[opened[0] + 1:]
    if np.any(stepping[:, 3] > 0.5) or np.any(stepping[:, 2] < 0.5):
        raise measure.RecordError(f"{path}: the output parks again or is not driven while stepping")

    # Check each index against its position
    positions = (32 + np.arange(len(stepping))) % measure.STEPS
    expected = np.where(positions <= 64, positions, measure.STEPS - positions)
    if np.any(stepping[:, 4] != expected):
        first = int(np.flatnonzero(stepping[:, 4] != expected)[0])
        raise measure.RecordError(f"{path}: step {first} after park holds index {stepping[first, 4]:.0f}, "
                                  f"not {expected[first]}")
    return stepping[:, 1], positions


def run_model(parameters_path, record_path, code=CODE, clocks=CLOCKS):
    """Run the compiled model at N = 1 and the given CODE and return its last whole period."""
    if not RUNNER.exists():
        raise BenchError(f"{RUNNER} is missing: run make model")
    Path(record_path).unlink(missing_ok=True)
    command = ["vvp", "-n", str(RUNNER), f"+model_params={parameters_path}", f"+model_record={record_path}",
               f"+n={STEPS_PER_CLOCK}", f"+code={code}", f"+clocks={clocks}"]
    print(f"model: running {' '.join(command[2:])}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = Path(record_path).with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr or "fatal" in done.stdout + done.stderr:
        raise BenchError(f"the model run failed (exit {done.returncode}); see {log}")
    samples, positions = read_model_record(record_path)
    return record.last_period(samples, positions)


def block_parameters(setting, folder):
    """Simulate the blocks and return the model's parameters, their notes and the extra figures."""
    prepare(folder)
    figures = {}

    # Read the weights of the extracted array
    values = block("array", setting, folder)
    found = weights(values)
    parameters = {f"weight_{i}": value for i, value in enumerate(found, 1)}
    array_vg = need(values, ["vg_array"], "the array run")[0]
    figures["array_total_pf"] = sum(found) * 1e12
    figures["array_other_vg_pf"] = (array_vg - sum(found)) * 1e12

    # Read CF and the OTA's gain
    values = block("integrator", setting, folder)
    feedback, gain_real, gain_imag = need(values, ["feedback_capacitance", "gain_real", "gain_imag"], "the integrator run")
    if not 4e-12 < feedback < 16e-12:
        raise BenchError(f"the integrator run reads CF as {feedback * 1e12:.4g} pF")
    if not gain_real > 10 * abs(gain_imag):
        raise BenchError(f"the integrator run reads a gain of {gain_real:.4g} + j {gain_imag:.4g} at 1 Hz, "
                         "not a positive DC gain")
    parameters["feedback_capacitance"] = feedback
    parameters["gain"] = math.hypot(gain_real, gain_imag)

    # Read the loop's capacitors, for alpha from the capacitor ratio alone
    values = block("loop", setting, folder)
    transfer, share = need(values, ["transfer_capacitance", "share_capacitance"], "the loop run")
    figures["alpha_capacitors"] = loop_gain(share, transfer, feedback)
    figures["ct_pf"] = transfer * 1e12
    figures["cu_pf"] = (share - transfer) / 2 * 1e12

    # Take the drift, alpha and the injection from the dump run
    held, more = hold_parameters(setting, folder, feedback)
    parameters.update(held)
    figures.update(more)

    # Fit VDACQ against CODE
    values = block("dac", setting, folder)
    base, step, miss = dac_line(need(values, [f"vdacq_{code}" for code in range(16)], "the DAC run"))
    parameters["dac_base"], parameters["dac_step"] = base, step
    figures["dac_line_miss_mv"] = miss * 1e3

    # Read offset and top plates in park
    values = block("park", setting, folder)
    offset, v_high, v_low = need(values, ["offset", "v_high", "v_low"], "the park run")
    parameters.update(offset=offset, v_high=v_high, v_low=v_low)

    # Take the rest of VG from the core in hold
    values = block("vg", setting, folder)
    total = need(values, ["vg_total"], "the VG run")[0]
    parameters["vg_capacitance"] = other_capacitance(total, found, feedback)
    figures["vg_total_pf"] = total * 1e12

    notes = {
        "vg_capacitance": "all of VG in the held core, less the weights and CF",
        "feedback_capacitance": "integrator with OUT and INN held, AC current into VG",
        "gain": "loaded OTA in hold, -OUT / INN at 1 Hz",
        "v_low": "top plates 33 to 64 in the parked core",
        "v_high": "top plates 1 to 32 in the parked core",
        "offset": "VG - VDACQ in the parked core",
        "alpha": "two dump cycles in the held core at two sampled errors",
        "loop_injection": "two dump cycles in the held core, the step at zero sampled error",
        "drift": "leakage into VG in the held core with the CUs tracking, over CF",
        "dac_base": "string DAC at codes 0 to 15, fitted line",
        "dac_step": "string DAC at codes 0 to 15, fitted line",
        "hold_offset": "VG - VDACQ in the held core, which the DC loop compares against",
    }
    return parameters, notes, figures


def print_parameters(parameters):
    """Every parameter as a figure, capacitances in pF and fF."""
    for i in range(1, CELLS + 1):
        print(f"weight_{i}_ff = {parameters[f'weight_{i}'] * 1e15:.6g}")
    print(f"vg_capacitance_pf = {parameters['vg_capacitance'] * 1e12:.6g}")
    print(f"feedback_pf = {parameters['feedback_capacitance'] * 1e12:.6g}")
    print(f"gain = {parameters['gain']:.6g}")
    print(f"gain_db = {20 * math.log10(parameters['gain']):.6g}")
    print(f"v_low_mv = {parameters['v_low'] * 1e3:.6g}")
    print(f"v_high_mv = {parameters['v_high'] * 1e3:.6g}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.6g}")
    print(f"alpha = {parameters['alpha']:.6g}")
    print(f"loop_injection_mv = {parameters['loop_injection'] * 1e3:.6g}")
    print(f"drift_mv_per_ms = {parameters['drift']:.6g}")
    print(f"dac_base_mv = {parameters['dac_base'] * 1e3:.6g}")
    print(f"dac_step_mv = {parameters['dac_step'] * 1e3:.6g}")
    print(f"hold_offset_mv = {parameters['hold_offset'] * 1e3:.6g}")


def model_means(parameters_path, folder):
    """Run the model at each CODE of MEAN_CODES and print the mean of its last period, short and settled."""
    for code in MEAN_CODES:
        period = run_model(parameters_path, Path(folder) / f"model_record_code{code}.txt", code, SINE_BENCH_CLOCKS)
        print(f"model_mean_code{code}_mv = {float(np.mean(period)) * 1e3:.6g}")
        period = run_model(parameters_path, Path(folder) / f"model_record_code{code}_settled.txt", code, SETTLED_CLOCKS)
        print(f"model_settled_mean_code{code}_mv = {float(np.mean(period)) * 1e3:.6g}")


def amplitude_bench(setting, folder, transistors=True):
    """Block parameters, the model's sine and, unless left out, the transistors' sine."""
    parameters, notes, figures = block_parameters(setting, folder)
    parameters_path = Path(folder) / "model.params"
    write_parameters(parameters_path, parameters, notes, ["weights from the extracted array, one AC source on each top plate"])
    print(f"model: wrote {parameters_path}")
    print_parameters(parameters)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Run the model
    period = run_model(parameters_path, Path(folder) / "model_record.txt")
    model_amplitude = measure.amplitude(period)
    print(f"model_amplitude_mv = {model_amplitude * 1e3:.6g}")
    print(f"model_hd_max_dbc = {measure.worst_harmonic(period)[0]:.6g}")
    model_means(parameters_path, folder)
    if not transistors:
        return

    # Run the whole generator as the sine bench does
    spicerun.run("sine", adapt(ROOT / "benches/sine.sp", setting), folder)
    transistor = report.sine(Path(folder) / "record.txt")
    transistor_amplitude = transistor["amplitude_mv"] * 1e-3
    print(f"transistor_amplitude_mv = {transistor_amplitude * 1e3:.6g}")
    print(f"transistor_hd_max_dbc = {transistor['hd_max_dbc']:.6g}")
    print(f"transistor_mean_mv = {transistor['mean_mv']:.6g}")
    print(f"amplitude_error_pct = {amplitude_error(model_amplitude, transistor_amplitude):.6g}")


def mismatch_sample(setting, folder):
    """One mismatch sample: its own weights, drift and DC loop, other parameters nominal.

    The array's weights come from its AC run, and the drift, alpha, the
    injection and VG's offset in hold from the dump run, both under the
    sample's seed. CF, the gain, VG's other capacitance, the offset in park,
    the top-plate levels and the DAC line are the architecture's design
    values from model/nominal.params,
    since their runs do not fit in a sample's five seconds. The drift is the
    sample's leakage over the nominal CF, as the drift bench takes it, and
    the model draws no mismatch of its own.
    """
    start = time.monotonic()
    cpu_start = os.times()
    prepare(folder)
    values = block("array", setting, folder)
    found = weights(values)
    parameters = read_parameters(NOMINAL)
    parameters.update({f"weight_{i}": value for i, value in enumerate(found, 1)})
    held, figures = hold_parameters(setting, folder, parameters["feedback_capacitance"])
    parameters.update(held)
    notes = {name: "design value from model/nominal.params" for name in SCALARS}
    notes.update(drift="this sample's leakage into VG in the held core, over the nominal CF",
                 alpha="this sample's two dump cycles in the held core",
                 loop_injection="this sample's two dump cycles in the held core",
                 hold_offset="this sample's VG - VDACQ in the held core")
    parameters_path = Path(folder) / "model.params"
    write_parameters(parameters_path, parameters, notes,
                     ["weights, drift, DC loop and offset in hold from this sample's runs, the rest nominal"])

    period = run_model(parameters_path, Path(folder) / "model_record.txt")
    levels = measure.harmonics_dbc(period)
    worst, order = measure.worst_harmonic(period)
    print(f"hd_max_dbc = {worst:.6g}")
    print(f"hd_worst_order = {order}")
    print(f"hd2_dbc = {levels[2]:.6g}")
    print(f"hd3_dbc = {levels[3]:.6g}")
    print(f"amplitude_mv = {measure.amplitude(period) * 1e3:.6g}")
    print(f"array_total_pf = {sum(found) * 1e12:.6g}")
    print(f"drift_mv_per_ms = {parameters['drift']:.6g}")
    print(f"alpha = {parameters['alpha']:.6g}")
    print(f"loop_injection_mv = {parameters['loop_injection'] * 1e3:.6g}")
    print(f"hold_offset_mv = {parameters['hold_offset'] * 1e3:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Count the CPU of this process and of every ngspice and vvp run it waited for
    cpu_end = os.times()
    cpu = sum(cpu_end[k] - cpu_start[k] for k in range(4))
    print(f"sample_cpu_s = {cpu:.3g}")
    print(f"model_mc: sample {os.environ.get('SIGNOFF_SEED') or 'none'} took {time.monotonic() - start:.2f} s "
          f"and {cpu:.2f} s of CPU")


def main():
    modes = {
        "amplitude": lambda setting, folder: amplitude_bench(setting, folder),
        "blocks": lambda setting, folder: amplitude_bench(setting, folder, transistors=False),
        "mc": mismatch_sample,
    }
    mode = sys.argv[1] if len(sys.argv) > 1 else "amplitude"
    if mode not in modes:
        sys.exit(f"model: name one of {', '.join(modes)}")
    setting = spicerun.environment()
    print(f"model: {mode} at corner {setting['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    try:
        modes[mode](setting, Path(setting["SIGNOFF_DIR"]))
    except (BenchError, measure.RecordError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
