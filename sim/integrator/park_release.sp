integrator wake-up, park and park release
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* bias off in power-down, back over 2 us after release
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias pwl(0 0 5u 0 7u 5u)
vq vdacq 0 0.55

* power-down to 5 us, park to 30 us (32 clocks), hold after
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vpdb pdb 0 pwl(0 0 5u 0 5.002u {vdd})
vpark park 0 pwl(0 0 5u 0 5.002u {vdd} 30u {vdd} 30.002u 0)

* integrator with its loads
xdut vg vg out vdacq ibias park pd pdb vdd 0 integrator
rload out ld 10k
vld ld 0 0.55
cload out 0 100p
xct vg 0 cap_cmim w=51.59u l=51.59u m=1

* Array top plates step at 36 us by the charge of the largest weight
* (196 fF x 0.4 V), applied through the whole 8 pF.
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 pwl(0 0.35 36u 0.35 36.002u 0.3598)

.control
set num_threads=1
save out vg
tran 2n 40u 0 5n uic
meas tran out_min min v(out) from=5u to=30u
meas tran out_park find v(out) at=29.9u
meas tran out_held find v(out) at=35.9u
meas tran out_step find v(out) at=36.39u
meas tran out_final find v(out) at=39.9u
let wake_dip_mv = (out_min - 0.55)*1e3
let park_error_mv = (out_park - 0.55)*1e3
let release_step_mv = (out_held - out_park)*1e3
let step_mv = (out_final - out_held)*1e3
let settle_390ns_pct = (out_step - out_final)/(out_final - out_held)*100
echo "wake_dip_mv = $&wake_dip_mv"
echo "park_error_mv = $&park_error_mv"
echo "release_step_mv = $&release_step_mv"
echo "step_mv = $&step_mv"
echo "settle_390ns_pct = $&settle_390ns_pct"
.endc
.end
