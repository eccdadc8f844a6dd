SOAVE-STIM wake-up probe

.include corner.inc
.include soave_stim.spice
.include /work/main/benches/generator.inc
.param release=12u
.include /work/main/benches/step_guide_late.inc
.save v(OUT) v(xdut.park) v(xdut.drive) v(PD) v(xdut.xcore.VG) v(xdut.xcore.VDACQ)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 62u 0 100n uic
wrdata wake_probe.txt v(OUT) v(xdut.park) v(xdut.drive) v(PD) v(xdut.xcore.VG) v(xdut.xcore.VDACQ)
.endc
.end
