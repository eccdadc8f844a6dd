* SOAVE-STIM supply current while generating

* Whole generator as in the sine bench, PD released at 12 us
.include ../spice/soave_stim.spice
.include generator.inc
.param release=12u
.include step_guide_late.inc

.save i(Vdd)

* Average over one period that starts after the wake-up park, which ends
* near 64 us
.control
set num_threads=1
tran 20n 170u 0 100n uic
meas tran vdd_a avg i(Vdd) from=70u to=170u
let active_ua = -vdd_a * 1e6
print active_ua
.endc

.end
