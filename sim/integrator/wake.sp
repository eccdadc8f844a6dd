integrator wake from drive low into park
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* bias and VDACQ settled, drive low until 2 us, park held to 27 us (32 clocks)
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias 5u
vq vdacq 0 0.55
vpd pd 0 0
vpdb pdb 0 {vdd}
vpark park 0 {vdd}
vdrive drive_source 0 pwl(0 0 2u 0 2.002u {vdd})
rdrive drive_source drive 50

* integrator with its loads, the array and CT on VG
xdut vg vg out vdacq ibias park drive pd pdb vdd 0 integrator
rload out ld 10k
vld ld 0 0.55
cload out 0 100p
xct vg 0 cap_cmim w=51.59u l=51.59u m=1
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 0.35

.control
set num_threads=1
save out vg xdut.x xdut.gn xdut.ca xdut.cb
tran 2n 27u 0 5n
let excursion = abs(v(out) - 0.55)
meas tran excursion_max max excursion from=0 to=27u
meas tran out_max max v(out) from=0 to=27u
meas tran out_min min v(out) from=0 to=27u
meas tran out_end find v(out) at=26.9u
let wakeup_excursion_mv = excursion_max*1e3
let out_max_mv = (out_max - 0.55)*1e3
let out_min_mv = (out_min - 0.55)*1e3
let park_error_mv = (out_end - 0.55)*1e3
echo "wakeup_excursion_mv = $&wakeup_excursion_mv"
echo "out_high_mv = $&out_max_mv"
echo "out_low_mv = $&out_min_mv"
echo "park_error_mv = $&park_error_mv"
wrdata wake.txt v(out) v(xdut.x) v(xdut.gn) v(xdut.ca) v(xdut.cb)
.endc
.end
