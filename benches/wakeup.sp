SOAVE-STIM wake-up, whole generator from power-down release

.include ../spice/soave_stim.spice
.include generator.inc

.save v(OUT) v(xdut.park) v(PD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 214u 0 20n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
wrdata record.txt out park pd
.endc

.end
