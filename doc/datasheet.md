# SOAVE-STIM datasheet

SOAVE-STIM is a sine stimulus generator for electrochemical impedance sensing, a hard macro on IHP SG13G2 built from sg13_lv devices. It drives a sine of 200 mV peak around a DAC level of 0.48 V to 0.63 V into an electrode of 100 pF in parallel with 10 kOhm. From a 1.28 MHz clock the sine runs at fck/(128 N), 10 kHz at N = 1. The usable range reaches down to 625 Hz at tt, 313 Hz at ss_cold and 1.25 kHz at ff_hot, so 1.25 kHz to 10 kHz holds at every corner.

The sine is synthesized directly from a capacitor array. Sixty-four MIM capacitors, weighted Ci = C0 (cos(pi (i-1)/64) - cos(pi i/64)), switch one at a time from VA to VB into a charge integrator, so the output is a 128-step staircase of a cosine with a peak of C0 (VB - VA)/CF. Every ratio that sets the amplitude and the shape is a ratio of MIM capacitors. A DC loop samples the output at crest and trough and pulls its mean onto the DAC level once a period.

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

## Pins

| Pin | Direction | Levels | Timing | Description |
|---|---|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V | | Core and logic supply |
| VREF | input | 0.90 V | | Reference of the DAC strings, at most 6 uA |
| VA, VB | input | 0.35 V and 0.75 V | | Array references |
| CLK | input | CMOS, VSS to VDD | 1.28 MHz, edges of 2 ns or faster | Generator clock |
| PD | input | CMOS | Asynchronous | Power-down, active high. Hold high while VDD ramps |
| N[13:0] | input | CMOS | Any time, no relation to CLK | Step length in clocks, f = fck/(128 N). N = 0 acts as N = 1. Usable up to N = 16 at tt, 32 at ss_cold and 8 at ff_hot, 625 Hz, 313 Hz and 1.25 kHz to 10 kHz |
| CODE[3:0] | input | CMOS | Any time, no relation to CLK | Output mean VDAC = 0.48 V + 10 mV x CODE |
| OUT | output | 0.28 V to 0.83 V | | Sine output, high impedance in power-down |

N and CODE may change at any time. The sequencer samples each bus on every clock through two flip-flops and accepts a new value once two successive samples agree, 3 to 4 clocks after the pins change. Let all bits of a change settle within one clock and hold the value for at least two clocks. A value that changes bit by bit across a clock edge leaves one mixed sample, which the next sample never matches, so the sequencer never applies a mix of old and new bits. An accepted N takes effect at the next crest and an accepted CODE at the next mean crossing, as described under Changes of CODE and N.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 V to 1.32 V |
| Temperature | -20 C to 85 C |
| Clock | 1.28 MHz, edges of 2 ns or faster |
| VREF, VA, VB | 0.90 V, 0.35 V and 0.75 V, each from a source of 100 Ohm or less |
| Load | 100 pF in parallel with 10 kOhm, returned to 0.55 V |

The amplitude scales with VB - VA. The CODE pins move the mean only, since VA and VB set the charge per step.

## Operation

### Generation

The sequencer advances the array index once every N clocks, on a rising CLK edge. Position p counts 0 to 127 through the period, with the crest at p = 0 and the trough at p = 64. Capacitors 1 to k sit on VB and the rest on VA, where k = p up to the trough and 128 - p after it. Each step moves exactly one capacitor, so OUT is a staircase with one step per N clocks.

The DC loop's two sampling capacitors track OUT from p = 96 and hold at the end of the crest and the trough steps. At p = 65 the transfer capacitor leaves the virtual ground, half a clock later the plates that tracked OUT share their charge with it for a whole clock, and on the falling CLK edge half a clock after the share ends the transfer capacitor returns to the virtual ground and removes a fraction alpha of the mean's error. Alpha is 0.25 by the capacitor ratio, and the mean bench reads 0.204 to 0.234 in its 12 mismatch samples (CI). The mean then settles on VDACQ plus the OTA's offset.

### Wake-up

When PD falls, a reset synchronizer on VDD holds the sequencer for two clocks. For the next 25 clocks OUT stays high impedance while the bias and the DAC strings settle. In the first 4 of them the pin synchronizers fill and accept N and CODE, and on the 5th the sequencer loads them. The integrator then parks OUT at VDACQ for 40 clocks, and in the first 32 of them the array walks from index 0 to index 32 one capacitor a clock. Stepping begins at p = 32, so the sine starts at its mean. Both sampling capacitors stay off OUT while it is undriven and track it through the park, but the loop shares only samples taken after it, so the first correction comes 162 clocks after stepping begins, 228 clocks after PD falls at N = 1. The output is within 1 % of its amplitude and 5 mV of its mean 130 clocks after PD falls at every corner. After a power-down of any length, with the loop's sampling plates wherever leakage took them, the wake-up takes the same 130 clocks with an excursion of 7.04 mV at ss_cold and 2.56 mV at ff_hot, against the 10 mV of the results table (`make wakeup-long`, 24 December).

### Changes of CODE and N

A new CODE is applied where OUT passes its mean, at the first p = 32 or p = 96 after the sequencer accepts it, under a park of 8 clocks, so the mean steps by 10 mV a code. The results table gives OUT's largest distance from the ideal new mean in that park and from the ideal staircase in the 8 clocks after it, for the step from CODE 7 to 8 at every corner. A CODE whose bits change across a clock edge is applied once, as the new value (`make code-step-skewed`, see Design runs). A new N takes effect at the next crest. The DC loop discards samples taken across a CODE change.

### Power-down

PD high stops both clock phases, turns off the bias, the OTA, the DAC strings and the sequencer's supply header, opens every array and loop switch and closes the park switch. OUT is then high impedance and the macro draws at most 2 uA. PD acts asynchronously. In the model the sequencer's testbench raises PD in mid-period and finds OUT undriven and the sequencer in reset 10 ns later. The power-on reset in `clock_bias` is an RC delay. It holds the sequencer in reset through a fast supply ramp, such as the 1 us ramp of the benches, but releases it partway up a slow ramp. Hold PD high while VDD ramps, and release it once VDD is within its range.

## Results

Every figure and plot in this section comes from one run, `.ci/run` on a clean clone of commit 8ef0bac with an empty HOME, started on 25 December at 00:39. The transistor runs have every analog block as transistors from its schematic, the drawn sine array extracted, and the sequencer in Icarus. The model runs use the real-number model with parameters from block simulations at the same corner. `python3 -m soave_stim.plots` draws the plots from the records of that run.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Amplitude | 196 to 204 mV at tt, 190 to 210 mV | 199.88 | 199.60 | 200.20 | extracted array in the generator |
| Largest of HD2 to HD9, worse of clock-end and continuous | at most -50 dBc | -75.2 | -70.0 | -75.5 | extracted array in the generator |
| Largest of HD2 to HD9, clock-end samples | | -88.2 | -77.7 | -75.5 | extracted array in the generator |
| Largest of HD2 to HD9, continuous output | | -75.2 | -70.0 | -75.5 | extracted array in the generator |
| Largest of HD2 to HD9, array alone | at most -50 dBc | -98.0 | -78.8 | -79.1 | extracted array |
| Mean offset, 12 mismatch samples | at most 2 mV | 0.16 to 1.93 | | | extracted array in the generator |
| Output noise, 10 Hz to 100 kHz | at most 100 uVrms | 68.4 | 64.4 | 75.2 | schematic, .noise estimate with sampled kT/C |
| Wake-up | at most 256 clocks | 130 | 130 | 130 | extracted array in the generator |
| Wake-up excursion, release to 8 clocks after park | at most 10 mV | 2.21 | 7.08 | 3.15 | extracted array in the generator |
| Spike in the clock where the wake-up park opens | | 2.03 | 1.40 | 2.61 | extracted array in the generator |
| CODE 7 to 8 excursion, park and 8 clocks after | at most 10 mV | 6.68 | 4.00 | 9.16 | extracted array in the generator |
| Bias start-up | at most 10 us | 0.198 | 0.249 | 0.168 | schematic |
| Phase margin, worst of hold, share and park | at least 55 deg | 64.3 | 70.8 | 65.9 | schematic |
| Supply current, generating | at most 140 uA at tt | 62.4 | | | extracted array in the generator, sequencer as kit cells |
| Supply current, power-down | at most 2 uA at ff_hot | 0.035 | | 1.566 | extracted array in the generator |
| Current into OUT in power-down | at most 1 nA at ff_hot | | | 0.688 | extracted array in the core |
| Drift in hold | at most 0.6 mV/ms | 0.174 | 0.060 | 0.451 | extracted array in the core |
| Break-before-make gap of an array cell | at least 0 ps | 16.7 | 16.4 | 15.6 | schematic of one cell |
| Model amplitude against transistors | within 1 % at tt | 0.066 % | | | model and extracted array |
| Model harmonics, 200 mismatch seeds | at most -60 dBc, stretch | -70.9 worst | | | model, each seed's extracted array, drift and DC loop |
| Sequencer testbench | 0 failures, 0 unknown outputs | 0, 0 | | | Icarus |
| Routed sequencer, setup and hold slack | 0 ns or more | 2.328 ns setup, 0.090 ns hold | | | OpenROAD, worst of slow and fast Liberty with a 5 % derate |
| Routed sequencer, violations | none | 0 | | | OpenROAD and the kit's KLayout deck |

The electrode sees the continuous output, so the harmonics row takes the worse of the two readings. At ss_cold the continuous output reads 7.7 dB worse than the clock-end samples, because the integrator's CF switches are nearly off near the mean at the cold, slow corner and each step settles with a time constant that depends on the output level. The noise figure adds the DC loop's and the array's sampled kT/C to a `.noise` run of the core in hold, because ngspice has no periodic noise analysis.

The generating current at tt is 57.9 uA in the analog blocks, with the sequencer in Icarus, and 4.44 uA in the sequencer, read from its kit-cell netlist on a supply of its own with the array and the DC loop as its loads. The sequencer's figure is averaged over 4 clocks of the undriven wake-up, where every flop's clock pin switches as in generation. The design run `make supply-walk` read 4.48 uA over 8 clocks of the wake-up park, where the array walks one cell a clock as it steps at N = 1, so the undriven window stands for generation within 1 %. In power-down at ff_hot the supply current divides into 1034 nA in the integrator, 425 nA in the array's switch drivers, 71.6 nA in the clock and bias block, 22.8 nA in the DC loop and 11.6 nA in the DAC, with 7.0 nA from VREF (CI).

The routed sequencer's slack is the worst of the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, 2.328 ns setup and 0.362 ns hold at the slow corner and 3.230 ns setup and 0.090 ns hold at the fast corner. Its violation count runs the kit's full KLayout rule deck with its antenna rules and leaves out the deck's 30 density and coverage rules, which a block without fill cannot meet and which are judged on the chip after its fill.

![Output spectrum of the clock-end samples at tt](spectrum.png)

![Output from the supply ramp at tt](waveform.png)

![Wake-up and CODE 7 to 8 at each corner](wakeup.png)

![Loop gain in hold at tt](loop_gain.png)

![Mean of the 12 mismatch samples](mean_samples.png)

![Model harmonics over 200 mismatch seeds](model_mc.png)

## Harmonics against CODE

The transistor runs at the lowest and highest CODE keep every harmonic well inside the limit. Each figure is the worse of the clock-end and the continuous harmonics. At CODE 15 the output reaches 0.83 V at its crest.

| CODE | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 0 | | -67.3 dBc | -73.5 dBc | `make sine-codes`, 25 December |
| 7 | -75.2 dBc | -70.0 dBc | -75.5 dBc | CI, see Results |
| 15 | | -67.0 dBc | -74.9 dBc | `make sine-codes`, 25 December |

## Step length

A leakage current into the virtual ground makes OUT drift between the loop's corrections. In the steady state the loop holds the mean away from the DAC level by the drift of one period over alpha, and each period carries a sawtooth whose level rises 6 dB for each doubling of N. The model, with the drift that the drift bench reads in hold at each corner, gives the step lengths below, each read in the 16th period after wake-up (`make model-sweep`, 25 December). The usable N is the longest with every harmonic within -50 dBc and the mean within 2 mV of the DAC level.

| Corner | Drift in hold, model parameter | Longest N within -50 dBc | Longest N with the mean within 2 mV | Usable N | Lowest frequency |
|---|---|---|---|---|---|
| tt | 0.173 mV/ms | 128 | 16 | 16 | 625 Hz |
| ss_cold | 0.055 mV/ms | 512 | 32 | 32 | 313 Hz |
| ff_hot | -0.500 mV/ms | 64 | 8 | 8 | 1.25 kHz |

These limits are conservative. The transistor sine at N = 4 (`make drift-operation`, 24 December) drifts 0.014 mV/ms at tt and -0.043 mV/ms at ff_hot over its last period, a tenth of the hold figures or less, and reads -84.7 and -71.8 dBc with means of 550.60 and 551.23 mV. No transistor run above N = 4 backs a longer step, so you should treat N above the usable N as unverified. At ff, 85 C and 1.08 V the off share switches put 49 pA into the virtual ground while the DC loop holds a CODE 15 crest sample, which the model leaves out (signoff/pending, share_crest_leakage).

## Simulating with the model

model/soave_stim_model.sv is a real-number model of the generator for your own SystemVerilog testbench. It instantiates the macro's own sequencer, rtl/sequencer.sv, so the wake-up, the CODE and N changes and the DC loop's strobes follow the same clocks as on silicon. The analog part moves OUT by the charge that each array step, each CODE change and each DC-loop dump puts on the virtual ground, and ramps it by the leakage into the virtual ground between events.

| Port | Direction | Type | Description |
|---|---|---|---|
| clk | input | logic | CLK |
| pd | input | logic | PD |
| n | input | logic [13:0] | N |
| code | input | logic [3:0] | CODE |
| out | output | real | OUT in volts |
| driven | output | logic | 1 while the integrator drives OUT, 0 while it is high impedance |

Compile both sources with your testbench and name the parameter file on the command line:

    iverilog -g2012 -s my_tb -o my_tb.vvp rtl/sequencer.sv model/soave_stim_model.sv my_tb.sv
    vvp -n my_tb.vvp +model_params=model/nominal.params

The model stops at time zero if the file is missing or does not name every parameter exactly once. The file holds the 64 array weights and twelve scalars, one `name value` pair a line with a comment after it. model/nominal.params holds the design values, written by model/nominal_params.py. A file for a process corner comes from the block simulations of the `model` bench, which writes model.params into its run folder (`signoff sim signoff/soave_stim.toml model --corner ss_cold --out DIR`), and `make model-sweep` writes one for each of tt, ss_cold and ff_hot under build/design/model_blocks.

| Parameter | Source in the block simulations |
|---|---|
| weight_1 to weight_64 | AC run of the extracted array, each cell's charge into the virtual ground |
| vg_capacitance | all of VG in the held core, less the weights and CF |
| feedback_capacitance | the integrator with OUT and INN held, AC current into VG |
| gain | the loaded OTA in hold, -OUT / INN at 1 Hz |
| v_low, v_high | the top plates on VA and on VB in the parked core |
| offset | VG less VDACQ in the parked core |
| hold_offset | VG less VDACQ in the held core, the level that the DC loop compares against |
| alpha, loop_injection | two dump cycles of the DC loop in the held core at two sampled errors, fitted |
| drift | the leakage into VG in the held core with the loop's plates tracking, over CF |
| dac_base, dac_step | the string DAC at codes 0 to 15, a fitted line |

The model reads the drift of the hold state, which the transistor sine at N = 4 shows to be pessimistic in operation (see Step length). It leaves out noise, the continuous settling within a clock and the share switches' leakage at a crest.

## Layout

The array and its 64 switch cells are drawn as one unit, 1088 um wide. Each capacitor is split into two halves mirrored about the array's centre, a row of dummy capacitors surrounds the array, and the top-plate straps run over a VSS shield, never over the virtual ground. `signoff run signoff/sine_array.toml` passes DRC and LVS on it in the CI run.

![Drawn sine array](sine_array_layout.png)

## Sources

| Block | Form | Source |
|---|---|---|
| `array_switch` | xschem leaf cell, drawn inside the array | cells/array_switch.sch |
| `integrator` | xschem leaf cell | cells/integrator.sch |
| `dc_loop` | xschem leaf cell | cells/dc_loop.sch |
| `string_dac` | xschem leaf cell | cells/string_dac.sch |
| `clock_bias` | xschem leaf cell | cells/clock_bias.sch |
| `sine_array` | SPICE written by tools/sine_array.py, drawn with its switch cells by a Magic Tcl script | spice/sine_array.spice, layout/sine_array.tcl |
| `soave_stim` | SPICE top level, with its xschem symbol and a testbench schematic | spice/soave_stim.spice, cells/soave_stim.sym, cells/soave_stim_tb.sch |
| `sequencer` | SystemVerilog, in ngspice through d_cosim | rtl/sequencer.sv |
| model | SystemVerilog real-number model around the same sequencer | model/soave_stim_model.sv |
| flow | the sequencer through the stock OpenROAD flow | flow/run.sh |

To simulate the macro from xschem, open cells/soave_stim_tb.sch, which places the symbol with the electrode load and the testbench sources. `make macro-tb` netlists it into build/xschem/soave_stim_tb.spice.

## Verification

### Benches

| Bench | Kind | Rows |
|---|---|---|
| `sine` | deck, whole generator from a supply ramp and park, DFT of the last 128 steps at each clock's end and of the continuous output at 32 points a clock, the worse of the two judged | amplitude, amplitude_typ, harmonics |
| `mean` | deck, whole generator with 80 fC pushed into VG after park, the settled mean from the first two corrections | mean_offset |
| `wakeup` | deck, whole generator from PD release at 12 us, then CODE 7 to 8 at the mean crossing near 264 us | wakeup, wakeup_excursion, code_step_excursion |
| `noise` | deck, `.noise` of the core in hold, with the sampled terms added by soave_stim/noise.py | noise, noise_low |
| `loop` | deck, integrator loop in hold, share and park at the trough, the mean and the crest | phase_margin |
| `bias` | deck, `clock_bias` from a supply ramp and from PD release | bias_startup |
| `supply` | command running three decks, power-down with the sequencer as kit cells behind its header, one period of generation, and the sequencer's kit cells alone on their own supply with their loads | supply_active, supply_powerdown |
| `powerdown_output` | deck, whole core in power-down with OUT held at 0.28 V and 0.83 V | powerdown_output |
| `drift` | deck, operating point of the core in hold at index 32, currents into VG | drift |
| `model` | command, block simulations into the model's parameters, the model's sine and the transistors' sine | model_amplitude |
| `model_mc` | command, each mismatch seed's array weights from an AC run of the extracted array and its drift and DC-loop parameters from a dump run of the held core, then the model | model_harmonics |
| `logic` | command, the Icarus testbench of the sequencer and the model | logic_bench, logic_reset |
| `flow` | command, the sequencer routed by the stock flow and timed at each Liberty corner | flow_setup, flow_hold, flow_violations |
| `array` | deck, the extracted array alone over one period into a held VG (signoff/sine_array.toml) | array_harmonics |
| `switch_overlap` | deck, one `array_switch` cell at three held TOP levels, channel currents of both gates around each sel edge, measured by soave_stim/overlap.py | switch_gap |

The whole-generator decks start from zero with `uic` after a 1 us supply ramp, because the operating point in power-down does not converge at every corner. They take trapezoidal steps of at most 100 ns with the KLU solver, and a step guide (benches/step_guide*.inc, written by `python3 -m soave_stim.guide`) holds the step to 10 ns through the ramp and the PD release, to 1 ns at the release and the next four clock edges, and in the sine decks to a 32nd of a clock over the last period.

### Planted faults

Five planted faults show that the checks catch a slip. Each is a patch that the sign-off applies to a copy of the project.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/miller_halved.patch | the integrator's Miller capacitors halved | phase_margin |
| tests/faults/feedback_unit_dropped.patch | one of the eight 1 pF units of CF left out, which moves the amplitude to 228 mV | amplitude_typ |
| tests/faults/vg_via_dropped.patch | one half plate's island left off the VG spine | LVS of the drawn array |
| tests/faults/trough_hold_early.patch | the trough sample held one step early | logic_bench |
| tests/faults/raw_pin_capture.patch | N and CODE accepted from one synchronized sample, without a second one agreeing | logic_bench |

### Design runs

Longer runs are make targets that call `signoff sim` on sim/design.toml, which adds the crossings of the specified ranges as corners and the long decks of sim/generator as benches. Each keeps its log in build/design, and doc/design_review.rst lists what they gave.

| Target | What it runs |
|---|---|
| `make crossings` | bias, loop, noise, drift and power-down output at the four crossing corners |
| `make sine-codes` | the sine at CODE 0 and 15 at ss_cold and ff_hot |
| `make sine-precise` | the typical sine at reltol 1e-4 |
| `make code-steps` | CODE steps 7 to 8 and 0 to 15 at tt and ss_cold, and 8 to 7 at tt |
| `make code-step-skewed` | CODE 7 to 8 at tt with CODE3 landing before a phi1 edge and the other bits after it |
| `make supply-walk` | the sequencer's kit-cell current over 8 clocks of the wake-up park, against the supply bench's window |
| `make sine-long`, `make drift-check` | the sine at N = 4 and N = 2, and at reltol 1e-5, at ff_hot |
| `make drift-operation` | the sine at N = 4 at tt and ff_hot, with its drift fitted over a period, and the share switches' leakage into VG at a CODE 15 crest |
| `make wakeup-pulse` | a wake-up after PD pulsed near p = 120 |
| `make wakeup-long` | a wake-up from the operating point in power-down, which stands for a power-down of unlimited length, at ss_cold and ff_hot |
| `make mean-long` | the mean over five corrections against the extrapolated one |
| `make model-sweep` | the model's block parameters at each corner, then harmonics and the mean against N |
| `make kitcell-wakeup`, `make kitcell-preset`, `make vdd-ramp-pd-low` | the whole generator with the sequencer as kit cells |
| `make plots` | the datasheet's plots, from a sign-off run |
| `make macro-tb` | the netlist of the macro's xschem testbench |

### Run time

The CI run named under Results took 54 minutes on a machine with 8 cores, 43 of them in the spec benches and 10 in the planted faults. The design run make model-sweep ran beside it for most of that time, on up to three threads. That is within the 120 minutes that CI allows and over the 40 asked, and signoff/pending lists it as ci_time. A whole-generator clock costs 254 Newton iterations and 1.46 s of CPU at typical (sim/soave_stim/clock_cost.sp), against 281 iterations and 2.45 s before the array switch shrank to eight devices (doc/design_notes.md).

## Open items

The items that are not met or not run yet are listed in signoff/pending, each with its best figure. Those you should know as a user are the usable step length above, the continuous output's harmonics at ss_cold, 7.7 dB above the clock-end figure, the leakage of the off share switches into the virtual ground at a CODE 15 crest at the fast, hot corner with a low supply, and the input offset's sigma of 0.47 mV against the 0.45 mV of the plan, which the mean offset row still meets with 1.93 mV in its worst sample.
