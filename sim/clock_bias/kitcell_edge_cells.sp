Kit-cell sequencer on VDD with ideal phases, supply ramp

.include corner.inc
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

* Both phases and the reset from ideal sources, in place of clock_bias
Vphi1 phi1 0 pulse(0 {vdd} 10n 2n 2n 380n 781.25n)
Vphi2 phi2 0 pulse(0 {vdd} 400n 2n 2n 380n 781.25n)
Vrstb rstb 0 0
Xsequencer phi1 phi2 rstb zero zero zero zero zero zero zero zero zero zero zero zero zero one zero one one one
+ sel64 sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48
+ sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31
+ sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14
+ sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 park drive trk1 trk2 share
+ trk1_late trk2_late share_late share_done codeq3 codeq2 codeq1 codeq0 VDD 0 sequencer_cells


.save v(phi1) v(phi2)
.control
set num_threads=1
tran 10n 4u 0 10n uic
meas tran phi1_end find v(phi1) at=3.9u
.endc
.end
