* SOAVE-STIM supply current in power-down

* Sources, clock and load of the whole-generator benches, with PD held high
* past the end of the run
.include sources.inc
.include step_guide.inc
.param release=30u

* The blocks of soave_stim_core, as spice/soave_stim.spice connects them,
* each on a supply of its own so its current can be read
.include ../spice/soave_stim.spice
Vdd_clock vdd_clock 0 pwl(0 0 1u {vdd})
Vdd_dac vdd_dac 0 pwl(0 0 1u {vdd})
Vdd_integrator vdd_integrator 0 pwl(0 0 1u {vdd})
Vdd_loop vdd_loop 0 pwl(0 0 1u {vdd})
Vdd_array vdd_array 0 pwl(0 0 1u {vdd})
Xclock CLK PD phi1 phi2 rstb pd_core pdb_core IBIAS VDDL vdd_clock 0 clock_bias
Xdac VREF codeq0 codeq1 codeq2 codeq3 VDACQ VDACL pd_core pdb_core vdd_dac 0 string_dac
Xintegrator VG VG OUT VDACQ IBIAS park drive pd_core pdb_core vdd_integrator 0 integrator
Xloop OUT VG VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd_core pdb_core vdd_loop 0 dc_loop
Xarray VA VB VG sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 pd_core vdd_array 0 sine_array

* Sequencer as kit cells from its synthesized netlist, behind the logic header
.include ../build/rtl/sequencer_cells.spice
Xsequencer phi1 phi2 rstb N13 N12 N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 CODE3 CODE2 CODE1 CODE0 sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq3 codeq2 codeq1 codeq0 VDDL 0 sequencer_cells

* Start from zero with uic after the 1 us supply ramp. Average over 16 to
* 20 us, since the power-on reset capacitor charges for about 10 us and its
* slow inverter draws a few uA until then.
.control
set num_threads=1
tran 20n 20u 0 100n uic
meas tran clock_a avg i(Vdd_clock) from=16u to=20u
meas tran dac_a avg i(Vdd_dac) from=16u to=20u
meas tran integrator_a avg i(Vdd_integrator) from=16u to=20u
meas tran loop_a avg i(Vdd_loop) from=16u to=20u
meas tran array_a avg i(Vdd_array) from=16u to=20u
let total_a = clock_a + dac_a + integrator_a + loop_a + array_a
let clock_na = -clock_a * 1e9
let dac_na = -dac_a * 1e9
let integrator_na = -integrator_a * 1e9
let loop_na = -loop_a * 1e9
let array_na = -array_a * 1e9
let total_ua = -total_a * 1e6
print clock_na dac_na integrator_na loop_na array_na total_ua
meas tran vref_a avg i(Vref) from=16u to=20u
let vref_na = -vref_a * 1e9
print vref_na
.endc

.end
