SOAVE-STIM mean, whole generator across its first DC-loop correction

.include ../spice/soave_stim.spice
.include generator.inc

* Release power-down at 2 us, while the power-on reset still holds
.param release=2u
.include step_guide.inc

.save v(OUT) v(xdut.park) v(xdut.share)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 200 us. The record needs 194 steps after park, and the power-on
* reset ended 6 us later in one mismatch sample than at typical.
tran 20n 200u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let share = v(xdut.share)
wrdata record.txt out park share
.endc

.end
