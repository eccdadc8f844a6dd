integrator loop gain in hold, share and park
* Each state is built twice, once for the voltage and once for the current
* injection of a Tian probe between VG and INN, so one AC run gives all six.

.param rload=10k cload=100p vmid=0.55 vlow=0.35

* supplies and references
vdd vdd 0 {vdd}
vdacq vdacq 0 {vmid}
vtop top 0 {vlow}
vld ld 0 {vmid}
vhigh high 0 {vdd}
vzero low 0 0

* integrator with its load, the array on VG and a 5 uA bias
.subckt state inn vg out vdacq park vdd top ld
ibias vdd ibias 5u
xdut inn vg out vdacq ibias park 0 vdd vdd 0 integrator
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
* Stand in for the DC loop, which holds the mean but is open above a few hertz
rdc out vg 1e8
.ends

* transfer capacitor CT, 2 x 2 pF
.subckt transfer vg
xct1 vg 0 cap_cmim w=36.46u l=36.46u m=1
xct2 vg 0 cap_cmim w=36.46u l=36.46u m=1
.ends

* hold: park open, CT on VG
xholdv innhv vghv outhv vdacq low vdd top ld state
xctholdv vghv transfer
vinjhv innhv vghv dc 0 ac 1
xholdi innhi vghi outhi vdacq low vdd top ld state
xctholdi vghi transfer
vinjhi innhi vghi dc 0 ac 0
iinjhi 0 vghi dc 0 ac 1

* share: park open, CT off VG
xsharev innsv vgsv outsv vdacq low vdd top ld state
vinjsv innsv vgsv dc 0 ac 1
xsharei innsi vgsi outsi vdacq low vdd top ld state
vinjsi innsi vgsi dc 0 ac 0
iinjsi 0 vgsi dc 0 ac 1

* park: park closed, CT on VG
xparkv innpv vgpv outpv vdacq high vdd top ld state
xctparkv vgpv transfer
vinjpv innpv vgpv dc 0 ac 1
xparki innpi vgpi outpi vdacq high vdd top ld state
xctparki vgpi transfer
vinjpi innpi vgpi dc 0 ac 0
iinjpi 0 vgpi dc 0 ac 1

.control
set num_threads=1
save outhv vghv innhv vgsv innsv vgpv innpv vinjhi#branch vinjsi#branch vinjpi#branch
ac dec 40 1 100meg

* combine the voltage and current injections
let vhold = -v(vghv)/v(innhv)
let ihold = (1 + i(vinjhi))/(-i(vinjhi))
let thold = (vhold*ihold - 1)/(vhold + ihold + 2)
let vshare = -v(vgsv)/v(innsv)
let ishare = (1 + i(vinjsi))/(-i(vinjsi))
let tshare = (vshare*ishare - 1)/(vshare + ishare + 2)
let vpark = -v(vgpv)/v(innpv)
let ipark = (1 + i(vinjpi))/(-i(vinjpi))
let tpark = (vpark*ipark - 1)/(vpark + ipark + 2)

* magnitude and continuous phase
let mag_hold = db(thold)
let mag_share = db(tshare)
let mag_park = db(tpark)
let phase_hold = 180/pi*cph(thold)
let phase_share = 180/pi*cph(tshare)
let phase_park = 180/pi*cph(tpark)

* crossover and phase there
meas ac crossover_hold_hz when mag_hold=0 fall=1
meas ac crossover_share_hz when mag_share=0 fall=1
meas ac crossover_park_hz when mag_park=0 fall=1
meas ac phase_hold_deg find phase_hold at=crossover_hold_hz
meas ac phase_share_deg find phase_share at=crossover_share_hz
meas ac phase_park_deg find phase_park at=crossover_park_hz

* open-loop gain of the loaded OTA at 1 Hz
let open_loop = db(-v(outhv)/v(innhv))
meas ac open_loop_db find open_loop at=1

* figures
let pm_hold_deg = 180 + phase_hold_deg
let pm_share_deg = 180 + phase_share_deg
let pm_park_deg = 180 + phase_park_deg
let margins = vector(3)
let margins[0] = pm_hold_deg
let margins[1] = pm_share_deg
let margins[2] = pm_park_deg
let pm_deg = vecmin(margins)
let ugf_hold_mhz = crossover_hold_hz/1e6
let ugf_share_mhz = crossover_share_hz/1e6
let ugf_park_mhz = crossover_park_hz/1e6
let gain_db = open_loop_db
echo "pm_deg = $&pm_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_share_deg = $&pm_share_deg"
echo "pm_park_deg = $&pm_park_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_share_mhz = $&ugf_share_mhz"
echo "ugf_park_mhz = $&ugf_park_mhz"
echo "gain_db = $&gain_db"
.endc
.end
