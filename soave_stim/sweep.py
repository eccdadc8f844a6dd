"""Model harmonics against the step length N"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "build/model/soave_stim_run.vvp"
STEPS = (1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1024, 2048, 4096, 8192, 16383)

# End a corner's sweep 30 dB past the limit. The model has no output
# headroom, so past there its output leaves the supply range.
LAST_LEVEL = -20

# Clocks before stepping (24 settling, 40 in park, with margin), the steps
# from the start at p = 32 to the first crest, and 16 periods. The loop
# removes a quarter of the mean's error a period, so after 16 periods 1 %
# of the start's error is left and the last period is the steady state.
WAKE_CLOCKS = 70
FIRST_CREST = 96
PERIODS = 16

# Limits of a usable step length: every harmonic and the mean's distance
# from the DAC level at the swept CODE
HARMONIC_LIMIT = -50
MEAN_LIMIT = 2e-3
CODE = 7


def steps_record(path):
    """Output and index of each line that the runner wrote, one a step."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.RecordError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 5:
        raise measure.RecordError(f"{path}: expected lines of time, out, driven, park and index")
    if not np.all(np.isfinite(table)) or not np.all(np.isin(table[:, 2:4], (0, 1))):
        raise measure.RecordError(f"{path}: a value is no number, or driven or park is neither 0 nor 1")
    return table[:, 1], table[:, 2], table[:, 3], table[:, 4].astype(int)


def last_period(out, driven, park, index):
    """The 128 steps from the last crest that a whole period follows."""
    stepping = (driven == 1) & (park == 0)
    crests = [place for place in np.flatnonzero(stepping & (index == 0)) if place + 128 <= len(out)]
    if not crests:
        raise measure.RecordError("no crest with a whole period after it")
    start = crests[-1]
    if not stepping[start:start + 128].all():
        raise measure.RecordError("the last period is not stepped throughout")
    return out[start:start + 128]


def dac_level(parameters, code=CODE):
    """The DAC level at a CODE from the parameter file's DAC line."""
    values = {}
    for line in Path(parameters).read_text().split("\n"):
        words = line.split("#")[0].split()
        if len(words) == 2 and words[0] in ("dac_base", "dac_step"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise measure.RecordError(f"{parameters}: unreadable value in '{line}'") from None
    if len(values) != 2:
        raise measure.RecordError(f"{parameters}: dac_base or dac_step is missing")
    return values["dac_base"] + code * values["dac_step"]


def usable(worst, mean, level):
    """Whether a step length keeps its harmonics and its mean within limits."""
    return worst <= HARMONIC_LIMIT and abs(mean - level) <= MEAN_LIMIT


def simulate(parameters, steps, record):
    """Run the model at step length N and write one record line a step."""
    clocks = WAKE_CLOCKS + (FIRST_CREST + PERIODS * 128 + 2) * steps
    command = ["vvp", "-n", str(RUNNER), f"+model_params={parameters}", f"+model_record={record}",
               f"+n={steps}", f"+code={CODE}", f"+clocks={clocks}", f"+every={steps}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"sweep: the model failed at N = {steps}:\n{done.stdout}{done.stderr}")


def run(parameters, steps, folder):
    """Run the model at step length N, one record line a step, and return the last period."""
    record = Path(folder) / f"steps_{steps}.txt"
    simulate(parameters, steps, record)
    return last_period(*steps_record(record))


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: python3 -m soave_stim.sweep OUTPUT_FOLDER CORNER=PARAMETER_FILE ...")
    output = Path(sys.argv[1])
    output.mkdir(parents=True, exist_ok=True)
    corners = dict(argument.split("=", 1) for argument in sys.argv[2:])

    # Sweep N at each corner's parameters
    lines = ["corner,steps,amplitude_mv,hd_max_dbc,hd_order,mean_mv"]
    for corner, parameters in corners.items():
        folder = output / corner
        folder.mkdir(exist_ok=True)
        try:
            level = dac_level(parameters)
        except measure.RecordError as error:
            sys.exit(f"sweep: {corner}: {error}")
        longest, failed = 0, False
        for steps in STEPS:

            # Fail on a record that cannot be read, which no N may pass for usable
            try:
                period = run(parameters, steps, folder)
            except measure.RecordError as error:
                sys.exit(f"sweep: {corner} N = {steps}: the model's record is garbled or short ({error})")

            # End the sweep where the period no longer holds a cosine from its crest
            try:
                worst, order = measure.worst_harmonic(period)
            except measure.RecordError as error:
                print(f"sweep: {corner} N = {steps}: no cosine left ({error}), sweep ended", flush=True)
                break
            amplitude = measure.amplitude(period) * 1e3
            mean = float(np.mean(period))
            print(f"sweep: {corner} N = {steps}: {amplitude:.2f} mV, HD{order} {worst:.1f} dBc, "
                  f"mean {mean * 1e3:.2f} mV ({(mean - level) * 1e3:+.2f} mV from the DAC level)", flush=True)
            lines.append(f"{corner},{steps},{amplitude:.4f},{worst:.2f},{order},{mean * 1e3:.3f}")

            # Keep the longest step below the first that misses a limit
            failed = failed or not usable(worst, mean, level)
            if not failed:
                longest = steps
            if worst > LAST_LEVEL:
                print(f"sweep: {corner} N = {steps} is {LAST_LEVEL + 50} dB or more past the limit, sweep ended", flush=True)
                break
        print(f"usable_n_{corner} = {longest}")

    table = output / "harmonics_n.csv"
    table.write_text("\n".join(lines) + "\n")
    print(f"sweep: wrote {table}")


if __name__ == "__main__":
    main()
