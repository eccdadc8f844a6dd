integrator DC gain and output swing
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* supplies, bias and logic
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias 5u
vpark park 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vq vdacq 0 0.55

* inverting gain of ten about VDACQ holds OUT while vd sweeps
xdut inn vg out vdacq ibias park pdb pd pdb vdd 0 integrator
vd in vdacq 0
rin in inn 100k
rfb inn out 1meg

* full load
rload out ld 10k
vld ld 0 0.55
cload out 0 100p

.control
set num_threads=1
save out inn

* code 0: VDAC 0.48 V, OUT 0.28 to 0.68 V
alter vq dc = 0.48
dc vd -0.035 0.035 0.0005
let adb = db(-deriv(v(out))/deriv(v(inn)))
meas dc gain_db_code0 find adb at=0
meas dc gain_min_db_code0 min adb from=-0.02 to=0.02
meas dc out_low_code0 find v(out) at=0.02
meas dc out_high_code0 find v(out) at=-0.02

* code 7: VDAC 0.55 V
alter vq dc = 0.55
dc vd -0.035 0.035 0.0005
let adb = db(-deriv(v(out))/deriv(v(inn)))
meas dc gain_db_code7 find adb at=0
meas dc gain_min_db_code7 min adb from=-0.02 to=0.02
meas dc out_low_code7 find v(out) at=0.02
meas dc out_high_code7 find v(out) at=-0.02

* code 15: VDAC 0.63 V, OUT 0.43 to 0.83 V
alter vq dc = 0.63
dc vd -0.035 0.035 0.0005
let adb = db(-deriv(v(out))/deriv(v(inn)))
meas dc gain_db_code15 find adb at=0
meas dc gain_min_db_code15 min adb from=-0.02 to=0.02
meas dc out_low_code15 find v(out) at=0.02
meas dc out_high_code15 find v(out) at=-0.02
.endc
.end
