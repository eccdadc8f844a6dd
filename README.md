# SOAVE-STIM

SOAVE-STIM is a switched-capacitor sine stimulus generator for an electrochemical impedance-sensing chip on IHP SG13G2. It drives a sine of 200 mV peak at fck/(128 N), 10 kHz from a 1.28 MHz clock at N = 1, into an electrode of 100 pF in parallel with 10 kOhm. Sixty-four cosine-weighted MIM capacitors step between two references into a charge integrator, so every ratio that sets the amplitude and the shape is a ratio of capacitors. A DC loop pulls the output mean onto a 4-bit DAC level, and a power-down pin with a defined wake-up parks the output at its mean. doc/datasheet.md is the user guide, with the pins, the modes, the plots and the usable step length.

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

Every figure below comes from one run, `.ci/run` on a clean clone of commit ebd6543 with an empty HOME, started on 24 December at 23:09. The transistor benches run every analog block as transistors from its schematic, the drawn sine array extracted, and the sequencer in Icarus through d_cosim. The model benches run the real-number model with parameters from block simulations at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| harmonics | at most -50 dBc, worse of clock-end and continuous | -75.2 | -70.0 | -75.5 | extracted array in the generator | met |
| array_harmonics | at most -50 dBc | -98.0 | -78.8 | -79.1 | extracted array alone | met |
| amplitude_typ | 196 to 204 mV, tt | 199.88 | | | extracted array in the generator | met |
| amplitude | 190 to 210 mV | 199.88 | 199.60 | 200.20 | extracted array in the generator | met |
| mean_offset | at most 2 mV, 12 mismatch samples at tt | 0.16 to 1.93 | | | extracted array in the generator | met in all 12 samples |
| noise | at most 100 uV | 68.4 | 64.4 | 75.2 | schematic, .noise estimate with sampled kT/C | met |
| noise_low | at most 50 uV, stretch | 68.4 | 64.4 | 75.2 | schematic | missed, gates nothing |
| wakeup | at most 256 clocks | 130 | 130 | 130 | extracted array in the generator | met |
| wakeup_excursion | at most 10 mV | 2.21 | 7.08 | 3.15 | extracted array in the generator | met |
| bias_startup | at most 10 us | 0.198 | 0.249 | 0.168 | schematic | met |
| phase_margin | at least 55 deg | 64.3 | 70.8 | 65.9 | schematic | met |
| supply_active | at most 140 uA, tt | 57.9 | | | extracted array in the generator | met |
| supply_powerdown | at most 2 uA, ff_hot | | | 1.566 | extracted array in the generator | met |
| powerdown_output | at most 1 nA, ff_hot | | | 0.688 | extracted array in the core | met |
| drift | at most 0.6 mV/ms | 0.174 | 0.060 | 0.451 | extracted array in the core | met |
| switch_gap | at least 0 ps | 16.7 | 16.4 | 15.6 | schematic of one array cell | met |
| model_amplitude | within 1 % of transistors, tt | 0.067 % | | | model against the extracted array in the generator | met |
| model_harmonics | at most -60 dBc over 200 seeds, stretch | -74.2 worst | | | model with each seed's extracted array | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | Icarus | met |
| flow_setup, flow_hold, flow_violations | slack 0 ns or more, no violation | 2.361 ns, 0.102 ns, 0 | | | OpenROAD, worst of slow and fast Liberty | met |

The harmonics row takes the worse of the harmonics of the clock-end samples (-88.2, -77.7 and -75.5 dBc) and of the continuous output resampled at 32 points a clock (-75.2, -70.0 and -75.5 dBc). The rows wakeup_excursion, powerdown_output and drift are the project's own, added from the third review of the plan, and switch_gap from the fourth (doc/design_review.rst). The array_harmonics row is judged by signoff/sine_array.toml, which also runs DRC and LVS on the drawn array.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with the stock flow (OpenROAD-flow-scripts) under `$FLOW_HOME`, and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the tests, the self-checking testbench of the sequencer and the model, and the measurement code's pytest cases:

    make test

Run the whole sign-off of the generator:

    make signoff

Both commands install the Python packages they import first. CI runs `.ci/run`, which installs the system packages, builds every netlist, the drawn array, the sequencer and the model from source, runs `make test` and then `signoff run` on each configuration in signoff/.

## Sources

| Block | Form | Source |
|---|---|---|
| `array_switch` | xschem leaf cell, drawn inside the array | cells/array_switch.sch |
| `integrator` | xschem leaf cell | cells/integrator.sch |
| `dc_loop` | xschem leaf cell | cells/dc_loop.sch |
| `string_dac` | xschem leaf cell | cells/string_dac.sch |
| `clock_bias` | xschem leaf cell | cells/clock_bias.sch |
| `sine_array` | SPICE written by tools/sine_array.py, drawn with its switch cells by a Magic Tcl script | spice/sine_array.spice, layout/sine_array.tcl |
| `soave_stim` | SPICE top level | spice/soave_stim.spice |
| `sequencer` | SystemVerilog, in ngspice through d_cosim | rtl/sequencer.sv |
| model | SystemVerilog real-number model around the same sequencer | model/soave_stim_model.sv |
| flow | the sequencer through the stock OpenROAD flow | flow/run.sh |

The drawn array is 128 half plates mirrored about its centre on Metal5 islands joined by a Metal4 VG spine, with TopMetal1 straps over a VSS shield, a dummy row and the 64 switch cells along the strap side. Each capacitor is sized less its extracted top-plate coupling to VG (layout/top_coupling.txt, written by `make weights-extracted`).

![Drawn sine array](doc/sine_array_layout.png)

## Benches

| Bench | Kind | Rows |
|---|---|---|
| `sine` | deck, whole generator from a supply ramp and park, DFT of the last 128 steps at each clock's end and of the continuous output at 32 points a clock, the worse of the two judged | amplitude, amplitude_typ, harmonics |
| `mean` | deck, whole generator with 80 fC pushed into VG after park, the settled mean from the first two corrections | mean_offset |
| `wakeup` | deck, whole generator from PD release at 12 us | wakeup, wakeup_excursion |
| `noise` | deck, `.noise` of the core in hold, with the sampled terms added by soave_stim/noise.py | noise, noise_low |
| `loop` | deck, integrator loop in hold, share and park at the trough, the mean and the crest | phase_margin |
| `bias` | deck, `clock_bias` from a supply ramp and from PD release | bias_startup |
| `supply` | command running two decks, power-down with the sequencer as kit cells behind its header, and one period of generation | supply_active, supply_powerdown |
| `powerdown_output` | deck, whole core in power-down with OUT held at 0.28 V and 0.83 V | powerdown_output |
| `drift` | deck, operating point of the core in hold at index 32, currents into VG | drift |
| `model` | command, block simulations into the model's parameters, the model's sine and the transistors' sine | model_amplitude |
| `model_mc` | command, each mismatch seed's array weights from an AC run of the extracted array, then the model | model_harmonics |
| `logic` | command, the Icarus testbench of the sequencer and the model | logic_bench, logic_reset |
| `flow` | command, the sequencer routed by the stock flow and timed at each Liberty corner | flow_setup, flow_hold, flow_violations |
| `array` | deck, the extracted array alone over one period into a held VG (signoff/sine_array.toml) | array_harmonics |
| `switch_overlap` | deck, one `array_switch` cell at three held TOP levels, channel currents of both gates around each sel edge, measured by soave_stim/overlap.py | switch_gap |

The whole-generator decks start from zero with `uic` after a 1 us supply ramp, because the operating point in power-down does not converge at every corner. They take trapezoidal steps of at most 100 ns with the KLU solver, and a step guide (benches/step_guide*.inc, written by `python3 -m soave_stim.guide`) holds the step to 10 ns through the ramp and the PD release, to 1 ns at the release and the next four clock edges, and in the sine decks to a 32nd of a clock over the last period.

Four planted faults show that the checks catch a slip:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/miller_halved.patch | the integrator's Miller capacitors halved | phase_margin |
| tests/faults/feedback_unit_dropped.patch | one of the eight 1 pF units of CF left out, which moves the amplitude to 228 mV | amplitude_typ |
| tests/faults/vg_via_dropped.patch | one half plate's island left off the VG spine | LVS of the drawn array |
| tests/faults/trough_hold_early.patch | the trough sample held one step early | logic_bench |

## Design runs

Longer runs are make targets that call `signoff sim` on sim/design.toml, which adds the crossings of the specified ranges as corners and the long decks of sim/generator as benches. Each keeps its log in build/design, and doc/design_review.rst lists what they gave.

| Target | What it runs |
|---|---|
| `make crossings` | bias, loop, noise, drift and power-down output at the four crossing corners |
| `make sine-codes` | the sine at CODE 0 and 15 at ss_cold and ff_hot |
| `make sine-precise` | the typical sine at reltol 1e-4 |
| `make code-steps` | CODE steps 7 to 8 and 0 to 15 at tt and ss_cold, and 8 to 7 at tt |
| `make sine-long`, `make drift-check` | the sine at N = 4 and N = 2, and at reltol 1e-5, at ff_hot |
| `make drift-operation` | the sine at N = 4 at tt and ff_hot, with its drift fitted over a period, and the share switches' leakage into VG at a CODE 15 crest |
| `make wakeup-pulse` | a wake-up after PD pulsed near p = 120 |
| `make wakeup-long` | a wake-up from the operating point in power-down, which stands for a power-down of unlimited length, at ss_cold and ff_hot |
| `make mean-long` | the mean over five corrections against the extrapolated one |
| `make model-sweep` | the model's block parameters at each corner, then harmonics and the mean against N |
| `make kitcell-wakeup`, `make kitcell-preset`, `make vdd-ramp-pd-low` | the whole generator with the sequencer as kit cells |
| `make plots` | the datasheet's plots, from a sign-off run, the design runs and the model sweep |

## Run time

The CI run above took 54 minutes on a machine with 8 cores, 41 of them in the spec benches and 11 in the planted faults. Up to three other simulations at normal priority and a few at the lowest priority ran beside it for part of that time. That is within the 120 minutes that CI allows and over the 40 asked, and signoff/pending lists it as ci_time. A whole-generator clock costs 254 Newton iterations and 1.46 s of CPU at typical (sim/soave_stim/clock_cost.sp), against 281 iterations and 2.45 s before the array switch shrank to eight devices (doc/design_notes.md).

## Open items

Every row that is not met yet, and every part of the specification that is not built or run yet, stands in signoff/pending with its reason and its best figure. `.ci/run` prints that list at its end.
