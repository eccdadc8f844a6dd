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
           "loop_injection", "drift", "dac_base", "dac_step")
NAMES = tuple(f"weight_{i}" for i in range(1, CELLS + 1)) + SCALARS

# Hold VG to OUT through these for the dump runs. The leakage into VG sets
# OUT's error against VG to a few mV a GOhm, and the two errors must differ
# by at least the spread below to part alpha from the injection.
DUMP_RESISTANCES = (1e9, 3e9)
DUMP_ERROR_SPREAD = 2e-3

# Read capacitances and gain at these frequencies
CAPACITANCE_HZ = 100e3
GAIN_HZ = 1.0

# Run the model at N = 1 and CODE 7, as the rows ask
STEPS_PER_CLOCK = 1
CODE = 7
CLOCKS = 600

# Expect the architecture's weight sum within 10 %
ARRAY_TOTAL = 8e-12
ARRAY_TOLERANCE = 0.1

# Hold index 32, cells 1 to 32 on VB
SELECTS = " ".join(f"sel{i}" for i in range(1, CELLS + 1))
HOLD_LEVELS = "\n".join(f"Vsel{i} sel{i} 0 {{{'vdd' if i <= 32 else 0}}}" for i in range(1, CELLS + 1))


class BenchError(RuntimeError):
    """A block run or model run that gave no usable value."""


def need(values, names, deck):
    """The named values of a run, each a finite number, or raise."""
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{deck} printed no number for {', '.join(missing)}")
    return [values[name] for name in names]


def includes(setting):
    return f""".include "{setting['SIGNOFF_HEADER']}"
.include "{setting['SIGNOFF_NETLIST']}"
"""


def array_deck(setting):
    """AC run of the extracted array in power-down, each top plate on a source of its own."""
    tops = "\n".join(f"Vtop{i} xarray.top{i} 0 {{0.35 + 0}}" for i in range(1, CELLS + 1))
    readings = "\n".join(f"let weight{i} = imag(i(vtop{i})) / omega\nprint weight{i}" for i in range(1, CELLS + 1))
    return f"""* SOAVE-STIM array weights
{includes(setting)}
* Array in power-down, which puts every top plate on VA
Vdd VDD 0 {{vdd}}
Vpd pd 0 {{vdd}}
Va VA 0 {{0.35 + 0}}
Vb VB 0 {{0.75 + 0}}
Vsel sel_low 0 0
Vvg VG 0 dc {{0.55 + 0}} ac 1
Xarray VA VB VG {' '.join(['sel_low'] * CELLS)} pd VDD 0 sine_array

* Hold each top plate at VA's level by its flattened node name. The current
* of source i is j omega Ci, its plate's whole coupling to VG.
{tops}

.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let omega = 2 * pi * {CAPACITANCE_HZ:g}
{readings}
let vg_array = -imag(i(vvg)) / omega
print vg_array
.endc
.end
"""


def integrator_deck(setting):
    """CF with OUT and INN held, and the loaded OTA's gain with its loop closed."""
    return f"""* SOAVE-STIM integrator feedback capacitance and gain in hold
{includes(setting)}
Vdd VDD 0 {{vdd}}

* Measure CF with OUT and INN held, park open and driving. The current into VG is
* that of CF with the off park switch and the VG pin's wiring, a few fF.
* Bias each copy with 5 uA, as the loop bench does
Ibias_cf VDD ibias_cf 5u
Xcf inn_cf vg_cf out_cf vdacq_cf ibias_cf 0 VDD 0 VDD VDD 0 integrator
Vinn_cf inn_cf 0 {{0.55 + 0}}
Vdacq_cf vdacq_cf 0 {{0.55 + 0}}
Vout_cf out_cf 0 {{0.55 + 0}}
Vvg_cf vg_cf 0 dc {{0.55 + 0}} ac 1

* Measure the gain with INN on VG as in the core, the electrode load, and a
* 1 GOhm path from OUT for the operating point. A 1 F capacitor from the AC
* source holds INN above a fraction of a nanohertz, so -OUT / INN is the
* OTA's gain with VDACQ quiet. Driving VDACQ instead would also move VG
* through the park T-switch's off leakage and misread the gain.
Ibias_gain VDD ibias_gain 5u
Xgain inn_gain inn_gain out_gain vdacq_gain ibias_gain 0 VDD 0 VDD VDD 0 integrator
Vdacq_gain vdacq_gain 0 {{0.55 + 0}}
Roperating inn_gain out_gain 1e9
Chold inn_gain drive_gain 1
Vdrive_gain drive_gain 0 dc 0 ac 1
Cload out_gain 0 100p
Rload out_gain load_return 10k
Vload load_return 0 {{0.55 + 0}}

.control
set num_threads=1
op
let out_gain_v = v(out_gain)
print out_gain_v
ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}
let ratio = -v(out_gain) / v(inn_gain)
let gain_real = real(ratio)
let gain_imag = imag(ratio)
print gain_real
print gain_imag
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let feedback_capacitance = -imag(i(vvg_cf)) / (2 * pi * {CAPACITANCE_HZ:g})
print feedback_capacitance
.endc
.end
"""


def loop_deck(setting):
    """CT seen from VG in hold, and CT with both CU seen from the transfer node in share."""
    return f"""* SOAVE-STIM DC-loop capacitors
{includes(setting)}
Vdd VDD 0 {{vdd}}

* Hold CT on VG with every CU switch open
Xhold out_hold vg_hold vdacl_hold 0 0 0 0 0 0 0 0 VDD VDD 0 dc_loop
Vout_hold out_hold 0 {{0.55 + 0}}
Vdacl_hold vdacl_hold 0 {{0.55 + 0}}
Vvg_hold vg_hold 0 dc {{0.55 + 0}} ac 1

* Share the CU top plates with CT's top plate, their bottom plates on VDACL
* and CT off VG. The transfer node is reached by its flattened name.
Xshare out_share vg_share vdacl_share 0 0 VDD 0 0 VDD 0 0 VDD VDD 0 dc_loop
Vout_share out_share 0 {{0.55 + 0}}
Vdacl_share vdacl_share 0 {{0.55 + 0}}
Vvg_share vg_share 0 {{0.55 + 0}}
Vtransfer xshare.transfer 0 dc {{0.55 + 0}} ac 1

* Tie the CU plates that hold their charge between open switches through
* 1 TOhm, as the noise bench does, so the operating point has a solution
.option rshunt=1e12

.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let omega = 2 * pi * {CAPACITANCE_HZ:g}
let transfer_capacitance = -imag(i(vvg_hold)) / omega
let share_capacitance = -imag(i(vtransfer)) / omega
print transfer_capacitance
print share_capacitance
.endc
.end
"""


def dac_deck(setting):
    """Operating point of the string DAC at all 16 codes, each copy with its own VREF source."""
    copies = []
    for code in range(16):
        bits = " ".join("VDD" if code >> place & 1 else "0" for place in range(4))
        copies.append(f"Vref{code} vref_source{code} 0 {{0.9 + 0}}\n"
                      f"Rref{code} vref_source{code} vref{code} 100\n"
                      f"Xdac{code} vref{code} {bits} vdacq{code} vdacl{code} 0 VDD VDD 0 string_dac")
    readings = "\n".join(f"let vdacq_{code} = v(vdacq{code})\nprint vdacq_{code}" for code in range(16))
    body = "\n".join(copies)
    return f"""* SOAVE-STIM string DAC taps
{includes(setting)}
Vdd VDD 0 {{vdd}}

* One DAC a code, powered up
{body}

.control
set num_threads=1
op
{readings}
.endc
.end
"""


STROBES_OPEN = """Vtrk1 trk1 0 0
Vtrk2 trk2 0 0
Vshare share 0 0
Vtrk1_late trk1_late 0 0
Vtrk2_late trk2_late 0 0
Vshare_late share_late 0 0
Vshare_done share_done 0 0"""


def core(setting, park, out_line, strobes=STROBES_OPEN):
    """The analog core at index 32 and CODE 7 with the clock stopped, park and DC-loop strobes as given."""
    return f"""{includes(setting)}
.include "{ROOT / 'spice/soave_stim.spice'}"

* Supplies and references as in the whole-generator benches
Vdd VDD 0 {{vdd}}
Vref vref_source 0 {{0.9 + 0}}
Rref vref_source VREF 100
Va va_source 0 {{0.35 + 0}}
Rva va_source VA 100
Vb vb_source 0 {{0.75 + 0}}
Rvb vb_source VB 100
Vclk CLK 0 0
Vpd PD 0 0

* Index 32, CODE 7
{HOLD_LEVELS}
Vpark park 0 {'{vdd}' if park else 0}
Vdrive drive 0 {{vdd}}
{strobes}
Vcode0 codeq0 0 {{vdd}}
Vcode1 codeq1 0 {{vdd}}
Vcode2 codeq2 0 {{vdd}}
Vcode3 codeq3 0 0
Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb {SELECTS} park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Tie every node to ground through 1 TOhm for the operating point, as the
* noise and drift benches do. The loop's CU plates sit between open switches.
.option rshunt=1e12

{out_line}"""


def park_deck(setting):
    """Operating point of the core in park: offset and the top-plate levels."""
    highs = " + ".join(f"v(xcore.xarray.top{i})" for i in range(1, 33))
    lows = " + ".join(f"v(xcore.xarray.top{i})" for i in range(33, CELLS + 1))
    load = """* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}"""
    return f"""* SOAVE-STIM core in park
{core(setting, True, load)}

.control
set num_threads=1
op
let offset = v(xcore.VG) - v(xcore.VDACQ)
let vdacq_park = v(xcore.VDACQ)
let v_high = ({highs}) / 32
let v_low = ({lows}) / 32
print offset
print vdacq_park
print v_high
print v_low
.endc
.end
"""


def vg_deck(setting):
    """AC run of the core in hold with OUT held: everything on VG to AC ground."""
    held = """* Hold OUT and drive VG by its flattened name. The OTA's output stage then
* works against the source, which leaves the input pair's capacitance as in
* hold.
Vout OUT 0 {0.55 + 0}
Vvg xcore.VG 0 dc {0.55 + 0} ac 1"""
    return f"""* SOAVE-STIM capacitance on VG in hold
{core(setting, False, held)}

.control
set num_threads=1
ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}
let vg_total = -imag(i(vvg)) / (2 * pi * {CAPACITANCE_HZ:g})
print vg_total
.endc
.end
"""


def dump_deck(setting, resistance):
    """One sample, share and dump of the DC loop in the held core.

    The resistance from VG to OUT gives the operating point, and the leakage
    into VG through it sets OUT's error against VG, which the dump corrects.
    """
    strobes = """* Track OUT with both CUs, hold CU1 and then CU2, share, and dump a clock
* after share falls, with the sequencer's order, its late copies 0.39 us
* behind, share_done 0.39 us behind share_late, and the edges of its bridges
Vtrk1 trk1 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Vtrk2 trk2 0 pwl(0 {vdd} 2.4u {vdd} 2.401u 0)
Vshare share 0 pwl(0 0 3u 0 3.001u {vdd} 3.78u {vdd} 3.781u 0)
Vtrk1_late trk1_late 0 pwl(0 {vdd} 2.39u {vdd} 2.391u 0)
Vtrk2_late trk2_late 0 pwl(0 {vdd} 2.79u {vdd} 2.791u 0)
Vshare_late share_late 0 pwl(0 0 3.39u 0 3.391u {vdd} 4.17u {vdd} 4.171u 0)
Vshare_done share_done 0 pwl(0 0 3.78u 0 3.781u {vdd} 4.56u {vdd} 4.561u 0)"""
    load = f"""* Electrode load, and a DC path from VG for the operating point only.
* Its time constant with CF, 8 ms or more, leaves the 5.6 us run alone.
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {{0.55 + 0}}
Roperating xcore.VG OUT {resistance:g}"""
    return f"""* SOAVE-STIM DC-loop dump in the held core
{core(setting, False, load, strobes)}

.control
set num_threads=1
tran 2n 5.6u
meas tran sample_v avg v(OUT) from=1.8u to=1.95u
meas tran before_v avg v(OUT) from=3.2u to=3.35u
meas tran after_v avg v(OUT) from=5.35u to=5.6u
meas tran vg_v avg v(xcore.VG) from=3.2u to=3.35u
print sample_v
print before_v
print after_v
print vg_v
.endc
.end
"""


def adapt(path, setting):
    """A whole-generator bench deck in the command form, with the header and netlist that signoff gives."""
    lines, found = [], 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            target = words[1].strip('"')
            if target == "../spice/soave_stim.spice":
                lines += [includes(setting).rstrip("\n"), f'.include "{ROOT / "spice/soave_stim.spice"}"']
                found += 1
                continue
            line = f'.include "{Path(path).parent.resolve() / target}"'
        lines.append(line)
    if found != 1:
        raise BenchError(f"{path} includes ../spice/soave_stim.spice {found} times, the model bench expects once")
    return "\n".join(lines) + "\n"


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


def run_model(parameters_path, record_path):
    """Run the compiled model at N = 1 and CODE 7 and return its last whole period."""
    if not RUNNER.exists():
        raise BenchError(f"{RUNNER} is missing: run make model")
    Path(record_path).unlink(missing_ok=True)
    command = ["vvp", "-n", str(RUNNER), f"+model_params={parameters_path}", f"+model_record={record_path}",
               f"+n={STEPS_PER_CLOCK}", f"+code={CODE}", f"+clocks={CLOCKS}"]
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
    values = spicerun.run("array", array_deck(setting), folder)
    found = weights(values)
    parameters = {f"weight_{i}": value for i, value in enumerate(found, 1)}
    array_vg = need(values, ["vg_array"], "the array run")[0]
    figures["array_total_pf"] = sum(found) * 1e12
    figures["array_other_vg_pf"] = (array_vg - sum(found)) * 1e12

    # Read CF and the OTA's gain
    values = spicerun.run("integrator", integrator_deck(setting), folder)
    feedback, gain_real, gain_imag = need(values, ["feedback_capacitance", "gain_real", "gain_imag"], "the integrator run")
    if not 4e-12 < feedback < 16e-12:
        raise BenchError(f"the integrator run reads CF as {feedback * 1e12:.4g} pF")
    if not gain_real > 10 * abs(gain_imag):
        raise BenchError(f"the integrator run reads a gain of {gain_real:.4g} + j {gain_imag:.4g} at {GAIN_HZ:g} Hz, "
                         "not a positive DC gain")
    parameters["feedback_capacitance"] = feedback
    parameters["gain"] = math.hypot(gain_real, gain_imag)

    # Read the loop's capacitors
    values = spicerun.run("loop", loop_deck(setting), folder)
    transfer, share = need(values, ["transfer_capacitance", "share_capacitance"], "the loop run")
    figures["alpha_capacitors"] = loop_gain(share, transfer, feedback)

    # Take alpha and the injection from two dumps at two sampled errors.
    # Each dump moves OUT by -alpha (sample - VG) + injection.
    dumps = []
    for resistance in DUMP_RESISTANCES:
        name = f"dump_{resistance / 1e9:g}g"
        values = spicerun.run(name, dump_deck(setting, resistance), folder)
        sample, before, after, vg = need(values, ["sample_v", "before_v", "after_v", "vg_v"], f"the {name} run")
        dumps.append((sample - vg, after - before))
        figures[f"{name}_error_mv"] = (sample - vg) * 1e3
        figures[f"{name}_step_mv"] = (after - before) * 1e3
    (first_error, first_step), (second_error, second_step) = dumps
    if abs(first_error - second_error) < DUMP_ERROR_SPREAD:
        raise BenchError(f"the dump runs sampled errors of {first_error * 1e3:.3g} and {second_error * 1e3:.3g} mV, too close to part alpha from the injection")
    parameters["alpha"] = -(first_step - second_step) / (first_error - second_error)
    parameters["loop_injection"] = first_step + parameters["alpha"] * first_error
    if not 0.1 < parameters["alpha"] < 0.5:
        raise BenchError(f"the dump runs read alpha as {parameters['alpha']:.4g}")
    figures["ct_pf"] = transfer * 1e12
    figures["cu_pf"] = (share - transfer) / 2 * 1e12

    # Fit VDACQ against CODE
    values = spicerun.run("dac", dac_deck(setting), folder)
    base, step, miss = dac_line(need(values, [f"vdacq_{code}" for code in range(16)], "the DAC run"))
    parameters["dac_base"], parameters["dac_step"] = base, step
    figures["dac_line_miss_mv"] = miss * 1e3

    # Read offset and top plates in park
    values = spicerun.run("park", park_deck(setting), folder)
    offset, v_high, v_low = need(values, ["offset", "v_high", "v_low"], "the park run")
    parameters.update(offset=offset, v_high=v_high, v_low=v_low)

    # Take the rest of VG from the core in hold
    values = spicerun.run("vg", vg_deck(setting), folder)
    total = need(values, ["vg_total"], "the VG run")[0]
    parameters["vg_capacitance"] = total - sum(found) - feedback
    if not 0 < parameters["vg_capacitance"] < total:
        raise BenchError(f"the VG run reads {total * 1e12:.4g} pF in all, less than the array and CF")
    figures["vg_total_pf"] = total * 1e12

    # Divide the drift bench's leakage by CF
    values = spicerun.run("drift", adapt(ROOT / "benches/drift.sp", setting), folder)
    leakage = need(values, ["leakage_pa"], "the drift run")[0]
    parameters["drift"] = leakage * 1e-12 / feedback
    figures["leakage_pa"] = leakage

    notes = {
        "vg_capacitance": "all of VG in the held core, less the weights and CF",
        "feedback_capacitance": "integrator with OUT and INN held, AC current into VG",
        "gain": f"loaded OTA in hold, -OUT / INN at {GAIN_HZ:g} Hz",
        "v_low": "top plates 33 to 64 in the parked core",
        "v_high": "top plates 1 to 32 in the parked core",
        "offset": "VG - VDACQ in the parked core",
        "alpha": "two dumps in the held core at two sampled errors",
        "loop_injection": "two dumps in the held core, the step at zero sampled error",
        "drift": "drift bench's leakage into VG over CF",
        "dac_base": "string DAC at codes 0 to 15, fitted line",
        "dac_step": "string DAC at codes 0 to 15, fitted line",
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
    if not transistors:
        return

    # Run the whole generator as the sine bench does
    spicerun.run("sine", adapt(ROOT / "benches/sine.sp", setting), folder)
    transistor = report.sine(Path(folder) / "record.txt")
    transistor_amplitude = transistor["amplitude_mv"] * 1e-3
    print(f"transistor_amplitude_mv = {transistor_amplitude * 1e3:.6g}")
    print(f"transistor_hd_max_dbc = {transistor['hd_max_dbc']:.6g}")
    print(f"transistor_mean_mv = {transistor['mean_mv']:.6g}")
    error = 100 * abs(model_amplitude - transistor_amplitude) / transistor_amplitude
    print(f"amplitude_error_pct = {error:.6g}")


def mismatch_sample(setting, folder):
    """One mismatch sample: the array's weights into the model, other parameters nominal.

    Only the weights are simulated. Every other parameter is the
    architecture's design value from model/nominal.params, since the short
    runs of the other blocks do not fit in a sample's five seconds, and the
    model draws no mismatch of its own.
    """
    start = time.monotonic()
    values = spicerun.run("array", array_deck(setting), folder)
    found = weights(values)
    parameters = read_parameters(NOMINAL)
    parameters.update({f"weight_{i}": value for i, value in enumerate(found, 1)})
    notes = {name: "design value from model/nominal.params" for name in SCALARS}
    parameters_path = Path(folder) / "model.params"
    write_parameters(parameters_path, parameters, notes, ["weights from the extracted array with this sample's mismatch"])

    period = run_model(parameters_path, Path(folder) / "model_record.txt")
    levels = measure.harmonics_dbc(period)
    worst, order = measure.worst_harmonic(period)
    print(f"hd_max_dbc = {worst:.6g}")
    print(f"hd_worst_order = {order}")
    print(f"hd2_dbc = {levels[2]:.6g}")
    print(f"hd3_dbc = {levels[3]:.6g}")
    print(f"amplitude_mv = {measure.amplitude(period) * 1e3:.6g}")
    print(f"array_total_pf = {sum(found) * 1e12:.6g}")
    print(f"model_mc: sample {os.environ.get('SIGNOFF_SEED') or 'none'} took {time.monotonic() - start:.2f} s")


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
