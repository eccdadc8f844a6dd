integrator input offset, one mismatch sample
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

* unity feedback at DC through a noiseless 50 MOhm, full load
xdut vg vg out vdacq ibias park pdb pd pdb vdd 0 integrator
gdc vg out vg out 2e-8
rload out ld 10k
vld ld 0 0.55
cload out 0 100p

.control
set num_threads=1
op
let offset_mv = (v(vg) - v(vdacq))*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
