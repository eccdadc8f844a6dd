SOAVE-STIM wake-up, whole generator from power-down release

.include ../spice/soave_stim.spice
.include generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner, so that the count starts at the release itself
.param release=12u
.include step_guide_late.inc

.save v(OUT) v(xdut.park) v(PD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 224u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
wrdata record.txt out park pd
.endc

.end
