dc_loop power-down current
* Run with sim/run.sh dc_loop powerdown.sp ff_hot
.include corner.inc
.global sub!
.include ../../../build/netlist/dc_loop.spice
.options reltol=1e-4 method=gear

* Supply through a probe, DAC string off, OUT and VG floating
vdd VDD 0 {vdd}
vsub sub! 0 0
vdacl VDACL 0 0
rout OUT 0 1meg
rvg VG 0 1meg

* Power-down asserted, logic inputs left floating at mid-supply
vpd pd 0 {vdd}
vpdb pdb 0 0
vfloat float 0 {vdd / 2}
rtrk1 float trk1 10meg
rtrk2 float trk2 10meg
rshare float share 10meg
rtrk1_late float trk1_late 10meg
rtrk2_late float trk2_late 10meg
rshare_late float share_late 10meg
rshare_done float share_done 10meg
xloop OUT VG VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd pdb VDD 0 dc_loop

.tran 10n 20u
.control
set num_threads=1
run
meas tran supply_na avg i(vdd) from=10u to=20u
let supply = -supply_na * 1e9
echo "powerdown: VDD current $&supply nA"
meas tran inputs_max max v(trk1) from=10u to=20u
meas tran ct_gate find v(xloop.ct_on) at=20u
meas tran share_gate find v(xloop.share_on) at=20u
meas tran rest_gate find v(xloop.rest_on) at=20u
meas tran track_gate find v(trk1_late) at=20u
.endc
.end
