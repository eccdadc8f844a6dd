array_switch power-down current

.include corner.inc
.include ../../../build/netlist/array_switch.spice
.options reltol=1e-4 method=gear

* Shared references and bottom plate
vva va 0 {0.35 + 0}
vvb vb 0 {0.75 + 0}
vbottom bottom 0 {0.55 + 0}

* Power-down with sel low, at mid-supply (floating input) and high
vdd_low vdd_low 0 {vdd}
vpd_low pd_low 0 {vdd}
vsel_low sel_low 0 0
xlow sel_low pd_low va vb top_low vdd_low 0 array_switch
xcap_low top_low bottom cap_cmim w=11.38u l=11.38u m=1

vdd_mid vdd_mid 0 {vdd}
vpd_mid pd_mid 0 {vdd}
vsel_mid sel_mid 0 {vdd / 2}
xmid sel_mid pd_mid va vb top_mid vdd_mid 0 array_switch
xcap_mid top_mid bottom cap_cmim w=11.38u l=11.38u m=1

vdd_high vdd_high 0 {vdd}
vpd_high pd_high 0 {vdd}
vsel_high sel_high 0 {vdd}
xhigh sel_high pd_high va vb top_high vdd_high 0 array_switch
xcap_high top_high bottom cap_cmim w=11.38u l=11.38u m=1

* Active cells for comparison
vdd_on vdd_on 0 {vdd}
vpd_on pd_on 0 0
vsel_on sel_on 0 {vdd}
xon sel_on pd_on va vb top_on vdd_on 0 array_switch
xcap_on top_on bottom cap_cmim w=11.38u l=11.38u m=1

.control
set num_threads=1
save all
tran 10n 5u

* Supply draw: current out of VDD and out of the pd line, which sits at VDD
let draw_low = -i(vdd_low) - i(vpd_low)
let draw_mid = -i(vdd_mid) - i(vpd_mid)
let draw_high = -i(vdd_high) - i(vpd_high)
let draw_on = -i(vdd_on)
meas tran low avg draw_low from=4u to=5u
meas tran mid avg draw_mid from=4u to=5u
meas tran high avg draw_high from=4u to=5u
meas tran on avg draw_on from=4u to=5u
let pd_low_na = low * 1e9
let pd_mid_na = mid * 1e9
let pd_high_na = high * 1e9
let active_na = on * 1e9
echo "pd_low_na = $&pd_low_na"
echo "pd_mid_na = $&pd_mid_na"
echo "pd_high_na = $&pd_high_na"
echo "active_na = $&active_na"

* Gate nets in power-down: x high and y low hold gate A on
meas tran low_x find v(xlow.x) at=5u
meas tran low_y find v(xlow.y) at=5u
meas tran mid_x find v(xmid.x) at=5u
meas tran mid_y find v(xmid.y) at=5u
meas tran high_x find v(xhigh.x) at=5u
meas tran high_y find v(xhigh.y) at=5u
.endc
.end
