SOAVE-STIM wake-up after a power-down pulse during tracking, whole generator

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Release power-down at 12 us, then pulse it for 10 us from 126 us, near
* p = 120 of the first period, while both CUs hold samples of this run
.param release=12u pd_pulse_at=126u pd_pulse_length=10u
.include ../../benches/step_guide_pulsed.inc

.save v(OUT) v(xdut.park) v(PD)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 350u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
wrdata record.txt out park pd
.endc

.end
