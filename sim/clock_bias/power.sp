clock_bias supply current by block, power-down and active

.include corner.inc
.include clock_bias_split.spice
.options reltol=1e-4 method=gear

* Substrate of the rppd resistors, tied to ground
.global sub!
vsub sub! 0 0

* Clock, 1.28 MHz with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 100n 2n 2n 388.6n 781.25n)

* Copy per case: power-down with the clock running, power-down with the clock
* stopped low, and active
.subckt case clock pd_pin vdd_bias vdd_clock vdd_reset vdd_header
rclock clock clk 1k
rpd pd_pin pd_in 1k
xdut clk pd_in phi1 phi2 rstb pd pdb ibias vddl vdd_bias vdd_clock vdd_reset vdd_header 0 clock_bias_split
xdiode ibias ibias 0 0 sg13_lv_nmos w=4u l=2u
cphi1 phi1 0 200f
cphi2 phi2 0 200f
crstb rstb 0 100f
cpd pd 0 1p
cpdb pdb 0 1p
cvddl vddl 0 1p
rvddl vddl 0 400k
.ends

vpd_high pd_high 0 {vdd}
vpd_low pd_low 0 0
vclock_stopped clock_stopped 0 0

vbias_pd bias_pd 0 {vdd}
vclock_pd clock_pd 0 {vdd}
vreset_pd reset_pd 0 {vdd}
vheader_pd header_pd 0 {vdd}
xpd clock_source pd_high bias_pd clock_pd reset_pd header_pd case

vbias_stop bias_stop 0 {vdd}
vclock_stop clock_stop 0 {vdd}
vreset_stop reset_stop 0 {vdd}
vheader_stop header_stop 0 {vdd}
xstop clock_stopped pd_high bias_stop clock_stop reset_stop header_stop case

vbias_on bias_on 0 {vdd}
vclock_on clock_on 0 {vdd}
vreset_on reset_on 0 {vdd}
vheader_on header_on 0 {vdd}
xon clock_source pd_low bias_on clock_on reset_on header_on case

.control
set num_threads=1
save i(vbias_pd) i(vclock_pd) i(vreset_pd) i(vheader_pd)
save i(vbias_stop) i(vclock_stop) i(vreset_stop) i(vheader_stop)
save i(vbias_on) i(vclock_on) i(vreset_on) i(vheader_on) v(xon.vddl)
tran 1n 10u

* Average over the last 4 us, five clock periods
meas tran bias_pd avg i(vbias_pd) from=6.09u to=10u
meas tran clock_pd avg i(vclock_pd) from=6.09u to=10u
meas tran reset_pd avg i(vreset_pd) from=6.09u to=10u
meas tran header_pd avg i(vheader_pd) from=6.09u to=10u
meas tran bias_stop avg i(vbias_stop) from=6.09u to=10u
meas tran clock_stop avg i(vclock_stop) from=6.09u to=10u
meas tran reset_stop avg i(vreset_stop) from=6.09u to=10u
meas tran header_stop avg i(vheader_stop) from=6.09u to=10u
meas tran bias_on avg i(vbias_on) from=6.09u to=10u
meas tran clock_on avg i(vclock_on) from=6.09u to=10u
meas tran reset_on avg i(vreset_on) from=6.09u to=10u
meas tran header_on avg i(vheader_on) from=6.09u to=10u
let pd_bias_na = -1e9 * bias_pd
let pd_clock_na = -1e9 * clock_pd
let pd_reset_na = -1e9 * reset_pd
let pd_header_na = -1e9 * header_pd
let pd_total_na = pd_bias_na + pd_clock_na + pd_reset_na + pd_header_na
let stopped_reset_na = -1e9 * reset_stop
let stopped_total_na = -1e9 * (bias_stop + clock_stop + reset_stop + header_stop)
meas tran vddl_on avg v(xon.vddl) from=6.09u to=10u
let logic_ua = 1e6 * vddl_on / 400k
let active_bias_ua = -1e6 * bias_on
let active_clock_ua = -1e6 * clock_on
let active_reset_ua = -1e6 * reset_on
let active_header_ua = -1e6 * header_on - logic_ua
let active_total_ua = active_bias_ua + active_clock_ua + active_reset_ua + active_header_ua
echo "pd_bias_na = $&pd_bias_na"
echo "pd_clock_na = $&pd_clock_na"
echo "pd_reset_na = $&pd_reset_na"
echo "pd_header_na = $&pd_header_na"
echo "pd_total_na = $&pd_total_na"
echo "stopped_reset_na = $&stopped_reset_na"
echo "stopped_total_na = $&stopped_total_na"
echo "active_bias_ua = $&active_bias_ua"
echo "active_clock_ua = $&active_clock_ua"
echo "active_reset_ua = $&active_reset_ua"
echo "active_header_ua = $&active_header_ua"
echo "active_total_ua = $&active_total_ua"
echo "logic_ua = $&logic_ua"
.endc
.end
