# Ramp mode plan

Ramp mode turns SOAVE-STIM into a potential source for linear-sweep, cyclic and staircase voltammetry on the same electrode. With RAMP high the array rests at index 32 and OUT follows a fine level of the string DAC, which the sequencer steps by 1/16 of a code toward the level of CODE at a scan rate set by N. The DC loop keeps running at a fixed rate, so it holds any level against the leakage into VG as it holds the mean of the sine today. With RAMP low the generator is the sine generator of the datasheet.

The idea follows the description of the DC-control loop in the reference thesis (Design of a Switched-Capacitor Waveform Generator in UMC 0.18 Micron CMOS Technology, Section 1.3.3). With every array capacitor held, the integrator and the loop act as a DAC follower, so a changing digital code gives other waveforms.

## How a step is made

A step moves VDACQ by one fine tap and parks the integrator for 8 clocks, exactly as a CODE change does today with a whole code. In park OUT follows VDACQ in unity gain, so the step on OUT is the tap spacing and does not carry the factor 1 + Ctotal/CF of 2.6 that a change of VDACQ in hold would. The park ends with CF empty and VG at VDACQ plus the offset, which is the loop's equilibrium, so no correction follows a step.

Each of the 15 quiet-string segments between taps 48 and 63 is split into 16 equal units, so the quiet string has 241 taps from 0.48 V to 0.63 V, 0.625 mV apart. The integer taps are the DAC levels of today, so a ramp ends on the DAC level of its CODE. The load string and its VDACL tree keep their 16 taps, since VDACL sits under the loop's sampling plates in both tracking and sharing and drops out of the loop's equilibrium.

## Blocks and ports

| Block | Change |
|---|---|
| `string_dac` | Quiet string segments 48 to 63 each 16 units of W = 8 um, L = 5.45 um (the segment's 10.9 squares over 16). The VDACQ tree becomes an 8-level tree over 256 leaves, 241 used, with the 16 um switches of today. The VDACQ inputs are FINE[7:0], the VDACL inputs stay CODE[3:0] |
| `sequencer` | RAMP pin with the same two-flop synchronizer and two-sample agreement as N and CODE. A fine level register LEVEL[7:0] (0 to 240), a step timer of 64 N clocks, and a free-running loop position in ramp mode |
| `soave_stim` | The RAMP pin, and FINE[7:0] from the sequencer to the string DAC in place of the latched code on the VDACQ side |
| model | The ramp mode in the sequencer it already instantiates, VDACQ from LEVEL, dac_base + dac_step x LEVEL / 16 |

| Port | Direction | Description |
|---|---|---|
| RAMP | input | Ramp mode, active high, taken through the sequencer's synchronizer |

## Sequencer in ramp mode

| Event | Action |
|---|---|
| RAMP accepted high | At the next mean crossing (p = 32 or p = 96, index 32) the array stops there. LEVEL holds 16 x CODE of the sine |
| Every 64 N clocks | If LEVEL differs from 16 x CODE, LEVEL moves one toward it under an 8-clock park |
| CODE accepted in ramp mode | The target changes, and the next step goes toward the new target. A step already in its park finishes |
| Loop | The position counter advances every clock whatever N is, so the loop tracks, shares and dumps every 128 clocks. It discards samples taken across a park, as it does across a CODE change |
| RAMP accepted low | LEVEL steps toward 16 x CODE at one step every 8 clocks. Once it is there, stepping of the sine starts at the next loop position p = 32, from index 32 |
| PD | Power-down as today, LEVEL returns to 16 x CODE at the next wake-up |

## Budgets

| Figure | Aim | Plan |
|---|---|---|
| Step | at most 1 mV, at least 16 a code | 0.625 mV, 16 a code |
| Step error | monotonic, within half a step of the mean step | units of 0.68 squares, about 2 % systematic from the end regions, well inside half a step |
| End level | within 1 mV of the DAC level | integer tap, plus the park offset (sigma 0.47 mV) |
| Scan rate | at most 1 mV/s to at least 1 V/s, within 2 % | 0.625 mV every 64 N clocks, 12.5 V/s / N, so 12.5 V/s at N = 1, 1 V/s at N = 12, 1 mV/s at N = 12500, 0.76 mV/s at N = 16383. The time base is the clock, the step is a string ratio |
| VDACQ settling in a step park | 8 clocks, 6.25 us | quiet string 76 kOhm and 8 tree levels up to 40 kOhm at ss_cold into 13 pF, tau about 1.5 us, 4 tau |
| Hold | within 1 mV for 10 s | loop every 128 clocks, 100 us. The error is drift x 100 us / alpha, 0.19 mV at the worst corner drift of 0.45 mV/ms with alpha 0.23, 0.24 mV at ff_hot_low (0.55 mV/ms) |
| Entry, exit, CODE change in mid-ramp | at most 10 mV from the ideal staircase | entry at a mean crossing with the array at index 32, steps of 0.625 mV under park |
| Area | | 240 units of 44 um2 and 255 tree switches more |

## Verification

| Run | Kind | Figure |
|---|---|---|
| `ramp_steps` | deck, string DAC and integrator with the load, the fine level stepped through the first 3 and the last 3 steps of CODE 7 to 8 by sources, each under its park | worst step deviation from the mean step, end level against the DAC level |
| `ramp_rate` | deck, whole generator at N = 1, RAMP high after the wake-up, CODE 7 to 8, 4 steps | scan rate against 12.5 V/s, entry excursion at every corner |
| `drift` and the loop's correction interval | existing bench, and the model over 10 s at every corner | hold error in ramp mode |
| `make ramp-sweep` | model, cyclic sweep over the 16 codes at N = 1 and at N = 16383 | the sweep's plot in the datasheet |
| logic | the sequencer's testbench: entry and exit, CODE change in mid-ramp, PD in mid-ramp, RAMP changing across an edge | failures |
| fault | a planted slip in the ramp logic or the fine string | caught by a short row |

The longest run is the model's cyclic sweep at N = 16383: 15 codes of 16 steps up and down at 64 N clocks a step, 503 million clocks. Icarus ran the model sweep at about 10 us a clock, which would take 84 minutes, so the sweep target runs the model with the same sources under Verilator, or stops at N = 1024 with Icarus if Verilator cannot take the model's reals.
