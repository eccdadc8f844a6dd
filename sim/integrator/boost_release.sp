integrator park release, output stage nodes
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* Same wake-up as park_release.sp: bias back over 2 us after release
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias pwl(0 0 5u 0 7u 5u)
vq vdacq 0 0.55

* Power-down to 5 us, drive low for 24 clocks, park for 32 more, hold after
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vpdb pdb 0 pwl(0 0 5u 0 5.002u {vdd})
vdrive drive 0 pwl(0 0 23.75u 0 23.752u {vdd})
vpark park 0 pwl(0 0 5u 0 5.002u {vdd} 48.75u {vdd} 48.752u 0)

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
save out vg xdut.x xdut.gn xdut.nk xdut.run xdut.dn
tran 2n 62u 0 5n uic

* Excursion of OUT over the release clock and 16 clocks after it
meas tran out_park find v(out) at=48.7u
meas tran out_max max v(out) from=48.75u to=49.53u
meas tran out_min min v(out) from=48.75u to=49.53u
meas tran out_clock find v(out) at=49.53u
meas tran out_late_max max v(out) from=48.75u to=61.5u
meas tran out_late_min min v(out) from=48.75u to=61.5u
meas tran out_end find v(out) at=61.5u
meas tran x_park find v(xdut.x) at=48.7u
meas tran x_end find v(xdut.x) at=61.5u
meas tran gn_park find v(xdut.gn) at=48.7u
meas tran gn_end find v(xdut.gn) at=61.5u
let release_rise_mv = (out_max - out_park)*1e3
let release_fall_mv = (out_min - out_park)*1e3
let release_clock_mv = (out_clock - out_park)*1e3
let excursion_high_mv = (out_late_max - out_park)*1e3
let excursion_low_mv = (out_late_min - out_park)*1e3
let release_end_mv = (out_end - out_park)*1e3
let x_shift_mv = (x_end - x_park)*1e3
let gn_shift_mv = (gn_end - gn_park)*1e3
echo "release_rise_mv = $&release_rise_mv"
echo "release_fall_mv = $&release_fall_mv"
echo "release_clock_mv = $&release_clock_mv"
echo "excursion_high_mv = $&excursion_high_mv"
echo "excursion_low_mv = $&excursion_low_mv"
echo "release_end_mv = $&release_end_mv"
echo "x_shift_mv = $&x_shift_mv"
echo "gn_shift_mv = $&gn_shift_mv"
wrdata boost_release.txt v(out) v(xdut.x) v(xdut.gn) v(xdut.nk) v(xdut.run) v(xdut.dn)
.endc
.end
