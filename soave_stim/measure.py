"""Sine measurements"""

import numpy as np

STEPS = 128
HARMONICS = range(2, 10)


class RecordError(ValueError):
    """A record that cannot be measured."""


def check_period(samples, points=1):
    """Return one period of samples, points to each of its steps, as an array, or raise."""
    values = np.asarray(samples, dtype=float)
    if points < 1 or values.ndim != 1 or values.size != STEPS * points:
        raise RecordError(f"a period holds {STEPS * points} samples, {points} to each of {STEPS} steps, "
                          f"this one {values.size}")
    if not np.all(np.isfinite(values)):
        raise RecordError("the period holds samples that are not numbers")
    return values


def spectrum(samples, points=1):
    """Peak amplitude and phase of each harmonic of one period, crest first.

    A period of clock-end samples holds one sample a step. A continuous
    period holds several uniform samples a step, and a staircase that
    settles the same way at every step then has no harmonics 2 to 9, so
    these read the nonlinear part of the settling.
    """
    values = check_period(samples, points)
    bins = np.fft.rfft(values) * 2 / values.size
    bins[0] /= 2
    return bins


def amplitude(samples, points=1):
    """Peak amplitude of the fundamental. The period must start at its crest."""
    bins = spectrum(samples, points)
    fundamental = bins[1]

    # Reject a period that starts at its trough or anywhere but the crest
    if fundamental.real <= 0 or abs(np.angle(fundamental)) > np.pi / 8:
        raise RecordError(f"the fundamental's phase is {np.degrees(np.angle(fundamental)):.0f} deg, "
                          "not 0 at the crest: the record is sign-flipped or shifted")
    return abs(fundamental)


def harmonics_dbc(samples, points=1):
    """Harmonics 2 to 9 relative to the fundamental, in dBc."""
    bins = spectrum(samples, points)
    fundamental = amplitude(samples, points)
    floor = fundamental * 1e-9
    return {order: 20 * np.log10(max(abs(bins[order]), floor) / fundamental) for order in HARMONICS}


def worst_harmonic(samples, points=1):
    """The largest of harmonics 2 to 9, in dBc, and its order."""
    levels = harmonics_dbc(samples, points)
    order = max(levels, key=levels.get)
    return levels[order], order


def period_ramp(samples):
    """Ramp across one period, fitted beside the mean and harmonics 1 to 9.

    A charge that leaks into VG at a steady rate makes the output drift
    linearly, so one period holds a ramp on top of the periodic waveform.
    """
    values = check_period(samples)
    steps = np.arange(STEPS)
    columns = [np.ones(STEPS), (steps - (STEPS - 1) / 2) / STEPS]
    for order in range(1, max(HARMONICS) + 1):
        columns += [np.cos(2 * np.pi * order * steps / STEPS), np.sin(2 * np.pi * order * steps / STEPS)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    if rank < len(columns):
        raise RecordError("the period does not separate a ramp from its harmonics")
    return float(solution[1])


def settled_mean(before, after, alpha):
    """Extrapolate the mean to where the DC loop leaves it.

    Each correction leaves (1 - alpha) of the error, so two period means that
    straddle one correction give the settled mean.
    """
    if not 0 < alpha < 1:
        raise RecordError(f"loop gain {alpha} is outside 0 to 1")
    return (after - (1 - alpha) * before) / alpha


def loop_gain(first, second, third):
    """Loop gain per period from three means, each taken one correction after the last.

    Each correction leaves (1 - alpha) of the error, whatever the level that
    the loop settles to, so the ratio of two successive moves gives alpha.
    """
    move = second - first
    if abs(move) < 1e-4:
        raise RecordError(f"the first correction moved the mean by {move * 1e3:.3f} mV, too little to read a loop gain")
    alpha = 1 - (third - second) / move
    if not 0 < alpha < 1:
        raise RecordError(f"the means {first:.5f}, {second:.5f} and {third:.5f} V give a loop gain of {alpha:.3f}, "
                          "outside 0 to 1")
    return alpha


def fitted_mean(samples, positions):
    """Mean of a part of a period, fitted with the cosine that the steps follow."""
    samples = np.asarray(samples, dtype=float)
    positions = np.asarray(positions)
    if samples.size < 16 or samples.size != positions.size:
        raise RecordError(f"{samples.size} samples are too few to fit a mean")
    basis = np.column_stack([np.ones(samples.size), np.cos(2 * np.pi * positions / STEPS)])
    solution, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < 2:
        raise RecordError("the window does not separate the mean from the sine")
    return float(solution[0])


def ideal_staircase(positions, mean, peak):
    """The generator's output at each step position p, crest at p = 0."""
    return mean + peak * np.cos(2 * np.pi * np.asarray(positions) / STEPS)


def settle_clocks(samples, positions, mean, peak, amplitude_share=0.01, mean_tolerance=5e-3, window=64):
    """Samples until the output's mean and amplitude stay within tolerance.

    Mean and amplitude are fitted over each window of half a period. A window
    that holds a parked clock has no amplitude and never counts as settled.
    The figure is the end of the first window from which every later window
    holds both tolerances.
    """
    values = np.asarray(samples, dtype=float)
    positions = np.asarray(positions)
    parked = np.asarray(positions) < 0
    if values.size < window or values.size != positions.size:
        raise RecordError("the wake-up record is shorter than a window or does not match its positions")
    shape = np.where(parked, 0.0, np.cos(2 * np.pi * positions / STEPS))

    good = np.zeros(values.size - window + 1, dtype=bool)
    for start in range(good.size):
        part = slice(start, start + window)
        if parked[part].any():
            continue
        basis = np.column_stack([np.ones(window), shape[part]])
        (fitted_mean, fitted_peak), *_ = np.linalg.lstsq(basis, values[part], rcond=None)
        good[start] = abs(fitted_mean - mean) <= mean_tolerance and abs(fitted_peak - peak) <= amplitude_share * peak

    bad = np.flatnonzero(~good)
    if bad.size and bad[-1] == good.size - 1:
        raise RecordError("the output is still outside its tolerance at the end of the record")
    first = bad[-1] + 1 if bad.size else 0
    return int(first + window)
