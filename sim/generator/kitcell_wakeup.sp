SOAVE-STIM wake-up with the sequencer as kit cells behind its header

.include kitcell_generator.inc

* Release power-down at 12 us, after the power-on reset of the supply ramp
* has ended at every corner, as the wakeup bench does
.param release=12u
.include ../../benches/step_guide_late.inc

* Integrate with gear at reltol 1e-4, allow 100 Newton iterations a time
* point, shunt every node with 1 TOhm and solve with KLU. Runs at ss_cold
* still stop with 'timestep too small', at the same moments with gear or
* trapezoidal steps and with KLU or SPARSE. ngspice names VREF only because
* it is the first node that no source sets. clock_bias with the kit cells
* alone stops the same way (sim/clock_bias/kitcell_edge.sp).
.options method=gear klu reltol=1e-4 itl4=100 rshunt=1e12

.save v(OUT) v(xdut.park) v(PD) v(xdut.VDDL) v(xdut.rstb) v(xdut.drive)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 224u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
let vddl = v(xdut.VDDL)
let rstb = v(xdut.rstb)
let drive = v(xdut.drive)
wrdata record.txt out park pd vddl rstb drive
.endc

.end
