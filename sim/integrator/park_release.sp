integrator wake-up, park and park release
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* bias off in power-down, back over 2 us after release
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias pwl(0 0 5u 0 7u 5u)
vq vdacq 0 0.55

* power-down to 5 us, drive low for 24 clocks, park for 32 more, hold after
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vpdb pdb 0 pwl(0 0 5u 0 5.002u {vdd})
vdrive drive 0 pwl(0 0 23.75u 0 23.752u {vdd})
vpark park 0 pwl(0 0 5u 0 5.002u {vdd} 48.75u {vdd} 48.752u 0)

* integrator with its loads
xdut vg vg out vdacq ibias park drive pd pdb vdd 0 integrator
rload out ld 10k
vld ld 0 0.55
cload out 0 100p

* Start the electrode at its return level, as after a long power-down
.ic v(out)=0.55 v(vg)=0.55
xct vg 0 cap_cmim w=51.59u l=51.59u m=1

* Array top plates step at 54.75 us by the charge of the largest weight
* (196 fF x 0.4 V), applied through the whole 8 pF.
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 pwl(0 0.35 54.75u 0.35 54.752u 0.3598)

.control
set num_threads=1
save out vg
tran 2n 59u 0 5n uic
meas tran out_min min v(out) from=5u to=48.75u
meas tran out_max max v(out) from=5u to=48.75u
meas tran out_park find v(out) at=48.65u
meas tran out_held find v(out) at=54.65u
meas tran out_step find v(out) at=55.14u
meas tran out_final find v(out) at=58.9u
let wake_dip_mv = (out_min - 0.55)*1e3
let wake_rise_mv = (out_max - 0.55)*1e3
let park_error_mv = (out_park - 0.55)*1e3
let release_step_mv = (out_held - out_park)*1e3
let step_mv = (out_final - out_held)*1e3
let settle_390ns_pct = (out_step - out_final)/(out_final - out_held)*100
echo "wake_dip_mv = $&wake_dip_mv"
echo "wake_rise_mv = $&wake_rise_mv"
echo "park_error_mv = $&park_error_mv"
echo "release_step_mv = $&release_step_mv"
echo "step_mv = $&step_mv"
echo "settle_390ns_pct = $&settle_390ns_pct"
.endc
.end
