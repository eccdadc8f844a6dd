SOAVE-STIM mean, whole generator across two DC-loop corrections

.include ../spice/soave_stim.spice
.include generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner and in every sample
.param release=12u
.include step_guide_late.inc

* Push 80 fC into VG at 76 us, after park has ended in every sample, so that
* the first correction acts on an error of about 10 mV. The two corrections
* that follow give the loop gain alpha of this sample, and with it the mean
* that the loop settles to, which does not depend on the charge.
Iinject 0 xdut.xcore.VG pwl(0 0 76u 0 76.01u 200n 76.4u 200n 76.41u 0)
Vinject inject 0 pwl(0 0 76u 0 76.01u {vdd} 76.4u {vdd} 76.41u 0)

.save v(OUT) v(xdut.park) v(xdut.share) v(inject)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 330 us. The record needs 32 steps past the second dump, which comes
* 290 steps after park, and park ends near 64 us.
tran 20n 330u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let share = v(xdut.share)
let inject = v(inject)
wrdata record.txt out park share inject
.endc

.end
