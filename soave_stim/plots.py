"""Spectrum and waveform plots of a sine run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import measure, record


def find_record(folder):
    """The sine bench's record under a signoff output folder."""
    found = sorted(Path(folder).rglob("record.txt"))
    if not found:
        sys.exit(f"plots: no record.txt under {folder}")
    return found[0]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m soave_stim.plots RUN_FOLDER OUTPUT_FOLDER")
    path = find_record(sys.argv[1])
    output = Path(sys.argv[2])
    output.mkdir(parents=True, exist_ok=True)
    print(f"plots: reading {path}")

    time, vectors = record.read(path, ["out", "park"])
    samples, positions = record.stepping(time, vectors["out"], vectors["park"], 0.6)
    period = record.last_period(samples, positions)
    bins = np.abs(measure.spectrum(period))
    levels = 20 * np.log10(np.maximum(bins[1:33], 1e-12) / bins[1])

    # Draw the spectrum of the last period
    figure, axis = plt.subplots(figsize=(6, 3.2))
    floor = -120
    axis.bar(np.arange(1, 33) * 10, levels - floor, bottom=floor, width=4)
    axis.axhline(-50, color="red", linewidth=0.8, label="limit -50 dBc")
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_ylim(floor, 5)
    axis.legend(loc="upper right")
    axis.set_title("Output spectrum, last period at typical (schematic)")
    figure.tight_layout()
    figure.savefig(output / "spectrum.png", dpi=90)
    print(f"plots: wrote {output / 'spectrum.png'}")

    # Draw the output from the supply ramp
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(time * 1e6, vectors["out"], linewidth=0.8)
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("Output from the supply ramp at typical (schematic)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "waveform.png", dpi=90)
    print(f"plots: wrote {output / 'waveform.png'}")


if __name__ == "__main__":
    main()
