* SOAVE-STIM generator

* Analog core, every block as transistors
* The internal power-down is pd_core, because SPICE would merge a net pd with the pin PD.
.subckt soave_stim_core VDD VSS VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL
Xclock CLK PD phi1 phi2 rstb pd_core pdb_core IBIAS VDDL VDD VSS clock_bias
Xdac VREF codeq0 codeq1 codeq2 codeq3 VDACQ VDACL pd_core pdb_core VDD VSS string_dac
Xintegrator VG VG OUT VDACQ IBIAS park drive pd_core pdb_core VDD VSS integrator
Xloop OUT VG VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd_core pdb_core VDD VSS dc_loop
Xarray VA VB VG sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 pd_core VDD VSS sine_array
.ends soave_stim_core

* Whole generator with the sequencer in Icarus through d_cosim
.subckt soave_stim VDD VSS VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 CODE0 CODE1 CODE2 CODE3 OUT
Xcore VDD VSS VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Read the pins, reset and clocks at half the supply, most significant bit first
Asense [CODE3 CODE2 CODE1 CODE0 N13 N12 N11 N10 N9 N8 N7 N6 N5 N4 N3 N2 N1 N0 rstb phi2 phi1] [dcode_pin3 dcode_pin2 dcode_pin1 dcode_pin0 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drstb dphi2 dphi1] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p

Asequencer [dcode_pin3 dcode_pin2 dcode_pin1 dcode_pin0 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 drstb dphi2 dphi1] [dsel64 dsel63 dsel62 dsel61 dsel60 dsel59 dsel58 dsel57 dsel56 dsel55 dsel54 dsel53 dsel52 dsel51 dsel50 dsel49 dsel48 dsel47 dsel46 dsel45 dsel44 dsel43 dsel42 dsel41 dsel40 dsel39 dsel38 dsel37 dsel36 dsel35 dsel34 dsel33 dsel32 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dshare dtrk2 dtrk1 dpark dspare7 dspare6 dspare5 dshare_done dshare_late dtrk2_late dtrk1_late ddrive] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Drive the cells' logic inputs with the edges of kit gates
Adrive [dsel64 dsel63 dsel62 dsel61 dsel60 dsel59 dsel58 dsel57 dsel56 dsel55 dsel54 dsel53 dsel52 dsel51 dsel50 dsel49 dsel48 dsel47 dsel46 dsel45 dsel44 dsel43 dsel42 dsel41 dsel40 dsel39 dsel38 dsel37 dsel36 dsel35 dsel34 dsel33 dsel32 dsel31 dsel30 dsel29 dsel28 dsel27 dsel26 dsel25 dsel24 dsel23 dsel22 dsel21 dsel20 dsel19 dsel18 dsel17 dsel16 dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dcodeq3 dcodeq2 dcodeq1 dcodeq0 dshare dtrk2 dtrk1 dpark dshare_done dshare_late dtrk2_late dtrk1_late ddrive] [sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 codeq3 codeq2 codeq1 codeq0 share trk2 trk1 park share_done share_late trk2_late trk1_late drive] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=150p t_fall=150p
.ends soave_stim
