SOAVE-STIM sine at reltol 1e-5, whole generator from power-down release and park

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner and in every sample
.param release=12u
.include ../../benches/step_guide_sine.inc

* Tighten the tolerance a hundredfold against the sign-off's setting, to
* tell a drift of the output from the simulator's error. This line comes
* after the sign-off's own options, so ngspice takes it.
.options reltol=1e-5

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
