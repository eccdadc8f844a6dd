clock_bias start-up from a supply ramp and from power-down release

* Substrate of the rppd resistors, tied to ground
.global sub!
vsub sub! 0 0

* Clock, 1.28 MHz with 2 ns edges, through 1 kOhm into each copy
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 388.6n 781.25n)
rclock_ramp clock_source clk_ramp 1k
rclock_release clock_source clk_release 1k

* Copy 1: supply ramps from 0 to vdd in 1 us, from 0.5 us to 1.5 us, with PD low
vdd_ramp vdd_ramp 0 pwl(0 0 0.5u 0 1.5u {vdd})
vpd_ramp pd_ramp_source 0 0
rpd_ramp pd_ramp_source pd_pin_ramp 1k
xramp clk_ramp pd_pin_ramp phi1_ramp phi2_ramp rstb_ramp pd_ramp pdb_ramp ibias_ramp vddl_ramp vdd_ramp 0 clock_bias

* Copy 2: supply up, PD high until 5 us, then a 10 ns falling edge through 1 kOhm
vdd_release vdd_release 0 {vdd}
vpd_release pd_release_source 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd_release pd_release_source pd_pin_release 1k
xrelease clk_release pd_pin_release phi1_release phi2_release rstb_release pd_release pdb_release ibias_release vddl_release vdd_release 0 clock_bias

* Loads: the integrator's diode twin behind an ammeter, the sequencer's clock and reset inputs,
* pd and pdb wiring to the other cells, and the logic on VDDL
vmeter_ramp ibias_ramp diode_ramp 0
xdiode_ramp diode_ramp diode_ramp 0 0 sg13_lv_nmos w=4u l=2u
vmeter_release ibias_release diode_release 0
xdiode_release diode_release diode_release 0 0 sg13_lv_nmos w=4u l=2u
cphi1_ramp phi1_ramp 0 200f
cphi2_ramp phi2_ramp 0 200f
crstb_ramp rstb_ramp 0 100f
cpd_ramp pd_ramp 0 1p
cpdb_ramp pdb_ramp 0 1p
cvddl_ramp vddl_ramp 0 1p
rvddl_ramp vddl_ramp 0 400k
cphi1_release phi1_release 0 200f
cphi2_release phi2_release 0 200f
crstb_release rstb_release 0 100f
cpd_release pd_release 0 1p
cpdb_release pdb_release 0 1p
cvddl_release vddl_release 0 1p
rvddl_release vddl_release 0 400k

.control
set num_threads=1
save i(vmeter_ramp) i(vmeter_release) v(vdd_release) v(pd_pin_release) v(phi1_release) v(phi2_release)
tran 1n 20u

* Final current, averaged over the last 5 us
meas tran final_ramp avg i(vmeter_ramp) from=15u to=20u
meas tran final_release avg i(vmeter_release) from=15u to=20u

* Last instant outside 5% of the final value
let error_ramp = abs(i(vmeter_ramp) / final_ramp - 1)
let error_release = abs(i(vmeter_release) / final_release - 1)
meas tran settled_ramp when error_ramp=0.05 cross=last
meas tran settled_release when error_release=0.05 cross=last

* Count from the ramp's end and from PD's fall through mid-supply; a current already
* within 5% when the ramp ends counts as zero
meas tran supply find v(vdd_release) at=10u
let half = supply / 2
meas tran pd_fall when v(pd_pin_release)=$&half fall=1
let from_ramp = settled_ramp - 1.5u
let startup_ramp_us = 1e6 * (from_ramp + abs(from_ramp)) / 2
let startup_pd_us = 1e6 * (settled_release - pd_fall)
let startup_us = (startup_ramp_us + startup_pd_us + abs(startup_ramp_us - startup_pd_us)) / 2
let ibias_ua = 1e6 * final_release

* Non-overlap in the last clock cycle, phases below 10% of the supply
let low = supply / 10
meas tran phi1_fall when v(phi1_release)=$&low fall=last
meas tran phi2_rise when v(phi2_release)=$&low rise=last
meas tran phi2_fall when v(phi2_release)=$&low fall=last
meas tran phi1_rise when v(phi1_release)=$&low rise=last
let gap_12 = phi2_rise - phi1_fall
let gap_21 = phi1_rise - phi2_fall
let nonoverlap_ns = 1e9 * (gap_12 + gap_21 - abs(gap_12 - gap_21)) / 2

echo "startup_us = $&startup_us"
echo "startup_ramp_us = $&startup_ramp_us"
echo "startup_pd_us = $&startup_pd_us"
echo "ibias_ua = $&ibias_ua"
echo "nonoverlap_ns = $&nonoverlap_ns"
.endc
.end
