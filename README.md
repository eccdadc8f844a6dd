# SOAVE-STIM

SOAVE-STIM is a switched-capacitor sine stimulus generator for an electrochemical impedance-sensing chip on IHP SG13G2. It drives a sine of 200 mV peak at fck/(128 N), 10 kHz from a 1.28 MHz clock at N = 1, into an electrode of 100 pF in parallel with 10 kOhm. Sixty-four cosine-weighted MIM capacitors step between two references into a charge integrator, so every ratio that sets the amplitude and the shape is a ratio of capacitors. A DC loop pulls the output mean onto a 4-bit DAC level, and a power-down pin with a defined wake-up parks the output at its mean.

doc/datasheet.md is the user guide. It holds the pins and their timing, the modes, every result with its run, the plots, the benches, the model and the design runs.

```
 VA VB            +---------- CF ----------+
  |  |            |                        |
 [sine_array]--VG-+--(-)\                  |
  64 x Ci, TG     |      integrator >------+---- OUT --> 100 pF || 10 kOhm to 0.55 V
  ^ sel[64:1]   park  VDACQ-(+)/     |
  |               |                  +--> [dc_loop] CU1 CU2 CT --> VG
 [sequencer]      |                          ^ VDACL
  ^ CLK PD N CODE [string_dac] VREF ---------+--> VDACQ, VDACL
                 [clock_bias] CLK, PD --> phi1, phi2, bias, reset, logic supply
```

## Results

These figures come from `.ci/run` on a clean clone of commit 8ef0bac with an empty HOME, started on 25 December at 00:39. The datasheet gives every row of that run.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Amplitude | 190 to 210 mV, 196 to 204 at tt | 199.88 | 199.60 | 200.20 | transistors, extracted array |
| Largest harmonic, HD2 to HD9 | at most -50 dBc | -75.2 | -70.0 | -75.5 | transistors, extracted array |
| Mean offset, 12 mismatch samples at tt | at most 2 mV | 0.16 to 1.93 | | | transistors, extracted array |
| Output noise | at most 100 uVrms | 68.4 | 64.4 | 75.2 | schematic, .noise estimate with sampled kT/C |
| Wake-up | at most 256 clocks | 130 | 130 | 130 | transistors, extracted array |
| Wake-up and CODE step excursions | at most 10 mV | 2.21, 6.68 | 7.08, 4.00 | 3.15, 9.16 | transistors, extracted array |
| Supply current, generating at tt and in power-down at ff_hot | at most 140 uA and 2 uA | 62.4 uA | | 1.566 uA | transistors, extracted array |
| Phase margin | at least 55 deg | 64.3 | 70.8 | 65.9 | schematic |

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with the stock flow under `$FLOW_HOME`, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off.

Run the generator at typical and draw its waveform and spectrum:

    make typical

It builds every netlist, the drawn array and the sequencer, simulates the whole generator at tt with the extracted array and writes its figures and two plots to build/signoff/typical/plots. On a fresh clone it took 14 minutes, most of them one ngspice run on one core.

Run the tests, the sequencer's and the model's testbench and the measurement code's cases:

    make test

Both commands install the Python packages that they import. CI runs `.ci/run`, which installs the system packages, runs `make test` and then `signoff run` on each configuration in signoff/. It took 54 minutes on 8 cores, and signoff/pending lists what is not met yet.

Every row that is not met yet, and every part of the specification not built yet, stands in signoff/pending with its reason and its best figure.
