SOAVE-STIM sine, whole generator from power-down release and park

.include ../spice/soave_stim.spice
.include generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner and in every sample
.param release=12u
.include step_guide_sine.inc

.save v(OUT) v(xdut.park)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 185u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
wrdata record.txt out park
.endc

.end
