clock_bias with the kit-cell sequencer behind phase buffers, supply ramp with PD low

.include corner.inc
.include ../../../build/netlist/clock_bias.spice
.include ../../../build/rtl/sequencer_cells.spice
* Kit cells, found on the source path that the kit's .spiceinit sets from PDK_ROOT
.include sg13g2_stdcell.spice
.options method=gear klu reltol=1e-4 itl4=100

* Substrate of the rppd resistors, tied to ground
.global sub!
vsub sub! 0 0

* Supply ramp and clock as in the generator's kit-cell decks, PD low
Vdd VDD 0 pwl(0 0 1u {vdd})
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50
Vpd PD 0 0

* N = 1 and CODE 7 on the pins
Vone one 0 {vdd}
Vzero zero 0 0

Xclock CLK PD phi1 phi2 rstb pd_core pdb_core IBIAS VDDL VDD 0 clock_bias
Xbuffer1 phi1_tree phi1 VDDL 0 sg13g2_buf_16
Xbuffer2 phi2_tree phi2 VDDL 0 sg13g2_buf_16
Xsequencer phi1_tree phi2_tree rstb zero zero zero zero zero zero zero zero zero zero zero zero zero one zero one one one
+ sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48
+ sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31
+ sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14
+ sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 park drive trk1 trk2 share
+ trk1_late trk2_late share_late share_done codeq3 codeq2 codeq1 codeq0 VDDL 0 sequencer_cells

* Load the bias output with a diode as the integrator does
Xdiode IBIAS IBIAS 0 0 sg13_lv_nmos w=4u l=2u

.save v(phi1) v(phi2) v(rstb) v(VDDL) v(xclock.ramp)
.control
set num_threads=1
tran 10n 4u 0 10n uic
meas tran phi1_end find v(phi1) at=3.9u
.endc
.end
