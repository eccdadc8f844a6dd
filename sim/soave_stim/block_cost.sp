SOAVE-STIM clock cost of clock_bias alone

.include corner.inc

* Sign-off simulator settings
.options reltol=1e-3 method=trap xtrtol=14
.include ../../../build/netlist/clock_bias.spice

Vdd VDD 0 pwl(0 0 1u {vdd})
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50
Vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
Rpd pd_source PD 50
Xclock CLK PD phi1 phi2 rstb pd pdb IBIAS VDDL VDD 0 clock_bias
Vibias IBIAS 0 0.5
Cphi1 phi1 0 50f
Cphi2 phi2 0 50f
.include ../../../benches/step_guide.inc

.control
set num_threads=1
stop when time > 10u
tran 20n 30u 0 100n uic
rusage all
delete all
stop when time > 25.625u
resume
rusage all
.endc
.end
