# SOAVE-STIM datasheet

SOAVE-STIM is a sine stimulus generator for electrochemical impedance sensing, a hard macro on IHP SG13G2 built from sg13_lv devices. It drives a sine of 200 mV peak around a DAC level of 0.48 V to 0.63 V into an electrode of 100 pF in parallel with 10 kOhm. From a 1.28 MHz clock the sine runs at fck/(128 N), 10 kHz at N = 1.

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

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VREF | input | 0.90 V reference of the DAC strings, at most 6 uA |
| VA, VB | input | Array references, 0.35 V and 0.75 V |
| CLK | input | 1.28 MHz, CMOS levels |
| PD | input | Power-down, active high, asynchronous |
| N[13:0] | input | Step length in clocks, f = fck/(128 N). N = 0 acts as N = 1. Usable up to N = 16 at tt, 32 at ss_cold and 8 at ff_hot (see Step length) |
| CODE[3:0] | input | Output mean VDAC = 0.48 V + 10 mV x CODE |
| OUT | output | Sine output, high impedance in power-down |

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

The DC loop's two sampling capacitors track OUT from p = 96 and hold at the end of the crest and the trough steps. At p = 65 the transfer capacitor leaves the virtual ground, half a clock later the plates that tracked OUT share their charge with it for a whole clock, and on the falling CLK edge half a clock after the share ends the transfer capacitor returns to the virtual ground and removes a fraction alpha of the mean's error. Alpha is 0.25 by the capacitor ratio, and the mean bench reads 0.21 to 0.23 in its 12 mismatch samples (CI). The mean then settles on VDACQ plus the OTA's offset.

### Wake-up

When PD falls, a reset synchronizer on VDD holds the sequencer for two clocks. On its first clock the sequencer takes N and CODE from the pins. For the next 24 clocks OUT stays high impedance while the bias and the DAC strings settle. The integrator then parks OUT at VDACQ for 40 clocks, and in the first 32 of them the array walks from index 0 to index 32 one capacitor a clock. Stepping begins at p = 32, so the sine starts at its mean. Both sampling capacitors stay off OUT while it is undriven and track it through the park, but the loop shares only samples taken after it, so the first correction comes 162 clocks after stepping begins, 228 clocks after PD falls at N = 1. The output is within 1 % of its amplitude and 5 mV of its mean 130 clocks after PD falls at every corner. After a power-down of any length, with the loop's sampling plates wherever leakage took them, the wake-up takes the same 130 clocks with an excursion of 7.04 mV at ss_cold and 2.56 mV at ff_hot, against the 10 mV of the results table (`make wakeup-long`, 24 December).

### Changes of CODE and N

A new CODE is applied where OUT passes its mean, at the next p = 32 or p = 96, under a park of 8 clocks, so the mean steps by 10 mV a code. In the step from CODE 7 to 8 OUT stays within 7.07 mV of the new mean at tt and 5.58 mV at ss_cold through the park (`make code-steps`, 24 December). A new N takes effect at the next crest. The DC loop discards samples taken across a CODE change.

### Power-down

PD high stops both clock phases, turns off the bias, the OTA, the DAC strings and the sequencer's supply header, opens every array and loop switch and closes the park switch. OUT is then high impedance and the macro draws at most 2 uA. PD acts asynchronously. In the model the sequencer's testbench raises PD in mid-period and finds OUT undriven and the sequencer in reset 10 ns later. A power-on reset in `clock_bias` holds the sequencer in reset while VDD ramps with PD low.

## Results

Each figure comes from the run named in its column. "CI" is `.ci/run` on a clean clone of commit ebd6543 with an empty HOME, started on 24 December at 23:09. The transistor runs have every analog block as transistors from its schematic, the drawn sine array extracted, and the sequencer in Icarus. The model runs use the real-number model with parameters from block simulations at the same corner. The spectrum, waveform, wake-up, loop-gain, mean and model plots are drawn by `python3 -m soave_stim.plots` from the records of the same CI run. The plots against CODE and N come from the design runs named in their titles.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Amplitude | 196 to 204 mV at tt, 190 to 210 mV | 199.88 | 199.60 | 200.20 | extracted array in the generator | CI |
| Largest of HD2 to HD9, worse of clock-end and continuous | at most -50 dBc | -75.2 | -70.0 | -75.5 | extracted array in the generator | CI |
| Largest of HD2 to HD9, clock-end samples | | -88.2 | -77.7 | -75.5 | extracted array in the generator | CI |
| Largest of HD2 to HD9, continuous output | | -75.2 | -70.0 | -75.5 | extracted array in the generator | CI |
| Largest of HD2 to HD9, array alone | at most -50 dBc | -98.0 | -78.8 | -79.1 | extracted array | CI |
| Mean offset, 12 mismatch samples | at most 2 mV | 0.16 to 1.93 | | | extracted array in the generator | CI |
| Output noise, 10 Hz to 100 kHz | at most 100 uVrms | 68.4 | 64.4 | 75.2 | schematic, .noise estimate with sampled kT/C | CI |
| Wake-up | at most 256 clocks | 130 | 130 | 130 | extracted array in the generator | CI |
| Wake-up excursion | at most 10 mV | 2.21 | 7.08 | 3.15 | extracted array in the generator | CI |
| Bias start-up | at most 10 us | 0.198 | 0.249 | 0.168 | schematic | CI |
| Phase margin, worst of hold, share and park | at least 55 deg | 64.3 | 70.8 | 65.9 | schematic | CI |
| Supply current, generating | at most 140 uA at tt | 57.9 | | | extracted array in the generator | CI |
| Supply current, power-down | at most 2 uA at ff_hot | 0.035 | | 1.566 | extracted array in the generator | CI |
| Current into OUT in power-down | at most 1 nA at ff_hot | | | 0.688 | extracted array in the core | CI |
| Drift in hold | at most 0.6 mV/ms | 0.174 | 0.060 | 0.451 | extracted array in the core | CI |
| Break-before-make gap of an array cell | at least 0 ps | 16.7 | 16.4 | 15.6 | schematic of one cell | CI |
| Model amplitude against transistors | within 1 % at tt | 0.067 % | | | model and extracted array | CI |
| Model harmonics, 200 mismatch seeds | at most -60 dBc, stretch | -74.2 worst | | | model, each seed's extracted array | CI |
| Sequencer testbench | 0 failures, 0 unknown outputs | 0, 0 | | | Icarus | CI |
| Routed sequencer | slack 0 ns or more, no violation | 2.361 ns setup, 0.102 ns hold, 0 violations | | | OpenROAD, worst of slow and fast Liberty | CI |

The electrode sees the continuous output, so the harmonics row takes the worse of the two readings. At ss_cold the continuous output reads 7.7 dB worse than the clock-end samples, because the integrator's CF switches are nearly off near the mean at the cold, slow corner and each step settles with a time constant that depends on the output level. The continuous figure still meets the limit by 20 dB. The noise figure adds the DC loop's and the array's sampled kT/C to a `.noise` run of the core in hold, because ngspice has no periodic noise analysis. The routed sequencer's count leaves out KLayout's density and coverage rules, which a block without fill cannot meet and which are judged on the chip after its fill.

In power-down at ff_hot the supply current divides into 1034 nA in the integrator, 425 nA in the array's switch drivers, 71.6 nA in the clock and bias block, 22.8 nA in the DC loop and 11.6 nA in the DAC, with 7.0 nA from VREF (CI).

![Output spectrum of the clock-end samples at tt](spectrum.png)

![Output from the supply ramp at tt](waveform.png)

![Wake-up at each corner](wakeup.png)

![Loop gain in hold at tt](loop_gain.png)

![Mean of the 12 mismatch samples](mean_samples.png)

## Harmonics against CODE

The transistor runs at the lowest and highest CODE keep every harmonic well inside the limit. Each figure is the worse of the clock-end and the continuous harmonics. At CODE 15 the output reaches 0.83 V at its crest.

| CODE | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| 0 | | -67.3 dBc | -73.5 dBc | `make sine-codes`, 25 December |
| 7 | -75.2 dBc | -70.0 dBc | -75.5 dBc | CI |
| 15 | | -67.0 dBc | -74.9 dBc | `make sine-codes`, 25 December |

![Harmonics against CODE](harmonics_code.png)

## Step length

A leakage current into the virtual ground makes OUT drift between the loop's corrections. In the steady state the loop holds the mean away from the DAC level by the drift of one period over alpha, and each period carries a sawtooth whose level rises 6 dB for each doubling of N. The model, with the drift that the drift bench reads in hold at each corner, gives the step lengths below, each read in the 16th period after wake-up (`make model-sweep`, 25 December). The usable N is the longest with every harmonic within -50 dBc and the mean within 2 mV of the DAC level.

| Corner | Drift in hold, model parameter | Longest N within -50 dBc | Longest N with the mean within 2 mV | Usable N | Lowest frequency |
|---|---|---|---|---|---|
| tt | 0.174 mV/ms | 128 | 16 | 16 | 625 Hz |
| ss_cold | 0.055 mV/ms | 512 | 32 | 32 | 313 Hz |
| ff_hot | -0.501 mV/ms | 64 | 8 | 8 | 1.25 kHz |

These limits are conservative. The transistor sine at N = 4 (`make drift-operation`, 24 December) drifts 0.014 mV/ms at tt and -0.043 mV/ms at ff_hot over its last period, a tenth of the hold figures or less, and reads -84.7 and -71.8 dBc with means of 550.60 and 551.23 mV. No transistor run above N = 4 backs a longer step, so you should treat N above the usable N as unverified. At ff, 85 C and 1.08 V the off share switches put 49 pA into the virtual ground while the DC loop holds a CODE 15 crest sample, which the model leaves out (signoff/pending, share_crest_leakage).

![Harmonics against N](harmonics_n.png)

![Model harmonics over 200 mismatch seeds](model_mc.png)

## Layout

The array and its 64 switch cells are drawn as one unit, 1088 um wide. Each capacitor is split into two halves mirrored about the array's centre, a row of dummy capacitors surrounds the array, and the top-plate straps run over a VSS shield, never over the virtual ground. `signoff run signoff/sine_array.toml` passes DRC and LVS on it in the CI run.

![Drawn sine array](sine_array_layout.png)

## Open items

The items that are not met or not run yet are listed in signoff/pending, each with its best figure. Those you should know as a user are the usable step length above, the continuous output's harmonics at ss_cold, 7.7 dB above the clock-end figure, the leakage of the off share switches into the virtual ground at a CODE 15 crest at the fast, hot corner with a low supply, and the input offset's sigma of 0.47 mV against the 0.45 mV of the plan, which the mean offset row still meets with 1.93 mV in its worst sample.
