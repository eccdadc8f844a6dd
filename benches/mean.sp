SOAVE-STIM mean, whole generator across its first DC-loop correction

.include ../spice/soave_stim.spice
.include generator.inc

.save v(OUT) v(xdut.park) v(xdut.share)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 188u 0 20n uic
let out = v(OUT)
let park = v(xdut.park)
let share = v(xdut.share)
wrdata record.txt out park share
.endc

.end
