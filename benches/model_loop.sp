SOAVE-STIM DC-loop capacitors, for the model

Vdd VDD 0 {vdd}

* Hold CT on VG with every CU switch open
Xhold out_hold vg_hold vdacl_hold 0 0 0 0 0 0 0 0 VDD VDD 0 dc_loop
Vout_hold out_hold 0 {0.55 + 0}
Vdacl_hold vdacl_hold 0 {0.55 + 0}
Vvg_hold vg_hold 0 dc {0.55 + 0} ac 1

* Share the CU top plates with CT's top plate, their bottom plates on VDACL
* and CT off VG. The transfer node is reached by its flattened name.
Xshare out_share vg_share vdacl_share 0 0 VDD 0 0 VDD 0 0 VDD VDD 0 dc_loop
Vout_share out_share 0 {0.55 + 0}
Vdacl_share vdacl_share 0 {0.55 + 0}
Vvg_share vg_share 0 {0.55 + 0}
Vtransfer xshare.transfer 0 dc {0.55 + 0} ac 1

* Tie the CU plates that hold their charge between open switches through
* 1 TOhm, as the noise bench does, so the operating point has a solution
.option rshunt=1e12

* Read CT seen from VG in hold, and CT with both CUs seen from the transfer
* node in share, at 100 kHz
.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2 * pi * 100k
let transfer_capacitance = -imag(i(vvg_hold)) / omega
let share_capacitance = -imag(i(vtransfer)) / omega
print transfer_capacitance
print share_capacitance
.endc
.end
