SOAVE-STIM wake-up with the integrator's output stage saved

.include ../../spice/soave_stim.spice
.include ../../benches/generator.inc

* Same stimulus as the wake-up bench: PD release at 12 us
.param release=12u
.include ../../benches/step_guide_late.inc

.save v(OUT) v(xdut.park) v(PD)
.save v(xdut.drive) v(xdut.xcore.xintegrator.x) v(xdut.xcore.xintegrator.gn)
.save v(xdut.xcore.xintegrator.nk) v(xdut.xcore.xintegrator.run) v(xdut.xcore.xintegrator.dn)
.save v(xdut.xcore.xintegrator.dp) v(xdut.xcore.vg) v(xdut.xcore.xintegrator.mid)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 224u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
let drive = v(xdut.drive)
let x = v(xdut.xcore.xintegrator.x)
let gn = v(xdut.xcore.xintegrator.gn)
let nk = v(xdut.xcore.xintegrator.nk)
let run = v(xdut.xcore.xintegrator.run)
let dn = v(xdut.xcore.xintegrator.dn)
let dp = v(xdut.xcore.xintegrator.dp)
let vg = v(xdut.xcore.vg)
let mid = v(xdut.xcore.xintegrator.mid)
wrdata record.txt out park pd
wrdata nodes.txt out park drive x gn nk run dn dp vg mid
.endc

.end
