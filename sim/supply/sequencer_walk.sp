* SOAVE-STIM sequencer supply current while the array walks

.include ../../benches/sequencer_load.inc

.save i(Vddl) sel13 sel20

* Average over 8 clocks of the wake-up park, from clock 40, where the array
* walks one cell a clock as it steps at N = 1
.control
set num_threads=1
tran 1n 37.5u 0 100n uic
meas tran sequencer_a avg i(Vddl) from=31.25u to=37.5u
meas tran sel13_rise when v(sel13)=0.6 rise=1
meas tran sel20_rise when v(sel20)=0.6 rise=1
let sequencer_ua = -sequencer_a * 1e6
let walked = (sel20_rise - sel13_rise) / 781.25n
print sequencer_ua walked
.endc

.end
