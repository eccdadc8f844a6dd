SOAVE-STIM time points of clock_bias alone

.include corner.inc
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
tran 20n 14.1u 0 100n uic
set wr_singlescale
wrdata points.txt v(CLK) v(phi1) v(phi2) v(xclock.phi1_rc) v(xclock.clock)
.endc
.end
