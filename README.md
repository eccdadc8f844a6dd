# SOAVE-STIM

SOAVE-STIM is a switched-capacitor sine stimulus generator for an electrochemical impedance-sensing chip on IHP SG13G2. It drives a 10 kHz sine of 200 mV peak into an electrode modelled as 100 pF in parallel with 10 kOhm. The sine is synthesized directly: 64 cosine-weighted MIM capacitors step between two references into a charge integrator, so every ratio that sets the amplitude and the shape is a ratio of capacitors. A DC loop pulls the output mean to the DAC level, and a power-down pin with a defined wake-up parks the output at its mean.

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

| Block | Form | File |
|---|---|---|
| `array_switch` | xschem leaf cell | cells/array_switch.sch |
| `integrator` | xschem leaf cell | cells/integrator.sch |
| `dc_loop` | xschem leaf cell | cells/dc_loop.sch |
| `string_dac` | xschem leaf cell | cells/string_dac.sch |
| `clock_bias` | xschem leaf cell | cells/clock_bias.sch |
| `sine_array` | SPICE, written by tools/sine_array.py | spice/sine_array.spice |
| `soave_stim` | SPICE top level | spice/soave_stim.spice |
| `sequencer` | SystemVerilog | rtl/sequencer.sv |

## Results

RESULTS_TABLE

## Getting started

The machine needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus Verilog's libvvp, xschem, Yosys and `signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` means signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Run the generator at typical and write its spectrum and waveform plots to doc/:

    make typical

Run the tests:

    .ci/run

`.ci/run` installs the packages it uses, builds every netlist and the sequencer from source, runs `make test` (the sequencer testbench and the measurement tests) and then `signoff run` on each configuration in signoff/.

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

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in signoff/pending with its reason and, where it has one, its best figure.
