"""Output noise estimate"""

import os
from pathlib import Path

import numpy as np

from . import spicerun

BOLTZMANN = 1.380649e-23
BAND = (10.0, 100e3)

# DC-loop and array capacitors and the sampling resistor
SAMPLING_CAP = 2e-12
TRANSFER_CAP = 4e-12
FEEDBACK_CAP = 8e-12
ARRAY_CAP = 8e-12
SAMPLING_RESISTOR = 250e3
LOOP_GAIN = 0.25


def deck(setting):
    selects = " ".join(f"sel{i}" for i in range(1, 65))
    levels = "\n".join(f"Vsel{i} sel{i} 0 {{{'vdd' if i <= 32 else 0}}}" for i in range(1, 65))
    root = Path.cwd()
    return f"""* SOAVE-STIM output noise in hold
.include "{setting['SIGNOFF_HEADER']}"
.include "{setting['SIGNOFF_NETLIST']}"
.include "{root}/spice/soave_stim.spice"

* Supplies and references as in the whole-generator benches
Vdd VDD 0 {{vdd}}
Vref vref_source 0 {{0.9 + 0}}
Rref vref_source VREF 100
Va va_source 0 {{0.35 + 0}} ac 1
Rva va_source VA 100
Vb vb_source 0 {{0.75 + 0}}
Rvb vb_source VB 100
Vclk CLK 0 0
Vpd PD 0 0

* Hold at index 32, CODE 7
{levels}
Vpark park 0 0
Vdrive drive 0 {{vdd}}
Vtrk1 trk1 0 0
Vtrk2 trk2 0 0
Vshare share 0 0
Vcode0 codeq0 0 {{vdd}}
Vcode1 codeq1 0 {{vdd}}
Vcode2 codeq2 0 {{vdd}}
Vcode3 codeq3 0 0

Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb {selects} park drive trk1 trk2 share codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Give the held integrator a DC path for its operating point only. The
* resistor is noiseless and puts a pole at 20 Hz with CF. A larger one loses
* the operating point to VG's junction leakage.
Roperating xcore.VG OUT 1e9 noisy=0

* Tie every node to ground through 1 TOhm for the operating point. The hold
* state leaves the loop capacitors between open switches, and at ss_cold
* their leakage is too small for Newton, which then returns NaN. The shunts
* add no noise source, and the typical figure is the same with them.
.option rshunt=1e12

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {{0.55 + 0}}

.control
set num_threads=1
noise v(OUT) Va dec 20 {BAND[0]} {BAND[1]}
setplot noise2
let band_uvrms = onoise_total * 1e6
print band_uvrms
noise v(OUT) Va dec 20 {BAND[0]} 20meg
setplot noise3
set wr_singlescale
wrdata spectrum.txt onoise_spectrum
.endc
.end
"""


def sampled_noise(path, kelvin):
    """Output noise seen by a CU through its resistor, squared, in V2."""
    table = np.loadtxt(path)
    frequency, density = table[:, 0], table[:, 1]
    corner = 1 / (2 * np.pi * SAMPLING_RESISTOR * SAMPLING_CAP)
    weighted = density ** 2 / (1 + (frequency / corner) ** 2)
    return float(np.trapezoid(weighted, frequency)) + BOLTZMANN * kelvin / SAMPLING_CAP


def main():
    setting = spicerun.environment()
    folder = setting["SIGNOFF_DIR"]
    kelvin = float(setting["SIGNOFF_TEMP"]) + 273.15
    print(f"noise: corner {setting['SIGNOFF_CORNER']}, {kelvin:.1f} K")

    values = spicerun.run("noise", deck(setting), folder)
    if "band_uvrms" not in values:
        raise SystemExit("noise: ngspice printed no band noise")
    band = values["band_uvrms"] * 1e-6
    if not band > 0:
        raise SystemExit("noise: the .noise run gave no noise")

    # Average of the crest and trough samples, each with the CU's own kT/C
    sample = sampled_noise(Path(folder) / "spectrum.txt", kelvin)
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
