SOAVE-STIM clock cost, whole generator over 20 stepping clocks

.include corner.inc

* Sign-off simulator settings
.options reltol=1e-3 method=trap xtrtol=14
.include ../../../build/netlist/array_switch.spice
.include ../../../build/netlist/integrator.spice
.include ../../../build/netlist/dc_loop.spice
.include ../../../build/netlist/string_dac.spice
.include ../../../build/netlist/clock_bias.spice
.include ../../../spice/sine_array.spice
.include soave_stim.spice
.include ../../../benches/generator.inc

* Release power-down at 12 us, as the sine bench does
.param release=12u
.include ../../../benches/step_guide_late.inc

.save v(OUT)

* Count Newton iterations and CPU seconds over 20 clocks of stepping, from
* 80 us. Both counts are cumulative, so the cost of the 20 clocks is the
* difference of the two prints.
.control
set num_threads=1
stop when time > 80u
tran 20n 100u 0 100n uic
rusage traniter
rusage trantime
print time[length(time)-1]
delete all
stop when time > 95.625u
resume
rusage traniter
rusage trantime
print time[length(time)-1]
delete all
.endc

.end
