"""Figures of the whole-generator benches"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, record

TARGET_MEAN = 0.55

# Clocks after a dump over which the corrected mean is fitted
AFTER_DUMP = 32

# Stepping clocks after the park that the wake-up excursion judges
EXCURSION_STEPS = 8

# Step of the output mean for one code
CODE_STEP = 0.01


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise measure.RecordError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(place)


def threshold():
    return float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2


def clocks_per_step():
    """The run's step length N, which a design run may set, and 1 otherwise."""
    return max(1, int(float(os.environ.get("SIGNOFF_STEPS", "1"))))


def sine(path):
    time, vectors = record.read(path, ["out", "park"])
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], threshold(), clocks_per_step())
    period = record.last_period(samples, positions)
    worst, order = measure.worst_harmonic(period)

    # Judge the continuous output too, which the electrode sees
    continuous = record.continuous_period(time, vectors["out"], vectors["park"], threshold(), clocks_per_step())
    continuous_worst, continuous_order = measure.worst_harmonic(continuous, record.CONTINUOUS_POINTS)
    return {
        "amplitude_mv": measure.amplitude(period) * 1e3,
        "hd_max_dbc": max(worst, continuous_worst),
        "hd_clock_dbc": worst,
        "hd_clock_order": order,
        "hd_continuous_dbc": continuous_worst,
        "hd_continuous_order": continuous_order,
        "mean_mv": float(np.mean(period)) * 1e3,
        "ramp_mv": measure.period_ramp(period) * 1e3,
    }


def dumps(time, share, start, positions, level):
    """Clock indices of the dumps, each at p = 67 after a share.

    CT returns to VG at the phi2 edge a clock after share falls, in the middle
    of p = 67, so the sample at the end of p = 66 still holds the old mean.
    """
    indices, after = [], start
    while True:
        try:
            shared = record.falling_edge(time, share, level, after=after)
        except measure.RecordError:
            return indices
        first = int(np.ceil((shared - start) / record.CLOCK_PERIOD)) - 1
        later = [i for i in np.flatnonzero(positions == 67) if i >= first]
        if later:
            indices.append(int(later[0]))
        after = shared + record.CLOCK_PERIOD


def corrections(path):
    """The mean bench's record sampled on the step grid, with the clock index of every dump."""
    time, vectors = record.read(path, ["out", "park", "share", "inject"])
    level = threshold()
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], level)
    start = record.falling_edge(time, vectors["park"], level)
    found = dumps(time, vectors["share"], start, positions, level)
    return time, vectors, samples, positions, start, found


def mean(path, taken=None):
    time, vectors, samples, positions, start, found = taken or corrections(path)

    # Start the first period after the bench's charge has reached VG
    injected = record.falling_edge(time, vectors["inject"], threshold())
    if injected <= start:
        raise measure.RecordError(f"the bench's charge reached VG at {injected * 1e6:.1f} us, before park "
                                  f"ended at {start * 1e6:.1f} us, so park absorbed it")
    first = int(np.floor((injected - start + record.SAMPLE_LEAD) / record.CLOCK_PERIOD)) + 1

    # Take the means before the first dump and after the first two
    if len(found) < 2:
        raise measure.RecordError(f"the record holds {len(found)} dumps, the bench needs two")
    if first + measure.STEPS > found[0]:
        raise measure.RecordError(f"the first dump comes {found[0] - first} clocks after the charge, "
                                  "before a whole period")
    if found[1] + AFTER_DUMP > len(samples):
        raise measure.RecordError(f"the record ends less than {AFTER_DUMP} clocks after the second dump")
    before = float(np.mean(samples[first:first + measure.STEPS]))
    after = [measure.fitted_mean(samples[dump:dump + AFTER_DUMP], positions[dump:dump + AFTER_DUMP])
             for dump in found[:2]]

    # Extrapolate with the loop gain that the two corrections show
    alpha = measure.loop_gain(before, *after)
    settled = measure.settled_mean(after[0], after[1], alpha)
    return {
        "offset_mv": abs(settled - TARGET_MEAN) * 1e3,
        "alpha": alpha,
        "mean_before_mv": before * 1e3,
        "mean_first_dump_mv": after[0] * 1e3,
        "mean_second_dump_mv": after[1] * 1e3,
        "mean_settled_mv": settled * 1e3,
    }


def code_park(time, park, level, start):
    """The start and end of the first CODE park after the wake-up park, or None."""
    parked = park > level
    rises = np.flatnonzero(~parked[:-1] & parked[1:] & (time[1:] > start))
    if not rises.size:
        return None
    park_start = float(time[rises[0] + 1])
    return park_start, record.falling_edge(time, park, level, after=park_start)


def wakeup(path, releases=1):
    time, vectors = record.read(path, ["out", "park", "pd"])
    return wakeup_figures(time, vectors, releases)[0]


def wakeup_figures(time, vectors, releases=1):
    """The wake-up's figures from a read record, with the end of the wake-up park and any CODE park."""
    level = threshold()

    # Count from the last of the releases that the run holds
    release = 0.0
    for _ in range(releases):
        release = record.falling_edge(time, vectors["pd"], level, after=release)
    start = record.falling_edge(time, vectors["park"], level, after=release)

    # End the wake-up's figures where a CODE park begins, if the bench sets one
    stepped = code_park(time, vectors["park"], level, start)
    end = stepped[0] if stepped else time[-1]

    # Sample on the array's clock grid from the first clock after release
    first = -int(np.floor((start - release) / record.CLOCK_PERIOD))
    count = int((end - start) / record.CLOCK_PERIOD)
    steps = np.arange(first, count)
    moments = record.sample_moments(start, steps)
    steps, moments = steps[moments < end], moments[moments < end]
    samples = np.interp(moments, time, vectors["out"])
    positions = np.where(steps < 0, -1, (32 + steps) % measure.STEPS)

    period = record.last_period(samples, positions)
    peak = measure.amplitude(period)
    middle = float(np.mean(period))
    index = measure.settle_clocks(samples, positions, middle, peak)
    clocks = (moments[index - 1] - release) / record.CLOCK_PERIOD

    # Judge OUT against the mean from release to the end of park
    parked = record.largest_distance(time, vectors["out"], TARGET_MEAN, release, start)

    # Judge the first stepping clocks against the ideal staircase
    first_steps = np.arange(-1, EXCURSION_STEPS)
    levels = measure.ideal_staircase(32 + np.maximum(first_steps, 0), middle, peak)
    stepping = record.staircase_distance(time, vectors["out"], start, levels)

    # Take the release glitch before the first array step, one clock after park opens
    parked_level = float(np.interp(start, time, vectors["out"]))
    glitch = record.largest_distance(time, vectors["out"], parked_level, start, record.sample_moments(start, 0))
    return {
        "settle_clocks": float(np.ceil(clocks)),
        "excursion_mv": max(parked, stepping) * 1e3,
        "excursion_park_mv": parked * 1e3,
        "excursion_steps_mv": stepping * 1e3,
        "release_glitch_mv": glitch * 1e3,
        "final_amplitude_mv": peak * 1e3,
        "final_mean_mv": middle * 1e3,
    }, start, stepped


def mean_long(path):
    """The extrapolated mean against the means after every later dump."""
    taken = corrections(path)
    figures = mean(path, taken)
    samples, positions, found = taken[2], taken[3], taken[5]
    found = [dump for dump in found if dump + AFTER_DUMP <= len(samples)]
    for k, dump in enumerate(found):
        fitted = measure.fitted_mean(samples[dump:dump + AFTER_DUMP], positions[dump:dump + AFTER_DUMP])
        figures[f"dump{k + 1}_mean_mv"] = fitted * 1e3
    figures["last_minus_settled_mv"] = figures[f"dump{len(found)}_mean_mv"] - figures["mean_settled_mv"]

    # Extrapolate again from the last three dumps, which the first two do not touch
    if len(found) < 5:
        raise measure.RecordError(f"the record holds {len(found)} whole dumps, the long run needs five")
    last = [figures[f"dump{k}_mean_mv"] * 1e-3 for k in range(len(found) - 2, len(found) + 1)]
    alpha = measure.loop_gain(*last)
    figures["alpha_late"] = alpha
    figures["settled_late_mv"] = measure.settled_mean(last[1], last[2], alpha) * 1e3
    figures["late_minus_settled_mv"] = figures["settled_late_mv"] - figures["mean_settled_mv"]
    return figures


def wakeup_code_step(path):
    """Wake-up, then a CODE step at a later mean crossing, judged against its ideal.

    The bench records its CODE pins, each weighed by its place. The ideal
    mean after the step is the mean of the last period before the CODE park
    plus 10 mV a code, and the ideal staircase steps the cosine around it from
    the crossing's position once the CODE park ends.
    """
    time, vectors = record.read(path, ["out", "park", "pd", "pins"])
    level = threshold()
    figures, start, stepped = wakeup_figures(time, vectors)
    if stepped is None:
        raise measure.RecordError("the record holds no CODE park after the wake-up park")
    park_start, park_end = stepped

    # Read the codes before and after the step from the weighed pins
    codes = np.interp([start, time[-1]], time, vectors["pins"]) / (2 * level)
    if np.any(np.abs(codes - np.rint(codes)) > 0.1) or codes[0] == codes[1]:
        raise measure.RecordError(f"the CODE pins weigh {codes[0]:.2f} and {codes[1]:.2f} codes, "
                                  "not two different whole codes")
    change = float(np.rint(codes[1]) - np.rint(codes[0]))

    # Take the crossing's position from the clocks since the wake-up park
    clocks = (park_start - start) / record.CLOCK_PERIOD
    position = int(32 + np.rint(clocks)) % measure.STEPS
    if position not in (32, 96):
        raise measure.RecordError(f"the CODE park starts at p = {position}, not at a mean crossing")

    # Judge OUT in the park against the ideal mean, then the first steps
    mean = figures["final_mean_mv"] * 1e-3 + CODE_STEP * change
    peak = figures["final_amplitude_mv"] * 1e-3
    parked = record.largest_distance(time, vectors["out"], mean, park_start, park_end)
    first_steps = np.arange(-1, EXCURSION_STEPS)
    levels = measure.ideal_staircase(position + np.maximum(first_steps, 0), mean, peak)
    stepping = record.staircase_distance(time, vectors["out"], park_end, levels)
    figures["code_step_excursion_mv"] = max(parked, stepping) * 1e3
    figures["code_step_park_mv"] = parked * 1e3
    figures["code_step_steps_mv"] = stepping * 1e3
    figures["code_step_position"] = position
    return figures


def wakeup_again(path):
    """Wake-up after a second power-down pulse, which a design run sets."""
    return wakeup(path, releases=2)


def code_step(path):
    """Mean and excursion around a CODE step, which a design run sets."""
    time, vectors = record.read(path, ["out", "park"])
    level = threshold()
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], level)
    start = record.falling_edge(time, vectors["park"], level)

    # Find the CODE park after the wake-up park
    stepped = code_park(time, vectors["park"], level, start)
    if stepped is None:
        raise measure.RecordError("the record holds no CODE park after the wake-up park")
    park_start, park_end = stepped

    # Compare whole periods before and after the park
    moments = record.sample_moments(start, np.arange(len(samples)))
    before = samples[moments < park_start]
    after = samples[moments > park_end]
    periods = len(after) // measure.STEPS
    if len(before) < measure.STEPS or periods < 1:
        raise measure.RecordError(f"the record holds {len(before)} steps before the CODE park and "
                                  f"{len(after)} after it, the bench needs a period on each side")
    old = float(np.mean(before[-measure.STEPS:]))
    means = [float(np.mean(after[k * measure.STEPS:(k + 1) * measure.STEPS])) for k in range(periods)]
    figures = {"mean_before_mv": old * 1e3, "step_mv": (means[0] - old) * 1e3}
    for k, value in enumerate(means):
        figures[f"period{k + 1}_mean_mv"] = value * 1e3

    # Judge OUT during the park against the mean it lands on
    figures["park_distance_mv"] = record.largest_distance(time, vectors["out"], means[0], park_start, park_end) * 1e3
    return figures


BENCHES = {"sine": sine, "mean": mean, "wakeup": wakeup, "wakeup_code_step": wakeup_code_step,
           "wakeup_again": wakeup_again, "code_step": code_step, "mean_long": mean_long}


def post(tool, name, measurement, bench=None):
    """Measure a record of the bench's run folder and print its figures, or exit with the reason."""
    try:
        path = folder() / name
        print(f"{tool}: reading {path}")
        figures = measurement(path)
    except measure.RecordError as error:
        sys.exit(f"{tool}: {bench}: {error}" if bench else f"{tool}: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def print_figures(tool, benches, bench):
    """Measure the run's record with one of the benches' functions and print its figures."""
    if bench not in benches:
        sys.exit(f"{tool}: name one of {', '.join(benches)}")
    post(tool, "record.txt", benches[bench], bench)


def main():
    print_figures("report", BENCHES, sys.argv[1] if len(sys.argv) > 1 else "")


if __name__ == "__main__":
    main()
