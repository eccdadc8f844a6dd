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
| `array_switch` | xschem leaf cell, 13 transistors, drawn inside the array | cells/array_switch.sch |
| `integrator` | xschem leaf cell | cells/integrator.sch |
| `dc_loop` | xschem leaf cell | cells/dc_loop.sch |
| `string_dac` | xschem leaf cell | cells/string_dac.sch |
| `clock_bias` | xschem leaf cell | cells/clock_bias.sch |
| `sine_array` | SPICE written by tools/sine_array.py, drawn with its switch cells by layout/sine_array.tcl | spice/sine_array.spice, layout/sine_array.tcl |
| `soave_stim` | SPICE top level | spice/soave_stim.spice |
| `sequencer` | SystemVerilog, run in ngspice through d_cosim | rtl/sequencer.sv |

Every sheet is a source, edited in xschem. `sine_array` is drawn in Magic by one Tcl script, `make layout`, as 128 half plates mirrored about the array's centre on Metal5 islands joined by a Metal4 VG spine, with TopMetal1 straps over a VSS shield, a dummy row and the 64 switch cells along the strap side. Each MIM is sized less its extracted top-plate coupling to VG (layout/top_coupling.txt, written by `make weights-extracted`). doc/sine_array_layout.png, made by `make picture`, shows the whole array on top and its west end below.

![Drawn sine array](doc/sine_array_layout.png)

## Results

The generator runs every analog block as transistors and the sequencer in Icarus, with the drawn array extracted wherever it appears. The run named "CI" is `.ci/run` on a clean clone of commit b993d98 ("List what the design runs left open and the kit-cell results"), with an empty HOME, started on 23 December at 21:40. It exited 0 after 67 minutes on 8 cores, of which four design runs shared the machine for the first 20 minutes. Commits after it change documents, the texts of the open items, and the measurement code's edge search and figure printing, whose reports read the same figures on this run's records and on the design runs' records. The "Source" column says whether a figure comes from the extracted array or the schematic.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| harmonics | at most -50 dBc | -92.2 | -78.6 | -75.1 | extracted array in the whole generator | met |
| array_harmonics | at most -50 dBc | -96.1 | -81.6 | -77.2 | extracted array alone | met |
| amplitude_typ | 196 to 204 mV, tt | 199.89 | | | extracted array in the whole generator | met |
| amplitude | 190 to 210 mV | 199.89 | 199.63 | 200.20 | extracted array in the whole generator | met |
| mean_offset | at most 2 mV, 12 mismatch samples at tt | 0.02 to 1.27 | | | extracted array in the whole generator | met in all 12 samples |
| noise | at most 100 uV | 68.9 | 64.2 | 77.7 | schematic | met |
| noise_low | at most 50 uV, stretch | | | | schematic | missed, gates nothing |
| wakeup | at most 256 clocks | 130 | 130 | 130 | extracted array in the whole generator | met |
| wakeup_excursion | at most 10 mV | 1.95 | 4.37 | 1.58 | extracted array in the whole generator | met |
| bias_startup | at most 10 us | 0.198 | 0.249 | 0.168 | schematic | met |
| phase_margin | at least 55 deg, worst of hold, share and park at the trough, mean and crest | 74.3 | 68.6 | 74.4 | schematic | met |
| supply_active | at most 140 uA, tt | 57.9 | | | extracted array in the whole generator | met |
| supply_powerdown | at most 2 uA, ff_hot | | | 1.679 | extracted array in the whole generator | met |
| powerdown_output | at most 1 nA, ff_hot | | | 1.26 | extracted array in the whole generator | missed, listed |
| drift_hot | at most 0.6 mV/ms, ff_hot | | | 0.208 | extracted array in the whole generator | met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | | Icarus | met |
| model_amplitude, model_harmonics | | | | | | model not built |
| flow_setup, flow_hold, flow_violations | | | | | | flow not built |

The array_harmonics row comes from `signoff run signoff/sine_array.toml` in the same CI run, which ended in SIGNOFF PASS with DRC, LVS and the planted layout fault. `make weights-extracted` lists the drawn array's weights at 0.0050 fF common and 0.0264 fF rms, within the 0.4 fF and 0.7 fF of the array's error budget, with a top-plate coupling to VG from 0.454 to 0.549 fF. The wake-up bench also prints the step of OUT in the clock after park opens: 24.9, 20.3 and 29.1 mV at tt, ss_cold and ff_hot, not yet traced. The mean bench measured alpha between 0.213 and 0.230 in the 12 samples, against 0.25 by the capacitor ratio. The 12 settled means lie from 549.91 to 551.27 mV, on average 0.58 mV above 0.55 V with a sigma of 0.44 mV, so the aim of a worst sample within 1 mV is not reached. The power-down output current of 1.26 nA is what is left after the CT switch's well was moved to VDD in power-down (it read 75.5 nA before), and it is mostly gate current of the integrator's output switches.

The design runs outside CI, with the crossings of the specified ranges, the sine at CODE 0 and 15, CODE steps, N = 2 and 4, a tighter tolerance, a pulsed wake-up, a long mean run and the kit-cell sequencer, are in doc/design_review.rst under "Design runs". What they left open stands in signoff/pending.

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Yosys with read_slang, Magic, Netgen, KLayout and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the generator at typical and write its spectrum and waveform plots to doc/:

    make typical

Run the tests, the sequencer's testbench and the measurement code's pytest cases:

    make test

Both commands install the Python packages they import first. CI runs `.ci/run`, which installs the system packages, builds every netlist, the drawn array and the sequencer from source, runs `make test` and then `signoff run` on each configuration in signoff/: signoff/sine_array.toml for the drawn array alone and signoff/soave_stim.toml for the generator.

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

After PD falls the reset synchronizer in `clock_bias` holds the sequencer for two clocks. On its first clock the sequencer takes N and CODE from the pins. For the next 24 clocks it holds `drive` low, so the integrator stays in its power-down state with OUT undriven and VG held on VDACQ, while the bias and the DAC strings settle. Drive then rises and the integrator parks OUT at VDACQ for 40 clocks. In the first 32 of them the array walks from index 0 to index 32, one cell a clock, so the integrator absorbs each plate's charge. Stepping then begins at p = 32, so the sine starts at its mean. Both DC-loop capacitors track OUT during the whole wake-up, and the loop shares only crest and trough samples taken in the current run. A new N takes effect at the next crest, and a new CODE at the next mean crossing under an 8-clock park.

In power-down every array switch holds its top plate on VA, the integrator's output stage is off and the park switch ties VG to OUT. OUT is then high impedance. The DAC takes VDACQ and VDACL from two resistor strings on VREF. The DC-loop capacitors load only the VDACL string, so their tracking current does not reach the integrator's reference.

## Benches

| Bench | Kind | Rows |
|---|---|---|
| `sine` | deck, whole generator from a supply ramp and park, DFT of the last 128 steps | amplitude, amplitude_typ, harmonics |
| `mean` | deck, whole generator, 80 fC pushed into VG after park, then the mean before the first correction and fitted after the first two, alpha from the three and the settled mean from alpha | mean_offset |
| `wakeup` | deck, whole generator from PD release at 12 us, after the power-on reset | wakeup, wakeup_excursion |
| `noise` | command, `.noise` of the core in hold plus the sampled terms | noise, noise_low |
| `loop` | deck, integrator loop in hold, share and park with OUT at the mean and at both swing extremes | phase_margin |
| `bias` | deck, `clock_bias` from a supply ramp and from PD release | bias_startup |
| `supply` | command, power-down with the sequencer as kit cells behind its header, and one period of generation | supply_active, supply_powerdown |
| `powerdown_output` | deck, whole core in power-down with OUT held at 0.28 V and 0.83 V | powerdown_output |
| `drift` | deck, operating point of the core in hold at index 32, currents into VG | drift_hot |
| `logic` | command, the sequencer's Icarus testbench | logic_bench, logic_reset |
| `array` | deck, the extracted array alone over one period of 128 steps into a held VG (signoff/sine_array.toml) | array_harmonics |

The rows wakeup_excursion, powerdown_output and drift_hot are the project's own, added from the third review of the design. The whole-generator decks run every block as transistors, the drawn array as extracted, and the sequencer in Icarus. ngspice starts them from zero with `uic` after a 1 us supply ramp, because the operating point in power-down does not converge at every corner. They run trapezoidal steps of at most 100 ns, and a step guide, benches/step_guide.inc written by `python3 -m soave_stim.guide`, holds the step to 10 ns through the ramp and the power-down release. The planted faults are tests/faults/miller_halved.patch, which halves the integrator's Miller capacitors so the loop bench misses its phase margin, and tests/faults/vg_via_dropped.patch, which leaves one half plate's island off the VG spine so LVS of the drawn array fails.

## Design runs

Longer runs are make targets that call `signoff sim` on sim/design.toml, which adds the crossings of the specified ranges as corners (slow process at 85 C, fast process at 1.08 V, and passives against transistors) and the long decks of sim/generator as benches. Each keeps its log in build/design.

| Target | What it runs |
|---|---|
| `make crossings` | bias, loop and noise at the four crossing corners |
| `make sine-codes` | the sine at CODE 0 and 15 at ss_cold and ff_hot |
| `make sine-precise` | the typical sine at reltol 1e-4 |
| `make code-steps` | CODE steps 7 to 8 and 0 to 15 at tt and ss_cold, and 8 to 7 at tt |
| `make sine-long` | the sine at N = 4 at ff_hot |
| `make wakeup-pulse` | a wake-up after PD pulsed near p = 120 |
| `make mean-long` | the mean over five corrections against the extrapolated one |
| `make weights`, `make weights-extracted` | the weight listing of the schematic and of the drawn array |

## Run times

In the CI run above a sine run took 16 to 18 minutes and a mean sample 20 to 27 minutes, each on one core, and the whole run took 67 minutes on 8 cores. Four design runs shared the machine for its first 20 minutes, and the clean-clone run of 23 December at 16:29 had taken 55 minutes alone. It ended in SIGNOFF PASS for the drawn array and in SIGNOFF OPEN for the generator, with every failure in signoff/pending. The time is within the 120 minutes that CI allows but over the 35 minutes aimed at, and it stays an open item in signoff/pending. A whole-generator clock costs 281 Newton iterations at typical (sim/soave_stim/clock_cost.sp, 20 clocks of stepping from 80 us), against 331 before `clock_bias` took one ramp stage per phase in place of its RC delays. Smooth bench clocks cost 161 to 177 iterations but give ngspice no breakpoint at the clock edges, and they moved OUT's steps and the DC loop's alpha, so the benches keep the pulse clock (doc/design_notes.md). The mean bench's 12 samples set the run's length, because each runs through two loop corrections to measure alpha, and 12 samples of about 19 minutes need two rounds of 8 cores.

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in signoff/pending with its reason and, where it has one, its best figure. `.ci/run` prints that list at its end.
