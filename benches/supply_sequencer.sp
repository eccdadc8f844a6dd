* SOAVE-STIM sequencer supply current

.include sequencer_load.inc

.save i(Vddl) codeq3

* Average over 4 clocks of the wake-up while OUT is still undriven, from
* clock 8, once the sequencer has loaded N and CODE. Every flop's clock pin
* and the clock buffers switch there as in generation, and one counter
* counts. The kit cells take about 1.3 us of simulated time a minute, so
* the clocks of the wake-up park, where the array walks as it steps at
* N = 1, are left to the design run supply_walk.
.control
set num_threads=1
tran 1n 9.375u 0 100n uic
meas tran sequencer_a avg i(Vddl) from=6.25u to=9.375u
meas tran code_loaded when v(codeq3)=0.6 rise=1
let sequencer_ua = -sequencer_a * 1e6
let code_loaded_us = code_loaded * 1e6
print sequencer_ua code_loaded_us
.endc

.end
