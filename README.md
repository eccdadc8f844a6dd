# SOAVE-STIM

SOAVE-STIM is a switched-capacitor sine stimulus generator for an electrochemical impedance-sensing chip on IHP SG13G2. It drives a sine of 200 mV peak at fck/128, 10 kHz from a 1.28 MHz clock, into an electrode modelled as 100 pF in parallel with 10 kOhm. The sine is synthesized directly. Sixty-four cosine-weighted MIM capacitors step between two references into a charge integrator, so every ratio that sets the amplitude and the shape is a ratio of capacitors. A DC loop pulls the output mean to the DAC level, and a power-down pin with a defined wake-up parks the output at its mean.

## Block diagram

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

| Block | Form | Source |
|---|---|---|
| `array_switch` | xschem leaf cell, 12 transistors | cells/array_switch.sch |
| `integrator` | xschem leaf cell | cells/integrator.sch |
| `dc_loop` | xschem leaf cell | cells/dc_loop.sch |
| `string_dac` | xschem leaf cell | cells/string_dac.sch |
| `clock_bias` | xschem leaf cell | cells/clock_bias.sch |
| `sine_array` | SPICE, written by tools/sine_array.py | spice/sine_array.spice |
| `soave_stim` | SPICE top level | spice/soave_stim.spice |
| `sequencer` | SystemVerilog, run in ngspice through d_cosim | rtl/sequencer.sv |

Three schematics are written by scripts beside their design benches, and say so in a text on the sheet: `clock_bias` by sim/clock_bias/schematic.py, `dc_loop` by sim/dc_loop/draw.py and `string_dac` by sim/string_dac/draw.py. Edit the script and run it again rather than the sheet.

## Results

All figures are on the schematic netlists, with every block as transistors and the sequencer in Icarus. The run named "CI" is `.ci/run` on a clean clone of the commit "Run the mean bench to 200 us, draw the spectrum from its floor, and note the start-up fixes", started on 23 December at 08:05. It ran every bench and ended in SIGNOFF FAIL after 73 minutes, for one reason only. signoff judged the harmonics row met on the schematic, so the pending row kept for it had nothing failing under it, and signoff fails such a row. The row was then removed, and every other failure of that run stands in signoff/pending. No whole CI run has been made since that change.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| amplitude_typ | 196 to 204 mV, tt | 199.93 | | | CI | met |
| amplitude | 190 to 210 mV | 199.93 | 199.70 | 200.30 | CI | met |
| harmonics | at most -50 dBc, drawn array extracted | -79.0 | -79.6 | -67.4 | CI | met on the schematic, array not drawn |
| mean_offset | at most 2 mV, 12 mismatch samples at tt | 0.01 to 1.32 | | | CI | met in all 12 samples |
| noise | at most 100 uV | 69.8 | 64.1 | 82.9 | CI | met |
| noise_low | at most 50 uV, stretch | 69.8 | 64.1 | 82.9 | CI | missed, gates nothing |
| wakeup | at most 256 clocks | 98 | 98 | 98 | CI | met |
| bias_startup | at most 10 us | 0.198 | 0.249 | 0.169 | CI | met |
| phase_margin | at least 55 deg, worst of hold, share and park | 76.0 | 70.3 | 77.1 | CI | met |
| supply_active | at most 140 uA, tt | 61.0 | | 95.8 (not judged) | CI | met |
| supply_powerdown | at most 2 uA, ff_hot | 0.041 (not judged) | | 0.364 | CI | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | `make test` in CI | met |
| model_amplitude, model_harmonics | | | | | | model not built |
| flow_setup, flow_hold, flow_violations | | | | | | flow not built |

The harmonics row asks for the drawn array extracted. signoff judges it on the schematic netlists, with a note that no layout is extracted. The drawn array stands in signoff/pending as sine_array_layout.

`make weights` lists the schematic array's weight errors at 0.0049 fF common and 0.0269 fF rms, within the 0.4 fF and 0.7 fF of the array's error budget.

The plots doc/spectrum.png and doc/waveform.png are drawn from the CI run's sine record at typical.

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Yosys with read_slang and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the generator at typical and write its spectrum and waveform plots to doc/:

    make typical

Run the tests, the sequencer's testbench and the measurement code's pytest cases:

    make test

Both commands install the Python packages they import first. CI runs `.ci/run`, which installs the system packages, builds every netlist and the sequencer from source, runs `make test` and then `signoff run` on each configuration in signoff/.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VREF | input | 0.90 V DAC reference |
| VA, VB | input | Array references, 0.35 V and 0.75 V |
| CLK | input | 1.28 MHz, CMOS levels |
| PD | input | Power-down, active high |
| N[13:0] | input | Step length in clocks, f = fck/(128 N). N = 0 acts as N = 1 |
| CODE[3:0] | input | VDAC = 0.48 V + 10 mV x CODE |
| OUT | output | Sine output, high impedance in power-down |

## Operation

After PD falls the reset synchronizer in `clock_bias` holds the sequencer for two clocks. On its first clock the sequencer takes N and CODE from the pins, and then parks the integrator at VDACQ for 32 clocks with the array at its mean, index 32. Both DC-loop capacitors track OUT during the park, so they start the first period at the mean. Stepping then begins at p = 32. A new N takes effect at the next crest, and a new CODE at the next mean crossing under an 8-clock park. The DC loop shares only crest and trough samples taken in the current run.

The DAC takes VDACQ and VDACL from two resistor strings on VREF, which draw 5.4 uA at typical. The DC-loop capacitors load only the VDACL string, so their tracking current does not reach the integrator's reference.

## Benches

| Bench | Kind | Rows |
|---|---|---|
| `sine` | deck, whole generator from a supply ramp and park, DFT of the last 128 steps | amplitude, amplitude_typ, harmonics |
| `mean` | deck, whole generator, mean of the first period and the mean fitted over 32 steps after the first dump, extrapolated with alpha = 0.25 | mean_offset |
| `wakeup` | deck, whole generator from PD release at 12 us, after the power-on reset | wakeup |
| `noise` | command, `.noise` of the core in hold plus the sampled terms | noise, noise_low |
| `loop` | deck, integrator loop in hold, share and park | phase_margin |
| `bias` | deck, `clock_bias` from a supply ramp and from PD release | bias_startup |
| `supply` | command, power-down with the sequencer as kit cells behind its header, and one period of generation | supply_active, supply_powerdown |
| `logic` | command, the sequencer's Icarus testbench | logic_bench, logic_reset |

The whole-generator decks run every block as transistors with the sequencer in Icarus. ngspice starts them from zero with `uic` after a 1 us supply ramp, because the operating point in power-down does not converge at every corner. They run trapezoidal steps of at most 100 ns, and a step guide, benches/step_guide.inc written by `python3 -m soave_stim.guide`, holds the step to 10 ns through the ramp and the power-down release, where larger steps stalled ngspice. The planted fault tests/faults/miller_halved.patch halves the integrator's Miller capacitors, and the loop bench must then miss the phase margin.

## Run times

In the CI run above a sine run took 15 to 17 minutes, a mean sample 22 to 24 minutes, a wake-up run 25 to 26 minutes and the supply bench 26 to 27 minutes a corner, each on one core. For its first 10 minutes of simulation that run shared the machine with the run before it, where a sine run took 13 minutes. The whole CI run took 73 minutes on 8 cores, within the 120 minutes that CI allows but over the 30 minutes aimed at. `clock_bias` sets the pace. Every CLK edge sets off a chain of gate transitions and its RC non-overlap delay, and every Newton iteration evaluates all of the deck's PSP devices. Trapezoidal steps with trtol 14 and a 100 ns maximum step need about 2.3 times fewer iterations than the gear steps of the first runs, which took 136 minutes for the whole CI. The time stays an open item in signoff/pending.

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in signoff/pending with its reason and, where it has one, its best figure. `.ci/run` prints that list at its end.
