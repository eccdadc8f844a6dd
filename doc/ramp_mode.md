# Ramp mode plan

Ramp mode turns SOAVE-STIM into a potential source for linear-sweep, cyclic and staircase voltammetry on the same electrode. With RAMP high the array rests at index 32 and OUT follows a fine level of the string DAC, which the sequencer steps by 1/16 of a code toward the level of CODE at a scan rate set by N. The DC loop keeps running at a fixed rate, so it holds any level against the leakage into VG as it holds the mean of the sine today. With RAMP low the generator is the sine generator of the datasheet.

The idea follows the description of the DC-control loop in the reference thesis (Design of a Switched-Capacitor Waveform Generator in UMC 0.18 Micron CMOS Technology, Section 1.3.3). With every array capacitor held, the integrator and the loop act as a DAC follower, so a changing digital code gives other waveforms.

The plan was reviewed before any of it was built, and this version carries the fixes of that review (doc/design_review.rst, cases RM-1 to RM-12).

## How a step is made

A step moves VDACQ by one fine tap and parks the integrator for 24 clocks, as a CODE change does today with a whole code. In park OUT follows VDACQ in unity gain, so the step on OUT is the tap spacing and does not carry the factor 1 + Ctotal/CF of 2.6 that a change of VDACQ in hold would. The park ends with CF empty and VG at VDACQ plus the offset, which is the loop's equilibrium, so no correction follows a step. The 24 clocks let VDACQ settle within a few microvolts at ss_cold, where its time constant is about 2.8 us.

Every segment of the quiet string is drawn from 16 equal rppd units, and the 15 segments between taps 48 and 63 bring out every unit's node. The quiet string then has 241 taps from 0.48 V to 0.63 V, 0.625 mV apart. Since every segment has the same units and heads, the integer taps are ratios of unit counts and stay the DAC levels of today, so a ramp ends on the DAC level of its CODE. The load string and its VDACL tree keep their 16 taps. VDACL sits under the loop's sampling plates in both tracking and sharing and drops out of the loop's equilibrium, and it moves only inside a step park, whose loop samples are discarded.

VDACQ is selected in two levels with one-hot controls. Each fine tap has a 4 um transmission gate to the bus of its group of 16, and each of the 16 group buses has one to VDACQ, so two switches sit in series and 257 small switches touch the string. An 8-level binary tree of 16 um switches was rejected, because its 510 gates leak 116 nA into the string at ff_hot and lift VDACQ by up to 6.5 mV.

## Blocks and ports

| Block | Change |
|---|---|
| `string_dac` | Quiet string of 90 segments of 16 units each, unit nodes brought out between taps 48 and 63. Two-level one-hot VDACQ select from GROUP[15:0] and TAP[15:0] (tap 240 on its own switch). VDACL tree as today on CODE[3:0] |
| `sequencer` | RAMP joins CODE in one synchronizer with one agreement check. A level register LEVEL[7:0] (0 to 240), a step timer of M x 2^E clocks, a free-running loop position in ramp mode, and the one-hot decode of LEVEL for the string |
| `soave_stim` | The RAMP pin, and the one-hot VDACQ select from the sequencer to the string DAC |
| model | The ramp mode through the sequencer it already instantiates, with VDACQ at dac_base + dac_step x LEVEL / 16 |

| Port | Direction | Description |
|---|---|---|
| RAMP | input | Ramp mode, active high, synchronized with CODE |

## Sequencer in ramp mode

| Event | Action |
|---|---|
| RAMP accepted high while the sine runs | At the next p = 96 the array stops at index 32. The sample pair in progress is discarded. LEVEL holds 16 x CODE |
| RAMP high at the end of the wake-up park | Ramp mode starts there, with the array at index 32 and no sine |
| Every M x 2^E clocks | If LEVEL differs from 16 x CODE, LEVEL moves one toward it under a 24-clock park. VDACL takes LEVEL's code part in the same park |
| CODE accepted in ramp mode | Only the target changes. A step in its park finishes |
| Loop | The position counter advances every clock whatever N is, so the loop tracks, shares and dumps every 128 clocks. It discards a pair taken across a park |
| RAMP accepted low | LEVEL steps toward 16 x CODE at one step every 32 clocks. Once it is there, the sine starts at the next loop position p = 32 from index 32, and its first sample pair is discarded |
| PD | Power-down as today. LEVEL returns to 16 x CODE at the next wake-up |

In ramp mode N is read as a step interval of M x 2^E clocks, with M = N[9:0] and E = N[13:10]. M below 32 acts as 32, so a step park always ends inside its interval.

## Budgets

| Figure | Aim | Plan |
|---|---|---|
| Step | at most 1 mV, at least 16 a code | 0.625 mV, 16 a code |
| Step error | monotonic, within half a step of the mean step | equal units with equal heads, mismatch sigma 1.6 uV a step from the review's 200 instances |
| End level | within 1 mV of the DAC level on the nominal circuit | integer tap plus the park offset. Under mismatch the mean row of 2 mV judges it |
| Scan rate | at most 1 mV/s to at least 1 V/s, within 2 % | 0.625 mV every M x 2^E clocks, 800 V/s / (M x 2^E). 1 V/s is M = 800, E = 0, and 1 mV/s is M = 781, E = 10. Every rate within 1/M of the one asked |
| VDACQ settling in a step park | 24 clocks, 18.75 us | tau about 2.8 us at ss_cold, 6.7 tau |
| Hold | within 1 mV for 10 s | loop every 128 clocks, 100 us. The error is drift x 100 us / alpha, 0.20 mV at ff_hot (0.451 mV/ms, alpha 0.23) and 0.24 mV at ff_hot_low (0.554 mV/ms) |
| Entry, exit, CODE change in mid-ramp | at most 10 mV from the ideal staircase | entry at p = 96 with the pair discarded, steps of 0.625 mV under park, first pair after exit discarded |
| Area and devices | | 1440 rppd units of 8 x 5.22 um and about 520 small transistors more |

## Verification

| Run | Kind | Figure |
|---|---|---|
| `ramp_levels` | deck, string DAC and integrator with the load, LEVEL stepped by sources across one interval and the carry 127 to 128, each under its park, at every corner | integer taps against 0.48 V + 10 mV x CODE, worst step deviation from the mean step, end level |
| `ramp` | deck, whole generator at N = 1, the sine running, RAMP rising before p = 96, then CODE 7 to 8 at M = 32 for 4 steps | entry excursion at every corner, scan rate at tt |
| `drift` and the loop's correction interval | existing bench, and the model over 10 s at every corner | hold error in ramp mode |
| `make ramp-sweep` | model under Verilator, cyclic sweep over the 16 codes at the fastest and the slowest scan rate | the sweep's plot in the datasheet |
| logic | the sequencer's testbench: entry and exit, entry at wake-up, CODE change in mid-ramp, PD in mid-ramp, RAMP and CODE changing across an edge | failures |
| fault | a planted slip in the ramp logic or the fine string | caught by a short row |

The longest run is the model's cyclic sweep at 1 mV/s: 150 mV up and down in 300 s, 384 million clocks. Icarus takes about 10 us a clock, over an hour, so the sweep target runs the model under Verilator, which took 0.27 us a clock on a real-valued probe, about two minutes. The transistor bench `ramp` takes about 300 clocks a corner, near 7 minutes of CPU at 1.46 s a clock before the string's added devices.
