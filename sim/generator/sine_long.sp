SOAVE-STIM sine at a long step, whole generator

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Release power-down at 12 us. The run sets the step length with --at steps=4,
* which the report reads too.
.param release=12u
.include ../../benches/step_guide_long.inc

.save v(OUT) v(xdut.park)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 480 us, one period of 512 clocks after park at N = 4
tran 20n 480u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
wrdata record.txt out park
.endc

.end
