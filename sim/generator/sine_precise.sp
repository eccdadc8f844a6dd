SOAVE-STIM sine at reltol 1e-4, whole generator from power-down release and park

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Release power-down at 2 us, while the power-on reset still holds
.param release=2u
.include ../../benches/step_guide.inc

* Tighten the tolerance tenfold against the sign-off's setting. This line
* comes after the sign-off's own options, so ngspice takes it.
.options reltol=1e-4

.save v(OUT) v(xdut.park)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 175u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
wrdata record.txt out park
.endc

.end
