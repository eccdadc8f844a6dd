integrator class-AB clamp loops, load steps at the crest and the trough
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* Hold with OUT at the crest (CODE 15) and at the trough (CODE 0). At the crest
* MP carries the load and the CB path holds MN at its minimum; at the trough
* the CA path holds MP. A load step at 2 us moves each clamp: 4 uA at the
* crest, 20 uA at the trough, where the 28 uA load alone leaves MP above the
* CA threshold of about 5.6 uA.
vdd vdd 0 {vdd}
vtop top 0 0.35
vld ld 0 0.55
vlow low 0 0

.subckt held out vdacq vdd top ld shift=0 step=0
ibias vdd ibias 5u
xdut vg vg out vdacq ibias 0 vdd 0 vdd vdd 0 integrator
rload out ld 10k
cload out 0 100p
xarray top vg cap_cmim w=72.98u l=72.98u m=1
xct vg 0 cap_cmim w=51.59u l=51.59u m=1
rdc out ofs 1e8
vshift ofs vg dc {shift}
istep out 0 pwl(0 0 2u 0 2.01u {step})
.ends

vqc vdacq_crest 0 0.63
vqt vdacq_trough 0 0.48
xcrest_up out_cu vdacq_crest vdd top ld held shift=0.2 step=4u
xcrest_down out_cd vdacq_crest vdd top ld held shift=0.2 step=-4u
xtrough_up out_tu vdacq_trough vdd top ld held shift=-0.2 step=20u
xtrough_down out_td vdacq_trough vdd top ld held shift=-0.2 step=-20u

.control
set num_threads=1
save out_cu out_cd out_tu out_td xcrest_up.xdut.cb xcrest_down.xdut.cb xtrough_up.xdut.ca xtrough_down.xdut.ca
tran 2n 14u 0 5n

* crest up
meas tran crest_up_before find v(xcrest_up.xdut.cb) at=1.99u
meas tran crest_up_after find v(xcrest_up.xdut.cb) at=13.9u
meas tran crest_up_out_before find v(out_cu) at=1.99u
let crest_up_change = v(xcrest_up.xdut.cb) - crest_up_before
let crest_up_final = crest_up_after - crest_up_before
meas tran crest_up_high max crest_up_change from=2u to=14u
meas tran crest_up_low min crest_up_change from=2u to=14u
let crest_up_extremes = vector(2)
let crest_up_extremes[0] = abs(crest_up_high)
let crest_up_extremes[1] = abs(crest_up_low)
let crest_up_overshoot = vecmax(crest_up_extremes) - abs(crest_up_final)
let crest_up_deviation = abs(v(out_cu) - crest_up_out_before)
meas tran crest_up_out_peak max crest_up_deviation from=2u to=14u
let crest_up_error = abs(crest_up_change - crest_up_final)
meas tran crest_up_settle_at when crest_up_error=0.02*abs(crest_up_final) cross=last
let clamp_crest_up_mv = crest_up_final*1e3
let clamp_crest_up_overshoot_mv = crest_up_overshoot*1e3
let clamp_crest_up_settle_us = (crest_up_settle_at - 2u)*1e6
let out_crest_up_peak_mv = crest_up_out_peak*1e3
echo "clamp_crest_up_mv = $&clamp_crest_up_mv"
echo "clamp_crest_up_overshoot_mv = $&clamp_crest_up_overshoot_mv"
echo "clamp_crest_up_settle_us = $&clamp_crest_up_settle_us"
echo "out_crest_up_peak_mv = $&out_crest_up_peak_mv"

* crest down
meas tran crest_down_before find v(xcrest_down.xdut.cb) at=1.99u
meas tran crest_down_after find v(xcrest_down.xdut.cb) at=13.9u
meas tran crest_down_out_before find v(out_cd) at=1.99u
let crest_down_change = v(xcrest_down.xdut.cb) - crest_down_before
let crest_down_final = crest_down_after - crest_down_before
meas tran crest_down_high max crest_down_change from=2u to=14u
meas tran crest_down_low min crest_down_change from=2u to=14u
let crest_down_extremes = vector(2)
let crest_down_extremes[0] = abs(crest_down_high)
let crest_down_extremes[1] = abs(crest_down_low)
let crest_down_overshoot = vecmax(crest_down_extremes) - abs(crest_down_final)
let crest_down_deviation = abs(v(out_cd) - crest_down_out_before)
meas tran crest_down_out_peak max crest_down_deviation from=2u to=14u
let crest_down_error = abs(crest_down_change - crest_down_final)
meas tran crest_down_settle_at when crest_down_error=0.02*abs(crest_down_final) cross=last
let clamp_crest_down_mv = crest_down_final*1e3
let clamp_crest_down_overshoot_mv = crest_down_overshoot*1e3
let clamp_crest_down_settle_us = (crest_down_settle_at - 2u)*1e6
let out_crest_down_peak_mv = crest_down_out_peak*1e3
echo "clamp_crest_down_mv = $&clamp_crest_down_mv"
echo "clamp_crest_down_overshoot_mv = $&clamp_crest_down_overshoot_mv"
echo "clamp_crest_down_settle_us = $&clamp_crest_down_settle_us"
echo "out_crest_down_peak_mv = $&out_crest_down_peak_mv"

* trough up
meas tran trough_up_before find v(xtrough_up.xdut.ca) at=1.99u
meas tran trough_up_after find v(xtrough_up.xdut.ca) at=13.9u
meas tran trough_up_out_before find v(out_tu) at=1.99u
let trough_up_change = v(xtrough_up.xdut.ca) - trough_up_before
let trough_up_final = trough_up_after - trough_up_before
meas tran trough_up_high max trough_up_change from=2u to=14u
meas tran trough_up_low min trough_up_change from=2u to=14u
let trough_up_extremes = vector(2)
let trough_up_extremes[0] = abs(trough_up_high)
let trough_up_extremes[1] = abs(trough_up_low)
let trough_up_overshoot = vecmax(trough_up_extremes) - abs(trough_up_final)
let trough_up_deviation = abs(v(out_tu) - trough_up_out_before)
meas tran trough_up_out_peak max trough_up_deviation from=2u to=14u
let trough_up_error = abs(trough_up_change - trough_up_final)
meas tran trough_up_settle_at when trough_up_error=0.02*abs(trough_up_final) cross=last
let clamp_trough_up_mv = trough_up_final*1e3
let clamp_trough_up_overshoot_mv = trough_up_overshoot*1e3
let clamp_trough_up_settle_us = (trough_up_settle_at - 2u)*1e6
let out_trough_up_peak_mv = trough_up_out_peak*1e3
echo "clamp_trough_up_mv = $&clamp_trough_up_mv"
echo "clamp_trough_up_overshoot_mv = $&clamp_trough_up_overshoot_mv"
echo "clamp_trough_up_settle_us = $&clamp_trough_up_settle_us"
echo "out_trough_up_peak_mv = $&out_trough_up_peak_mv"

* trough down
meas tran trough_down_before find v(xtrough_down.xdut.ca) at=1.99u
meas tran trough_down_after find v(xtrough_down.xdut.ca) at=13.9u
meas tran trough_down_out_before find v(out_td) at=1.99u
let trough_down_change = v(xtrough_down.xdut.ca) - trough_down_before
let trough_down_final = trough_down_after - trough_down_before
meas tran trough_down_high max trough_down_change from=2u to=14u
meas tran trough_down_low min trough_down_change from=2u to=14u
let trough_down_extremes = vector(2)
let trough_down_extremes[0] = abs(trough_down_high)
let trough_down_extremes[1] = abs(trough_down_low)
let trough_down_overshoot = vecmax(trough_down_extremes) - abs(trough_down_final)
let trough_down_deviation = abs(v(out_td) - trough_down_out_before)
meas tran trough_down_out_peak max trough_down_deviation from=2u to=14u
let trough_down_error = abs(trough_down_change - trough_down_final)
meas tran trough_down_settle_at when trough_down_error=0.02*abs(trough_down_final) cross=last
let clamp_trough_down_mv = trough_down_final*1e3
let clamp_trough_down_overshoot_mv = trough_down_overshoot*1e3
let clamp_trough_down_settle_us = (trough_down_settle_at - 2u)*1e6
let out_trough_down_peak_mv = trough_down_out_peak*1e3
echo "clamp_trough_down_mv = $&clamp_trough_down_mv"
echo "clamp_trough_down_overshoot_mv = $&clamp_trough_down_overshoot_mv"
echo "clamp_trough_down_settle_us = $&clamp_trough_down_settle_us"
echo "out_trough_down_peak_mv = $&out_trough_down_peak_mv"
.endc
.end
