integrator CODE park with OUT driven
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* Same wake-up as boost_release.sp: bias back over 2 us after release
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias pwl(0 0 5u 0 7u 5u)

* VDACQ steps 10 mV as the CODE park starts, as from CODE 7 to 8
vq vdacq 0 pwl(0 0.55 70u 0.55 70.002u 0.56)

* Power-down to 5 us, drive low for 24 clocks, wake-up park for 32 more,
* then an 8-clock CODE park from 70 us with drive high
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vpdb pdb 0 pwl(0 0 5u 0 5.002u {vdd})
vdrive drive 0 pwl(0 0 23.75u 0 23.752u {vdd})
vpark park 0 pwl(0 0 5u 0 5.002u {vdd} 48.75u {vdd} 48.752u 0 70u 0 70.002u {vdd} 76.25u {vdd} 76.252u 0)

* Integrator with its loads, CT and the array on VG
xdut vg vg out vdacq ibias park drive pd pdb vdd 0 integrator
rload out ld 10k
vld ld 0 0.55
cload out 0 100p
.ic v(out)=0.55 v(vg)=0.55
xct vg 0 cap_cmim w=51.59u l=51.59u m=1
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 0.35

.control
set num_threads=1
save out vg xdut.x xdut.gn xdut.kg xdut.run xdut.cfon xdut.cfonb
tran 2n 86u 0 5n uic

* Excursion of OUT as drive rises and the output switches join it
meas tran out_drive find v(out) at=23.7u
meas tran out_drive_max max v(out) from=23.75u to=26u
meas tran out_drive_min min v(out) from=23.75u to=26u
let drive_high_mv = (out_drive_max - out_drive)*1e3
let drive_low_mv = (out_drive_min - out_drive)*1e3
echo "drive_high_mv = $&drive_high_mv"
echo "drive_low_mv = $&drive_low_mv"

* Distance of OUT from its level at the end of the park, over the park
meas tran out_before find v(out) at=69.9u
meas tran out_end find v(out) at=76.2u
meas tran out_park_max max v(out) from=70u to=76.25u
meas tran out_park_min min v(out) from=70u to=76.25u
meas tran out_late_max max v(out) from=76.25u to=86u
meas tran out_late_min min v(out) from=76.25u to=86u
meas tran out_final find v(out) at=86u
let park_high_mv = (out_park_max - out_end)*1e3
let park_low_mv = (out_park_min - out_end)*1e3
let step_mv = (out_end - out_before)*1e3
let release_high_mv = (out_late_max - out_final)*1e3
let release_low_mv = (out_late_min - out_final)*1e3
echo "park_high_mv = $&park_high_mv"
echo "park_low_mv = $&park_low_mv"
echo "step_mv = $&step_mv"
echo "release_high_mv = $&release_high_mv"
echo "release_low_mv = $&release_low_mv"
wrdata code_park.txt v(out) v(xdut.x) v(xdut.gn) v(xdut.kg) v(xdut.run) v(xdut.cfon) v(xdut.cfonb)
.endc
.end
