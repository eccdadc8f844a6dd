SOAVE-STIM clock cost, whole generator over 20 stepping clocks


.include corner.inc
.include soave_stim.spice
.include ../../run/generator_sine.inc

* Release power-down at 2 us, as the sine bench does
.param release=2u
.include /work/main/benches/step_guide.inc

.save v(OUT)

* Count Newton iterations over 20 clocks of stepping, from 40 us
.control
set num_threads=1
stop when time > 70u
tran 20n 90u 0 100n uic
rusage traniter
let start_iterations = 0
print time[length(time)-1]
delete all
stop when time > 85.625u
resume
rusage traniter
print time[length(time)-1]
delete all
.endc

.end
