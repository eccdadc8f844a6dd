SOAVE-STIM CODE step, whole generator from park through a CODE park

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Release power-down at 12 us and change CODE at 140 us. The sequencer applies
* it at the next mean crossing, p = 32 near 164 us, under an 8-clock park.
.param release=12u code_time=140u
.include ../../benches/step_guide_late.inc

.save v(OUT) v(xdut.park)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 280 us, a whole period after the CODE park
tran 20n 280u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
wrdata record.txt out park
.endc

.end
