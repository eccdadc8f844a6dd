SOAVE-STIM wake-up and CODE step, whole generator from power-down release

.include ../spice/soave_stim.spice
.include generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner, so that the count starts at the release itself
.param release=12u

* Step CODE from 7 to 8 at 216 us, after the first DC-loop correction. The
* sequencer applies it at the mean crossing p = 32 near 264 us, under an
* 8-clock park, and the wake-up's figures end where that park begins.
.param code_next=8 code_time=216u
.include step_guide_late.inc

.save v(OUT) v(xdut.park) v(PD) v(CODE0) v(CODE1) v(CODE2) v(CODE3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 280 us, 8 clocks past the CODE park and a little more
tran 20n 280u 0 100n uic

* Weigh the CODE pins, each a code times the supply
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
let pins = v(CODE0) + 2 * v(CODE1) + 4 * v(CODE2) + 8 * v(CODE3)
wrdata record.txt out park pd pins
.endc

.end
