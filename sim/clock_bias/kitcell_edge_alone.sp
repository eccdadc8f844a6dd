clock_bias alone, supply ramp with PD low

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

* Load the bias output with a diode as the integrator does
Xdiode IBIAS IBIAS 0 0 sg13_lv_nmos w=4u l=2u

.save v(phi1) v(phi2) v(rstb) v(VDDL) v(xclock.ramp)
.control
set num_threads=1
tran 10n 4u 0 10n uic
meas tran phi1_end find v(phi1) at=3.9u
.endc
.end
