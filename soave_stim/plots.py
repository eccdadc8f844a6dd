"""Datasheet plots from the runs' records"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, record, spicerun

CORNERS = ("tt", "ss_cold", "ff_hot")
RELEASE = 12e-6
SIZE = (6, 3.2)
DPI = 80


def need(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    return path


def rows(path):
    """Rows of a signoff values table as (row, where, value)."""
    with need(path).open() as table:
        return [(line["row"], line["where"], float(line["value"])) for line in csv.DictReader(table)]


def save(figure, output, name, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output / name, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {output / name}", flush=True)


def sine(spec, output, run):
    """Spectrum and waveform of the typical sine."""
    path = need(spec / "sine/tt/record.txt")
    time, vectors = record.read(path, ["out", "park"])
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], 0.6)
    period = record.last_period(samples, positions)
    bins = np.abs(measure.spectrum(period))
    levels = 20 * np.log10(np.maximum(bins[1:33], 1e-12) / bins[1])

    # Draw the spectrum of the last period
    figure, axis = plt.subplots(figsize=SIZE)
    floor = -120
    axis.bar(np.arange(1, 33) * 10, levels - floor, bottom=floor, width=4)
    axis.axhline(-50, color="red", linewidth=0.8, label="limit -50 dBc")
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_ylim(floor, 5)
    axis.legend(loc="upper right")
    save(figure, output, "spectrum.png", f"Output spectrum of the clock-end samples, last period, tt ({run})")

    # Draw the output from the supply ramp
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time * 1e6, vectors["out"], linewidth=0.8)
    axis.axvline(RELEASE * 1e6, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUT (V)")
    axis.grid(alpha=0.3)
    save(figure, output, "waveform.png", f"OUT from the supply ramp, PD released at 12 us, tt ({run})")


def wakeup(spec, output, run):
    """OUT after the power-down release at each corner, and its CODE step from 7 to 8."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, vectors = record.read(need(spec / f"wakeup/{corner}/record.txt"), ["out"])
        after = time >= RELEASE
        axis.plot((time[after] - RELEASE) / record.CLOCK_PERIOD, vectors["out"][after], linewidth=0.7, label=corner)
    axis.set_xlabel("Clocks after PD falls")
    axis.set_ylabel("OUT (V)")
    axis.set_xlim(0, 350)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    save(figure, output, "wakeup.png", f"Wake-up and CODE 7 to 8 at each corner ({run})")


def loop_gain(spec, output, run):
    """Integrator loop gain in hold at the mean, with its phase margin."""
    table = np.loadtxt(need(spec / "loop/tt/loop_gain.txt"), skiprows=1)
    frequency, magnitude, phase = table[:, 0], table[:, 1], table[:, 2]
    crossing = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if len(crossing) != 1:
        raise SystemExit("plots: the loop gain does not cross 0 dB exactly once")
    place = crossing[0]
    share = magnitude[place] / (magnitude[place] - magnitude[place + 1])
    unity = frequency[place] * (frequency[place + 1] / frequency[place]) ** share
    margin = 180 + phase[place] + share * (phase[place + 1] - phase[place])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.semilogx(frequency, magnitude, linewidth=0.9)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("Gain (dB)")
    upper.grid(alpha=0.3)
    lower.semilogx(frequency, phase, linewidth=0.9)
    lower.axhline(-180, color="grey", linewidth=0.6)
    lower.axvline(unity, color="red", linewidth=0.6, linestyle="--")
    lower.annotate(f"{unity / 1e6:.2f} MHz, margin {margin:.1f} deg", (unity, -180), xytext=(8, 30),
                   textcoords="offset points", fontsize=8)
    lower.set_xlabel("Frequency (Hz)")
    lower.set_ylabel("Phase (deg)")
    lower.grid(alpha=0.3)
    save(figure, output, "loop_gain.png", f"Loop gain in hold at the mean, tt ({run})")


def mean_samples(spec, output, run):
    """Settled output mean of each mismatch sample."""
    folders = sorted((spec / "mean").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit(f"plots: no mean samples under {spec / 'mean'}")
    settled = [spicerun.printed(folder / "post.log", "mean_settled_mv") - 550 for folder in folders]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(np.arange(1, len(settled) + 1), settled, width=0.6)
    for limit in (-2, 2):
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.6)
    axis.set_xlabel("Mismatch sample")
    axis.set_ylabel("Settled mean - 0.55 V (mV)")
    axis.set_ylim(-2.5, 2.5)
    save(figure, output, "mean_samples.png", f"Output mean of the {len(settled)} mismatch samples, tt ({run})")


def harmonics_code(spec, design, output, run):
    """Largest harmonic against CODE, transistor runs."""
    points = {corner: [] for corner in CORNERS}
    for row, where, value in rows(spec / "values.csv"):
        if row == "harmonics" and where in points:
            points[where].append((7, value))
    for values in sorted(design.glob("sine_code*/spec/values.csv")):
        for row, where, value in rows(values):
            corner, _, setting = where.partition(" code=")
            if row == "harmonics" and corner in points and setting:
                points[corner].append((int(float(setting)), value))

    figure, axis = plt.subplots(figsize=SIZE)
    for corner, found in points.items():
        if found:
            codes, levels = zip(*sorted(found))
            axis.plot(codes, levels, marker="o", linewidth=0.8, label=corner)
    axis.axhline(-50, color="red", linewidth=0.8, label="limit")
    axis.set_xlabel("CODE")
    axis.set_ylabel("Largest of HD2 to HD9 (dBc)")
    axis.set_xticks([0, 7, 15])
    axis.set_ylim(-100, -40)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    save(figure, output, "harmonics_code.png", f"Harmonics against CODE, transistors ({run} and design runs)")


def harmonics_steps(sweep, output, run):
    """Largest harmonic against N, model with each corner's parameters."""
    with need(sweep / "harmonics_n.csv").open() as table:
        lines = list(csv.DictReader(table))
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in dict.fromkeys(line["corner"] for line in lines):
        chosen = [line for line in lines if line["corner"] == corner]
        axis.semilogx([int(line["steps"]) for line in chosen], [float(line["hd_max_dbc"]) for line in chosen],
                      marker="o", markersize=3, linewidth=0.8, label=corner)
    axis.axhline(-50, color="red", linewidth=0.8, label="limit")
    axis.set_xlabel("Step length N (clocks)")
    axis.set_ylabel("Largest of HD2 to HD9 (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    save(figure, output, "harmonics_n.png", f"Harmonics against N, model ({run})")


def model_histogram(values, output, run):
    """Largest harmonic of each model_mc seed."""
    levels = [value for row, _, value in rows(values) if row == "model_harmonics"]
    if not levels:
        raise SystemExit(f"plots: {values} holds no model_harmonics samples")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(levels, bins=30)
    axis.axvline(-60, color="red", linewidth=0.8, label="stretch -60 dBc")
    axis.set_xlabel("Largest of HD2 to HD9 (dBc)")
    axis.set_ylabel("Seeds")
    axis.legend(loc="upper left", fontsize=8)
    save(figure, output, "model_mc.png", f"Model harmonics over {len(levels)} mismatch seeds, tt ({run})")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs' records")
    parser.add_argument("--signoff", required=True, type=Path, help="the generator's signoff run folder")
    parser.add_argument("--run", required=True, help="the name of that run, printed in the titles")
    parser.add_argument("--design", type=Path, help="the design runs' folder, if harmonics_code.png is to be redrawn")
    parser.add_argument("--sweep", type=Path, help="the model's N sweep folder, if harmonics_n.png is to be redrawn")
    parser.add_argument("--sweep-run", help="the name of the sweep's run")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--sine-only", action="store_true", help="draw the typical sine's spectrum and waveform only")
    arguments = parser.parse_args()
    spec = arguments.signoff / "spec"
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Draw the typical sine, alone for make typical
    sine(spec, arguments.out, arguments.run)
    if arguments.sine_only:
        return

    # Draw each other plot from its own records
    wakeup(spec, arguments.out, arguments.run)
    loop_gain(spec, arguments.out, arguments.run)
    mean_samples(spec, arguments.out, arguments.run)
    model_histogram(spec / "values.csv", arguments.out, arguments.run)

    # Redraw the design runs' plots only where their folders are given
    if arguments.design:
        harmonics_code(spec, arguments.design, arguments.out, arguments.run)
    else:
        print("plots: harmonics_code.png not redrawn, no design runs' folder given")
    if arguments.sweep:
        harmonics_steps(arguments.sweep, arguments.out, arguments.sweep_run or "model sweep")
    else:
        print("plots: harmonics_n.png not redrawn, no sweep folder given")


if __name__ == "__main__":
    main()
