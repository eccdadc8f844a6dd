* Whole generator with the sequencer as kit cells, sources and load

.include ../../spice/soave_stim.spice
.include ../../build/rtl/sequencer_cells.spice

* Analog core with the synthesized sequencer on the logic supply VDDL, which
* the header in clock_bias switches. N and CODE reach the cells directly.
.subckt soave_stim_kitcells VDD VSS VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13
+ CODE0 CODE1 CODE2 CODE3 OUT
Xcore VDD VSS VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44
+ sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61
+ sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core
Xsequencer phi1 phi2 rstb N13 N12 N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 CODE3 CODE2 CODE1 CODE0
+ sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48
+ sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31
+ sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14
+ sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 park drive trk1 trk2 share
+ trk1_late trk2_late share_late share_done codeq3 codeq2 codeq1 codeq0 VDDL VSS sequencer_cells
.ends soave_stim_kitcells

* Sources and load as in the whole-generator benches (benches/generator.inc),
* which instantiate the d_cosim generator and so cannot be included here
Vdd VDD 0 pwl(0 0 1u {vdd})
Vref vref_source 0 pwl(0 0 1u {0.9 + 0})
Rref vref_source VREF 100
Va va_source 0 pwl(0 0 1u {0.35 + 0})
Rva va_source VA 100
Vb vb_source 0 pwl(0 0 1u {0.75 + 0})
Rvb vb_source VB 100

* Clock at 1.28 MHz with 2 ns edges, as in benches/generator.inc
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50

* Power-down at pd_held through the supply ramp, released at the deck's
* parameter release. A deck that sets pd_held=0 holds PD low from the start.
.param pd_held={vdd}
Vpd pd_source 0 pwl(0 0 1u {pd_held} {release} {pd_held} {release + 2n} 0)
Rpd pd_source PD 50

* Step length N = 1 and CODE 7
.param steps=1 code=7
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}
Vn0 N0 0 {vdd * bit(steps, 0)}
Vn1 N1 0 {vdd * bit(steps, 1)}
Vn2 N2 0 {vdd * bit(steps, 2)}
Vn3 N3 0 {vdd * bit(steps, 3)}
Vn4 N4 0 {vdd * bit(steps, 4)}
Vn5 N5 0 {vdd * bit(steps, 5)}
Vn6 N6 0 {vdd * bit(steps, 6)}
Vn7 N7 0 {vdd * bit(steps, 7)}
Vn8 N8 0 {vdd * bit(steps, 8)}
Vn9 N9 0 {vdd * bit(steps, 9)}
Vn10 N10 0 {vdd * bit(steps, 10)}
Vn11 N11 0 {vdd * bit(steps, 11)}
Vn12 N12 0 {vdd * bit(steps, 12)}
Vn13 N13 0 {vdd * bit(steps, 13)}
Vcode0 CODE0 0 {vdd * bit(code, 0)}
Vcode1 CODE1 0 {vdd * bit(code, 1)}
Vcode2 CODE2 0 {vdd * bit(code, 2)}
Vcode3 CODE3 0 {vdd * bit(code, 3)}

* Generator
Xdut VDD 0 VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 CODE0 CODE1 CODE2 CODE3 OUT
+ soave_stim_kitcells

* Electrode load, 100 pF in parallel with 10 kOhm to 0.55 V
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}
