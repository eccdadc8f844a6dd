* SOAVE-STIM sequencer on its own supply with its loads

* The sequencer as kit cells on a supply of its own, clocked by ideal phases
* at 1.28 MHz. The array selects and the DC loop's strobes drive the blocks
* that they drive in the core, the extracted array and the DC loop, whose
* analog nodes are held by sources, so the sequencer's supply carries its
* own current and the gate charge of its loads. park, drive and the DAC code
* drive nothing here.
.include ../build/rtl/sequencer_cells.spice

* Supplies, the sequencer's apart
Vddl VDDL 0 {vdd}
Vdd VDD 0 {vdd}

* Held analog nodes at the mean of CODE 7
Va VA 0 0.35
Vb VB 0 0.75
Vvg VG 0 0.55
Vout OUT 0 0.55
Vdacl VDACL 0 0.55
Vpd pd_core 0 0
Vpdb pdb_core 0 {vdd}

* Phases as the sequencer's constraints take them, 12 ns apart at each
* falling edge and 100 ps edges
.param clock=781.25n gap=12n edge=100p
Vphi1 phi1 0 pulse(0 {vdd} 0 {edge} {edge} {clock / 2 - gap - edge} {clock})
Vphi2 phi2 0 pulse(0 {vdd} {clock / 2} {edge} {edge} {clock / 2 - gap - edge} {clock})

* Reset released 8 ns before the third phi1 edge, as the clock block's
* synchronizer releases it
Vrstb rstb 0 pwl(0 0 {2 * clock - 8n} 0 {2 * clock - 8n + edge} {vdd})

* N = 1 and CODE 8 on the pins. The sequencer leaves reset with CODE 7 and
* loads the pins' 8 on its 5th clock, which shows its synchronizers working.
Vlow low 0 0
Vhigh high 0 {vdd}

* Sequencer and its loads
Xsequencer phi1 phi2 rstb low low low low low low low low low low low low low high high low low low
+ sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49
+ sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33
+ sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17
+ sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1
+ park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq3 codeq2 codeq1 codeq0
+ VDDL 0 sequencer_cells
Xarray VA VB VG sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48
+ sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64
+ pd_core VDD 0 sine_array
Xloop OUT VG VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd_core pdb_core VDD 0 dc_loop

* Solver
* KLU took the sequencer's edges 1.35 times faster than Sparse 1.3.
.options klu
