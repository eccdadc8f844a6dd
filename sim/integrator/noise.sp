integrator input-referred noise in hold
.include setup.spice
.include ../../../../build/netlist/integrator.spice

* supplies, bias and logic
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias 5u
vpark park 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vq vdacq 0 0.55

* probe source in series with INN, so its transfer refers OUT noise to the input
xdut inn vg out vdacq ibias park pdb pd pdb vdd 0 integrator
vprobe inn vg dc 0 ac 1

* full load, array and transfer capacitor on VG
rload out ld 10k
vld ld 0 0.55
cload out 0 100p
xarray top vg cap_cmim w=72.98u l=72.98u m=1
vtop top 0 0.35
xct vg 0 cap_cmim w=51.59u l=51.59u m=1

* Stand in for the DC loop with a noiseless 50 MOhm from OUT to VG. Its
* corner near 400 Hz matches one correction of alpha = 0.25 per period.
gdc vg out vg out 2e-8

.control
set num_threads=1
noise v(out) vprobe dec 20 10 100k
let noise_uvrms = inoise_total*1e6
print noise_uvrms
setplot noise1
* 20 points a decade from 10 Hz: index 40 is 1 kHz and index 80 is 100 kHz
let density_1khz_nv = inoise_spectrum[40]*1e9
let density_100khz_nv = inoise_spectrum[80]*1e9
let check_1khz = frequency[40]
let check_100khz = frequency[80]
print density_1khz_nv density_100khz_nv check_1khz check_100khz
.endc
.end
