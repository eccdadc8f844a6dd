integrator loop gain in hold, share and park, at the trough, the mean and the crest
* Each state is built twice, once for the voltage and once for the current
* injection of a Tian probe between VG and INN, so one AC run gives every state.

.param rload=10k cload=100p vlow=0.35

* supplies and references
vdd vdd 0 {vdd}
vtop top 0 {vlow}
vld ld 0 {0.55 + 0}
vhigh high 0 {vdd}
vzero low 0 0

* VDACQ at CODE 0, 7 and 15
vdacq_trough vdacq_trough 0 {0.48 + 0}
vdacq_mid vdacq_mid 0 {0.55 + 0}
vdacq_crest vdacq_crest 0 {0.63 + 0}

* integrator with its load, the array on VG and a 5 uA bias
.subckt state inn vg out vdacq park vdd top ld shift=0
ibias vdd ibias 5u
xdut inn vg out vdacq ibias park vdd 0 vdd vdd 0 integrator
rload out ld {rload}
cload out 0 {cload}
xarray1 top vg cap_cmim w=25.77u l=25.77u m=1
xarray2 top vg cap_cmim w=25.77u l=25.77u m=1
xarray3 top vg cap_cmim w=25.77u l=25.77u m=1
xarray4 top vg cap_cmim w=25.77u l=25.77u m=1
xarray5 top vg cap_cmim w=25.77u l=25.77u m=1
xarray6 top vg cap_cmim w=25.77u l=25.77u m=1
xarray7 top vg cap_cmim w=25.77u l=25.77u m=1
xarray8 top vg cap_cmim w=25.77u l=25.77u m=1
* Stand in for the DC loop, which holds the mean but is open above a few
* hertz. The shift source sets OUT at the crest or trough, as the charge on
* CF does while the sine runs, and draws about 28 uA through the load there.
rdc out ofs 1e8
vshift ofs vg dc {shift}
.ends

* transfer capacitor CT, 2 x 2 pF
.subckt transfer vg
xct1 vg 0 cap_cmim w=36.46u l=36.46u m=1
xct2 vg 0 cap_cmim w=36.46u l=36.46u m=1
.ends

* hold at the trough: park open, CT on VG, OUT at 0.28 V
xhold_trough_v inn_hold_trough_v vg_hold_trough_v out_hold_trough_v vdacq_trough low vdd top ld state shift=-0.2
xhold_trough_vct vg_hold_trough_v transfer
vinj_hold_trough_v inn_hold_trough_v vg_hold_trough_v dc 0 ac 1
xhold_trough_i inn_hold_trough_i vg_hold_trough_i out_hold_trough_i vdacq_trough low vdd top ld state shift=-0.2
xhold_trough_ict vg_hold_trough_i transfer
vinj_hold_trough_i inn_hold_trough_i vg_hold_trough_i dc 0 ac 0
iinj_hold_trough_i 0 vg_hold_trough_i dc 0 ac 1

* share at the trough: park open, CT off VG, OUT at 0.28 V
xshare_trough_v inn_share_trough_v vg_share_trough_v out_share_trough_v vdacq_trough low vdd top ld state shift=-0.2
vinj_share_trough_v inn_share_trough_v vg_share_trough_v dc 0 ac 1
xshare_trough_i inn_share_trough_i vg_share_trough_i out_share_trough_i vdacq_trough low vdd top ld state shift=-0.2
vinj_share_trough_i inn_share_trough_i vg_share_trough_i dc 0 ac 0
iinj_share_trough_i 0 vg_share_trough_i dc 0 ac 1

* park at the trough: park closed, CT on VG, OUT at VDACQ
xpark_trough_v inn_park_trough_v vg_park_trough_v out_park_trough_v vdacq_trough high vdd top ld state shift=0
xpark_trough_vct vg_park_trough_v transfer
vinj_park_trough_v inn_park_trough_v vg_park_trough_v dc 0 ac 1
xpark_trough_i inn_park_trough_i vg_park_trough_i out_park_trough_i vdacq_trough high vdd top ld state shift=0
xpark_trough_ict vg_park_trough_i transfer
vinj_park_trough_i inn_park_trough_i vg_park_trough_i dc 0 ac 0
iinj_park_trough_i 0 vg_park_trough_i dc 0 ac 1

* hold at the mid: park open, CT on VG, OUT at 0.55 V
xhold_mid_v inn_hold_mid_v vg_hold_mid_v out_hold_mid_v vdacq_mid low vdd top ld state shift=0.0
xhold_mid_vct vg_hold_mid_v transfer
vinj_hold_mid_v inn_hold_mid_v vg_hold_mid_v dc 0 ac 1
xhold_mid_i inn_hold_mid_i vg_hold_mid_i out_hold_mid_i vdacq_mid low vdd top ld state shift=0.0
xhold_mid_ict vg_hold_mid_i transfer
vinj_hold_mid_i inn_hold_mid_i vg_hold_mid_i dc 0 ac 0
iinj_hold_mid_i 0 vg_hold_mid_i dc 0 ac 1

* share at the mid: park open, CT off VG, OUT at 0.55 V
xshare_mid_v inn_share_mid_v vg_share_mid_v out_share_mid_v vdacq_mid low vdd top ld state shift=0.0
vinj_share_mid_v inn_share_mid_v vg_share_mid_v dc 0 ac 1
xshare_mid_i inn_share_mid_i vg_share_mid_i out_share_mid_i vdacq_mid low vdd top ld state shift=0.0
vinj_share_mid_i inn_share_mid_i vg_share_mid_i dc 0 ac 0
iinj_share_mid_i 0 vg_share_mid_i dc 0 ac 1

* park at the mid: park closed, CT on VG, OUT at VDACQ
xpark_mid_v inn_park_mid_v vg_park_mid_v out_park_mid_v vdacq_mid high vdd top ld state shift=0
xpark_mid_vct vg_park_mid_v transfer
vinj_park_mid_v inn_park_mid_v vg_park_mid_v dc 0 ac 1
xpark_mid_i inn_park_mid_i vg_park_mid_i out_park_mid_i vdacq_mid high vdd top ld state shift=0
xpark_mid_ict vg_park_mid_i transfer
vinj_park_mid_i inn_park_mid_i vg_park_mid_i dc 0 ac 0
iinj_park_mid_i 0 vg_park_mid_i dc 0 ac 1

* hold at the crest: park open, CT on VG, OUT at 0.83 V
xhold_crest_v inn_hold_crest_v vg_hold_crest_v out_hold_crest_v vdacq_crest low vdd top ld state shift=0.2
xhold_crest_vct vg_hold_crest_v transfer
vinj_hold_crest_v inn_hold_crest_v vg_hold_crest_v dc 0 ac 1
xhold_crest_i inn_hold_crest_i vg_hold_crest_i out_hold_crest_i vdacq_crest low vdd top ld state shift=0.2
xhold_crest_ict vg_hold_crest_i transfer
vinj_hold_crest_i inn_hold_crest_i vg_hold_crest_i dc 0 ac 0
iinj_hold_crest_i 0 vg_hold_crest_i dc 0 ac 1

* share at the crest: park open, CT off VG, OUT at 0.83 V
xshare_crest_v inn_share_crest_v vg_share_crest_v out_share_crest_v vdacq_crest low vdd top ld state shift=0.2
vinj_share_crest_v inn_share_crest_v vg_share_crest_v dc 0 ac 1
xshare_crest_i inn_share_crest_i vg_share_crest_i out_share_crest_i vdacq_crest low vdd top ld state shift=0.2
vinj_share_crest_i inn_share_crest_i vg_share_crest_i dc 0 ac 0
iinj_share_crest_i 0 vg_share_crest_i dc 0 ac 1

* park at the crest: park closed, CT on VG, OUT at VDACQ
xpark_crest_v inn_park_crest_v vg_park_crest_v out_park_crest_v vdacq_crest high vdd top ld state shift=0
xpark_crest_vct vg_park_crest_v transfer
vinj_park_crest_v inn_park_crest_v vg_park_crest_v dc 0 ac 1
xpark_crest_i inn_park_crest_i vg_park_crest_i out_park_crest_i vdacq_crest high vdd top ld state shift=0
xpark_crest_ict vg_park_crest_i transfer
vinj_park_crest_i inn_park_crest_i vg_park_crest_i dc 0 ac 0
iinj_park_crest_i 0 vg_park_crest_i dc 0 ac 1

.control
set num_threads=1
save out_hold_mid_v out_hold_trough_v out_hold_crest_v out_park_trough_v out_park_crest_v vg_hold_trough_v inn_hold_trough_v vinj_hold_trough_i#branch vg_share_trough_v inn_share_trough_v vinj_share_trough_i#branch vg_park_trough_v inn_park_trough_v vinj_park_trough_i#branch vg_hold_mid_v inn_hold_mid_v vinj_hold_mid_i#branch vg_share_mid_v inn_share_mid_v vinj_share_mid_i#branch vg_park_mid_v inn_park_mid_v vinj_park_mid_i#branch vg_hold_crest_v inn_hold_crest_v vinj_hold_crest_i#branch vg_share_crest_v inn_share_crest_v vinj_share_crest_i#branch vg_park_crest_v inn_park_crest_v vinj_park_crest_i#branch
op

* OUT at each level, from the operating point
let level_hold_trough = v(out_hold_trough_v)
echo "out_hold_trough_v = $&level_hold_trough"
let level_hold_crest = v(out_hold_crest_v)
echo "out_hold_crest_v = $&level_hold_crest"
let level_park_trough = v(out_park_trough_v)
echo "out_park_trough_v = $&level_park_trough"
let level_park_crest = v(out_park_crest_v)
echo "out_park_crest_v = $&level_park_crest"
ac dec 40 1 100meg

* combine the voltage and current injections
let v_hold_trough = -v(vg_hold_trough_v)/v(inn_hold_trough_v)
let i_hold_trough = (1 + i(vinj_hold_trough_i))/(-i(vinj_hold_trough_i))
let t_hold_trough = (v_hold_trough*i_hold_trough - 1)/(v_hold_trough + i_hold_trough + 2)
let v_share_trough = -v(vg_share_trough_v)/v(inn_share_trough_v)
let i_share_trough = (1 + i(vinj_share_trough_i))/(-i(vinj_share_trough_i))
let t_share_trough = (v_share_trough*i_share_trough - 1)/(v_share_trough + i_share_trough + 2)
let v_park_trough = -v(vg_park_trough_v)/v(inn_park_trough_v)
let i_park_trough = (1 + i(vinj_park_trough_i))/(-i(vinj_park_trough_i))
let t_park_trough = (v_park_trough*i_park_trough - 1)/(v_park_trough + i_park_trough + 2)
let v_hold_mid = -v(vg_hold_mid_v)/v(inn_hold_mid_v)
let i_hold_mid = (1 + i(vinj_hold_mid_i))/(-i(vinj_hold_mid_i))
let t_hold_mid = (v_hold_mid*i_hold_mid - 1)/(v_hold_mid + i_hold_mid + 2)
let v_share_mid = -v(vg_share_mid_v)/v(inn_share_mid_v)
let i_share_mid = (1 + i(vinj_share_mid_i))/(-i(vinj_share_mid_i))
let t_share_mid = (v_share_mid*i_share_mid - 1)/(v_share_mid + i_share_mid + 2)
let v_park_mid = -v(vg_park_mid_v)/v(inn_park_mid_v)
let i_park_mid = (1 + i(vinj_park_mid_i))/(-i(vinj_park_mid_i))
let t_park_mid = (v_park_mid*i_park_mid - 1)/(v_park_mid + i_park_mid + 2)
let v_hold_crest = -v(vg_hold_crest_v)/v(inn_hold_crest_v)
let i_hold_crest = (1 + i(vinj_hold_crest_i))/(-i(vinj_hold_crest_i))
let t_hold_crest = (v_hold_crest*i_hold_crest - 1)/(v_hold_crest + i_hold_crest + 2)
let v_share_crest = -v(vg_share_crest_v)/v(inn_share_crest_v)
let i_share_crest = (1 + i(vinj_share_crest_i))/(-i(vinj_share_crest_i))
let t_share_crest = (v_share_crest*i_share_crest - 1)/(v_share_crest + i_share_crest + 2)
let v_park_crest = -v(vg_park_crest_v)/v(inn_park_crest_v)
let i_park_crest = (1 + i(vinj_park_crest_i))/(-i(vinj_park_crest_i))
let t_park_crest = (v_park_crest*i_park_crest - 1)/(v_park_crest + i_park_crest + 2)

* magnitude and continuous phase
let mag_hold_trough = db(t_hold_trough)
let phase_hold_trough = 180/pi*cph(t_hold_trough)
let mag_share_trough = db(t_share_trough)
let phase_share_trough = 180/pi*cph(t_share_trough)
let mag_park_trough = db(t_park_trough)
let phase_park_trough = 180/pi*cph(t_park_trough)
let mag_hold_mid = db(t_hold_mid)
let phase_hold_mid = 180/pi*cph(t_hold_mid)
let mag_share_mid = db(t_share_mid)
let phase_share_mid = 180/pi*cph(t_share_mid)
let mag_park_mid = db(t_park_mid)
let phase_park_mid = 180/pi*cph(t_park_mid)
let mag_hold_crest = db(t_hold_crest)
let phase_hold_crest = 180/pi*cph(t_hold_crest)
let mag_share_crest = db(t_share_crest)
let phase_share_crest = 180/pi*cph(t_share_crest)
let mag_park_crest = db(t_park_crest)
let phase_park_crest = 180/pi*cph(t_park_crest)

* crossover and phase there
meas ac crossover_hold_trough_hz when mag_hold_trough=0 fall=1
meas ac phase_hold_trough_deg find phase_hold_trough at=crossover_hold_trough_hz
meas ac crossover_share_trough_hz when mag_share_trough=0 fall=1
meas ac phase_share_trough_deg find phase_share_trough at=crossover_share_trough_hz
meas ac crossover_park_trough_hz when mag_park_trough=0 fall=1
meas ac phase_park_trough_deg find phase_park_trough at=crossover_park_trough_hz
meas ac crossover_hold_mid_hz when mag_hold_mid=0 fall=1
meas ac phase_hold_mid_deg find phase_hold_mid at=crossover_hold_mid_hz
meas ac crossover_share_mid_hz when mag_share_mid=0 fall=1
meas ac phase_share_mid_deg find phase_share_mid at=crossover_share_mid_hz
meas ac crossover_park_mid_hz when mag_park_mid=0 fall=1
meas ac phase_park_mid_deg find phase_park_mid at=crossover_park_mid_hz
meas ac crossover_hold_crest_hz when mag_hold_crest=0 fall=1
meas ac phase_hold_crest_deg find phase_hold_crest at=crossover_hold_crest_hz
meas ac crossover_share_crest_hz when mag_share_crest=0 fall=1
meas ac phase_share_crest_deg find phase_share_crest at=crossover_share_crest_hz
meas ac crossover_park_crest_hz when mag_park_crest=0 fall=1
meas ac phase_park_crest_deg find phase_park_crest at=crossover_park_crest_hz

* open-loop gain of the loaded OTA at 1 Hz, at the mean
let open_loop = db(-v(out_hold_mid_v)/v(inn_hold_mid_v))
meas ac open_loop_db find open_loop at=1

* margins, each state and level, then the worst
let pm_hold_trough_deg = 180 + phase_hold_trough_deg
let ugf_hold_trough_mhz = crossover_hold_trough_hz/1e6
let pm_share_trough_deg = 180 + phase_share_trough_deg
let ugf_share_trough_mhz = crossover_share_trough_hz/1e6
let pm_park_trough_deg = 180 + phase_park_trough_deg
let ugf_park_trough_mhz = crossover_park_trough_hz/1e6
let pm_hold_mid_deg = 180 + phase_hold_mid_deg
let ugf_hold_mid_mhz = crossover_hold_mid_hz/1e6
let pm_share_mid_deg = 180 + phase_share_mid_deg
let ugf_share_mid_mhz = crossover_share_mid_hz/1e6
let pm_park_mid_deg = 180 + phase_park_mid_deg
let ugf_park_mid_mhz = crossover_park_mid_hz/1e6
let pm_hold_crest_deg = 180 + phase_hold_crest_deg
let ugf_hold_crest_mhz = crossover_hold_crest_hz/1e6
let pm_share_crest_deg = 180 + phase_share_crest_deg
let ugf_share_crest_mhz = crossover_share_crest_hz/1e6
let pm_park_crest_deg = 180 + phase_park_crest_deg
let ugf_park_crest_mhz = crossover_park_crest_hz/1e6
let margins = vector(9)
let margins[0] = pm_hold_trough_deg
let margins[1] = pm_share_trough_deg
let margins[2] = pm_park_trough_deg
let margins[3] = pm_hold_mid_deg
let margins[4] = pm_share_mid_deg
let margins[5] = pm_park_mid_deg
let margins[6] = pm_hold_crest_deg
let margins[7] = pm_share_crest_deg
let margins[8] = pm_park_crest_deg
let pm_deg = vecmin(margins)
let hold_margins = vector(3)
let hold_margins[0] = pm_hold_trough_deg
let hold_margins[1] = pm_hold_mid_deg
let hold_margins[2] = pm_hold_crest_deg
let pm_hold_deg = vecmin(hold_margins)
let share_margins = vector(3)
let share_margins[0] = pm_share_trough_deg
let share_margins[1] = pm_share_mid_deg
let share_margins[2] = pm_share_crest_deg
let pm_share_deg = vecmin(share_margins)
let park_margins = vector(3)
let park_margins[0] = pm_park_trough_deg
let park_margins[1] = pm_park_mid_deg
let park_margins[2] = pm_park_crest_deg
let pm_park_deg = vecmin(park_margins)
let gain_db = open_loop_db

* Write the loop gain at the mean in hold for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mag_hold_mid phase_hold_mid
echo "pm_deg = $&pm_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_share_deg = $&pm_share_deg"
echo "pm_park_deg = $&pm_park_deg"
echo "pm_hold_trough_deg = $&pm_hold_trough_deg"
echo "pm_share_trough_deg = $&pm_share_trough_deg"
echo "pm_park_trough_deg = $&pm_park_trough_deg"
echo "pm_hold_mid_deg = $&pm_hold_mid_deg"
echo "pm_share_mid_deg = $&pm_share_mid_deg"
echo "pm_park_mid_deg = $&pm_park_mid_deg"
echo "pm_hold_crest_deg = $&pm_hold_crest_deg"
echo "pm_share_crest_deg = $&pm_share_crest_deg"
echo "pm_park_crest_deg = $&pm_park_crest_deg"
echo "ugf_hold_trough_mhz = $&ugf_hold_trough_mhz"
echo "ugf_share_trough_mhz = $&ugf_share_trough_mhz"
echo "ugf_park_trough_mhz = $&ugf_park_trough_mhz"
echo "ugf_hold_mid_mhz = $&ugf_hold_mid_mhz"
echo "ugf_share_mid_mhz = $&ugf_share_mid_mhz"
echo "ugf_park_mid_mhz = $&ugf_park_mid_mhz"
echo "ugf_hold_crest_mhz = $&ugf_hold_crest_mhz"
echo "ugf_share_crest_mhz = $&ugf_share_crest_mhz"
echo "ugf_park_crest_mhz = $&ugf_park_crest_mhz"
echo "gain_db = $&gain_db"
.endc
.end
