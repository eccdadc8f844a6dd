SOAVE-STIM drift and DC-loop dumps in the held core, for the model

.include ../spice/soave_stim.spice

* Hold at index 32 and run two DC-loop cycles from time zero
.include held_core.inc
.param loop_running=1

* The blocks of soave_stim_core with an ammeter in each pin on VG, as the
* drift bench has them. The array's pin on VG touches MIM plates only, so it
* carries no current at the operating point, and in a dump its capacitance
* only sets the loop's feedback factor. An 8.26 pF capacitor stands in for
* it, since the extracted array would triple the cost of the run.
Xclock CLK PD phi1 phi2 rstb pd_core pdb_core IBIAS VDDL VDD 0 clock_bias
Xdac VREF codeq0 codeq1 codeq2 codeq3 VDACQ VDACL pd_core pdb_core VDD 0 string_dac
Xintegrator inn_pin vg_integrator OUT VDACQ IBIAS park drive pd_core pdb_core VDD 0 integrator
Xloop OUT vg_loop VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd_core pdb_core VDD 0 dc_loop
Carray VG 0 8.26p
Vinn VG inn_pin 0
Vintegrator VG vg_integrator 0
Vloop VG vg_loop 0

* Give the held integrator a DC path for its operating point. Its time
* constant with CF, 8 ms, leaves the 9.4 us run alone.
Roperating VG OUT 1e9

* Push 144 fC into VG between the cycles. OUT falls by about 18 mV, so the
* second cycle samples an error some 20 mV below the first one's, which
* parts the loop gain alpha from the charge that the switches inject.
Iinject 0 VG pwl(0 0 4.05u 0 4.06u 1.44u 4.15u 1.44u 4.16u 0)

* Put time points at the ends of each averaged window. With steps of up to
* 100 ns a window of 150 ns may hold no point of its own, and the average
* then fails in some mismatch samples.
Vwindows windows 0 pwl(0 0 1.6u 0 1.75u 0 3.76u 0 4u 0 7u 0 7.15u 0 9.16u 0 9.4u 0)

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

* Read the drift at the transient's operating point, where both CUs track
* OUT and CT sits on VG, as the drift bench does without its array pin.
* Then read, for each cycle, each CU plate and VDACL as the plate's bottom
* switch opens, VDACL, OUT and VG during the share, and OUT from 0.8 us
* after the dump. VDACL moves by up to 1.3 mV between a sample and its
* share, since the tracking plates load it, so the fit takes the charge
* that each plate holds against VDACL and not its level alone.

* Take ngspice's own operating-point path, gmin stepping before source
* stepping. Source stepping alone took about 700 Newton iterations against
* 1,200, but failed in 2 of the 200 mismatch samples. Steps of up to 100 ns
* between the strobe edges read alpha within 0.1 % of 50 ns steps in 9 %
* fewer iterations.

.control
set num_threads=1
tran 2n 9.4u 0 100n

let inn_gate_pa = (i(Vinn)[0] - 2*v(inn_pin)[0]/1e12)*1e12
let cf_shunts = v(xintegrator.xcf1.1)[0] + v(xintegrator.xcf2.1)[0] + v(xintegrator.xcf3.1)[0] + v(xintegrator.xcf4.1)[0] + v(xintegrator.xcf5.1)[0] + v(xintegrator.xcf6.1)[0] + v(xintegrator.xcf7.1)[0] + v(xintegrator.xcf8.1)[0]
let park_switch_pa = (i(Vintegrator)[0] - v(vg_integrator)[0]/1e12 - cf_shunts/1e12)*1e12
let ct_shunts = v(xloop.transfer)[0] + v(xloop.xct1.1)[0] + v(xloop.xct2.1)[0]
let ct_switch_pa = (i(Vloop)[0] - v(vg_loop)[0]/1e12 - ct_shunts/1e12)*1e12
let leakage_pa = inn_gate_pa + park_switch_pa + ct_switch_pa
let hold_vg_v = v(VG)[0]
let hold_vdacq_v = v(VDACQ)[0]
let hold_vdacl_v = v(VDACL)[0]
echo "inn_gate_pa = $&inn_gate_pa"
echo "park_switch_pa = $&park_switch_pa"
echo "ct_switch_pa = $&ct_switch_pa"
echo "leakage_pa = $&leakage_pa"
echo "hold_vg_v = $&hold_vg_v"
echo "hold_vdacq_v = $&hold_vdacq_v"
echo "hold_vdacl_v = $&hold_vdacl_v"

meas tran top1_1_v find v(xloop.top1) at=0.395u
meas tran vdacl1_1_v find v(VDACL) at=0.395u
meas tran top2_1_v find v(xloop.top2) at=0.795u
meas tran vdacl2_1_v find v(VDACL) at=0.795u
meas tran share_vdacl_1_v avg v(VDACL) from=1.6u to=1.75u
meas tran before_1_v avg v(OUT) from=1.6u to=1.75u
meas tran vg_1_v avg v(VG) from=1.6u to=1.75u
meas tran after_1_v avg v(OUT) from=3.76u to=4u
meas tran top1_2_v find v(xloop.top1) at=5.795u
meas tran vdacl1_2_v find v(VDACL) at=5.795u
meas tran top2_2_v find v(xloop.top2) at=6.195u
meas tran vdacl2_2_v find v(VDACL) at=6.195u
meas tran share_vdacl_2_v avg v(VDACL) from=7u to=7.15u
meas tran before_2_v avg v(OUT) from=7u to=7.15u
meas tran vg_2_v avg v(VG) from=7u to=7.15u
meas tran after_2_v avg v(OUT) from=9.16u to=9.4u
print top1_1_v vdacl1_1_v top2_1_v vdacl2_1_v share_vdacl_1_v before_1_v vg_1_v after_1_v
print top1_2_v vdacl1_2_v top2_2_v vdacl2_2_v share_vdacl_2_v before_2_v vg_2_v after_2_v
.endc
.end
