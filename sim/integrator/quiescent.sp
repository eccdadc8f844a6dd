integrator supply current in power-down, park and hold
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* The reference current comes from its own supply, so i(vdd) is the cell's own current
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias pwl(0 0 10u 0 12u 5u)
vq vdacq 0 0.55

* power-down to 10 us, park to 30 us, hold after
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vpdb pdb 0 pwl(0 0 10u 0 10.002u {vdd})
vpark park 0 pwl(0 0 10u 0 10.002u {vdd} 30u {vdd} 30.002u 0)

* integrator with its loads, array top plates on VA
xdut vg vg out vdacq ibias park pdb pd pdb vdd 0 integrator
rload out ld 10k
vld ld 0 0.55
cload out 0 100p
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 0.35
xct vg 0 cap_cmim w=51.59u l=51.59u m=1

* force OUT after the transient to test its high impedance in power-down
vforce force 0 0.3
rforce force out 1e12

.control
set num_threads=1
save out vdd#branch vforce#branch
tran 5n 45u 0 20n uic
meas tran i_pd avg i(vdd) from=5u to=9.9u
meas tran i_park avg i(vdd) from=25u to=29.9u
meas tran i_hold avg i(vdd) from=40u to=45u
let powerdown_na = abs(i_pd)*1e9
let park_ua = -i_park*1e6
let hold_ua = -i_hold*1e6
echo "powerdown_na = $&powerdown_na"
echo "park_ua = $&park_ua"
echo "hold_ua = $&hold_ua"

* power-down with OUT pulled to 0.3 V and then 0.83 V through 1 Ohm
* The operating point takes the sources at time zero, which is power-down.
alter rforce = 1
op
let out_leak_low_na = (-i(vforce) - (0.3 - 0.55)/1e4)*1e9
echo "out_leak_low_na = $&out_leak_low_na"
alter vforce dc = 0.83
op
let out_leak_high_na = (-i(vforce) - (0.83 - 0.55)/1e4)*1e9
echo "out_leak_high_na = $&out_leak_high_na"
.endc
.end
