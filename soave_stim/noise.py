"""Output noise estimate"""

import os
from pathlib import Path

import numpy as np

from . import spicerun

BOLTZMANN = 1.380649e-23

# DC-loop and array capacitors and the sampling resistor
SAMPLING_CAP = 2e-12
TRANSFER_CAP = 4e-12
FEEDBACK_CAP = 8e-12
ARRAY_CAP = 8e-12
SAMPLING_RESISTOR = 250e3
LOOP_GAIN = 0.25


def sampled_noise(path, kelvin):
    """Output noise seen by a CU through its resistor, squared, in V2."""
    table = np.loadtxt(path)
    frequency, density = table[:, 0], table[:, 1]
    corner = 1 / (2 * np.pi * SAMPLING_RESISTOR * SAMPLING_CAP)
    weighted = density ** 2 / (1 + (frequency / corner) ** 2)
    return float(np.trapezoid(weighted, frequency)) + BOLTZMANN * kelvin / SAMPLING_CAP


def main():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise SystemExit("noise: SIGNOFF_DIR is not set, run this as the noise bench's post script")
    folder = Path(place)

    # Read the deck's band noise and temperature
    band = spicerun.printed(folder / "run.log", "band_uvrms") * 1e-6
    kelvin = spicerun.printed(folder / "run.log", "celsius") + 273.15
    if not band > 0:
        raise SystemExit("noise: the .noise run gave no noise")
    print(f"noise: {kelvin:.1f} K, band noise {band * 1e6:.4g} uV")

    # Average of the crest and trough samples, each with the CU's own kT/C
    sample = sampled_noise(folder / "spectrum.txt", kelvin)
    average = sample / 2

    # Each correction adds alpha times the average and the dump's charge noise,
    # and each period keeps (1 - alpha) of the error before
    step = LOOP_GAIN ** 2 * average + BOLTZMANN * kelvin * TRANSFER_CAP / FEEDBACK_CAP ** 2
    keep = 1 - (1 - LOOP_GAIN) ** 2
    loop = np.sqrt(step / keep)

    # Each top plate opens twice a period and leaves kT Ci on VG, held by CF
    array = np.sqrt(2 * BOLTZMANN * kelvin * ARRAY_CAP / FEEDBACK_CAP ** 2 / keep)

    total = np.sqrt(band ** 2 + loop ** 2 + array ** 2)
    print(f"noise_ota_dac_uvrms = {band * 1e6:.4g}")
    print(f"noise_sample_uvrms = {np.sqrt(sample) * 1e6:.4g}")
    print(f"noise_loop_uvrms = {loop * 1e6:.4g}")
    print(f"noise_array_uvrms = {array * 1e6:.4g}")
    print(f"output_uvrms = {total * 1e6:.4g}")


if __name__ == "__main__":
    main()
