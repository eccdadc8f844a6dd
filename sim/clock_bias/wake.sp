clock_bias start-up from a supply ramp and from power-down release

.include corner.inc
.include ../../../build/netlist/clock_bias.spice
.options reltol=1e-4 method=gear

* Substrate of the rppd resistors, tied to ground
.global sub!
vsub sub! 0 0

* Clock, 1.28 MHz with 2 ns edges, through 1 kOhm into each copy
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 388.6n 781.25n)
rclock_ramp clock_source clk_ramp 1k
rclock_release clock_source clk_release 1k

* Copy 1: supply ramps from 0 to vdd in 1 us starting at 1 us, PD low
vdd_ramp vdd_ramp 0 pwl(0 0 1u 0 2u {vdd})
vpd_ramp pd_ramp_source 0 0
rpd_ramp pd_ramp_source pd_pin_ramp 1k
xramp clk_ramp pd_pin_ramp phi1_ramp phi2_ramp rstb_ramp pd_ramp pdb_ramp ibias_ramp vddl_ramp vdd_ramp 0 clock_bias

* Copy 2: supply up, PD high until 5 us, 10 ns falling edge
vdd_release vdd_release 0 {vdd}
vpd_release pd_release_source 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd_release pd_release_source pd_pin_release 1k
xrelease clk_release pd_pin_release phi1_release phi2_release rstb_release pd_release pdb_release ibias_release vddl_release vdd_release 0 clock_bias

* Loads: the integrator's diode twin, sequencer clock and reset inputs, pd and pdb wiring, logic
vmeter_ramp ibias_ramp diode_ramp 0
xdiode_ramp diode_ramp diode_ramp 0 0 sg13_lv_nmos w=4u l=2u
vmeter_release ibias_release diode_release 0
xdiode_release diode_release diode_release 0 0 sg13_lv_nmos w=4u l=2u
cphi1_ramp phi1_ramp 0 200f
cphi2_ramp phi2_ramp 0 200f
crstb_ramp rstb_ramp 0 100f
cpd_ramp pd_ramp 0 1p
cpdb_ramp pdb_ramp 0 1p
rvddl_ramp vddl_ramp 0 400k
cphi1_release phi1_release 0 200f
cphi2_release phi2_release 0 200f
crstb_release rstb_release 0 100f
cpd_release pd_release 0 1p
cpdb_release pdb_release 0 1p
rvddl_release vddl_release 0 400k

.control
set num_threads=1
save i(vmeter_ramp) i(vmeter_release) v(rstb_ramp) v(rstb_release) v(clk_ramp) v(clk_release)
save v(phi1_release) v(phi2_release) v(pd_pin_release) v(vdd_ramp) v(xramp.por) v(xramp.start) v(xrelease.start)
save v(xramp.pbias) v(xrelease.pbias) i(vdd_ramp) i(vdd_release)
tran 1n 25u

* Bias current and start-up, 5% band
meas tran ibias_ramp avg i(vmeter_ramp) from=20u to=25u
meas tran ibias_release avg i(vmeter_release) from=20u to=25u
let error_ramp = abs(i(vmeter_ramp) / ibias_ramp - 1)
let error_release = abs(i(vmeter_release) / ibias_release - 1)
meas tran settled_ramp when error_ramp=0.05 cross=last
meas tran settled_release when error_release=0.05 cross=last
let startup_ramp_us = (settled_ramp - 2u) * 1e6
let startup_pd_us = (settled_release - 5.005u) * 1e6
let ibias_ua = ibias_release * 1e6
echo "ibias_ua = $&ibias_ua"
echo "startup_ramp_us = $&startup_ramp_us"
echo "startup_pd_us = $&startup_pd_us"

* Reset release
meas tran por_release when v(xramp.por)=0.6 fall=last
meas tran rstb_up_ramp when v(rstb_ramp)=0.6 rise=1
meas tran rstb_up_release when v(rstb_release)=0.6 rise=1
let por_release_us = (por_release - 2u) * 1e6
let rstb_ramp_us = (rstb_up_ramp - 2u) * 1e6
let rstb_release_ns = (rstb_up_release - 5.005u) * 1e9
echo "por_release_us = $&por_release_us"
echo "rstb_ramp_us = $&rstb_ramp_us"
echo "rstb_release_ns = $&rstb_release_ns"

* Non-overlap in the last cycles, at 10% of the supply
meas tran phi1_fall when v(phi1_release)=0.12 fall=last
meas tran phi2_rise when v(phi2_release)=0.12 rise=last
meas tran phi2_fall when v(phi2_release)=0.12 fall=last
meas tran phi1_rise when v(phi1_release)=0.12 rise=last
let gap12 = (phi2_rise - phi1_fall) * 1e9
let gap21 = (phi1_rise - phi2_fall) * 1e9
echo "gap_phi1_phi2_ns = $&gap12"
echo "gap_phi2_phi1_ns = $&gap21"
meas tran phi1_fall_mid when v(phi1_release)=0.6 fall=last
meas tran phi2_rise_mid when v(phi2_release)=0.6 rise=last
let gap_mid_ns = (phi2_rise_mid - phi1_fall_mid) * 1e9
echo "gap_mid_ns = $&gap_mid_ns"

* Ripple on IBIAS from the clock edges
meas tran ibias_max max i(vmeter_release) from=20u to=25u
meas tran ibias_min min i(vmeter_release) from=20u to=25u
let ripple_pct = (ibias_max - ibias_min) / ibias_release * 100
echo "ripple_pct = $&ripple_pct"
.endc
.end
