SOAVE-STIM drift of the held output, whole core

.include ../spice/soave_stim.spice

* Hold at index 32, CODE 7: park open, driving, CT on VG
.include held_core.inc

* The blocks of soave_stim_core, as spice/soave_stim.spice connects them, with
* an ammeter in each pin on VG
Xclock CLK PD phi1 phi2 rstb pd_core pdb_core IBIAS VDDL VDD 0 clock_bias
Xdac VREF codeq0 codeq1 codeq2 codeq3 VDACQ VDACL pd_core pdb_core VDD 0 string_dac
Xintegrator inn_pin vg_integrator OUT VDACQ IBIAS park drive pd_core pdb_core VDD 0 integrator
Xloop OUT vg_loop VDACL trk1 trk2 share trk1_late trk2_late share_late share_done pd_core pdb_core VDD 0 dc_loop
Xarray VA VB vg_array sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 pd_core VDD 0 sine_array
Vinn VG inn_pin 0
Vintegrator VG vg_integrator 0
Vloop VG vg_loop 0
Varray VG vg_array 0

* Give the held integrator a DC path for its operating point only, as the
* noise bench does. Its current is the sum of the leakage into VG.
Roperating VG OUT 1e9

* The held core's 1 TOhm shunts carry 0.55 pA each at VG's level, which
* the sums below take off. The shunts also sit on nodes inside the cells
* that ride on VG: the gate node inside the input device, the inner plate
* node of each MIM unit on VG (8 CF units, 2 CT units) and the transfer node
* behind the closed CT switch. Those 12 shunts carry 6.6 pA, more than the
* leakage itself.

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

.control
set num_threads=1
op

* Current leaving VG through each block pin, in pA. The input pair's gate
* is the INN pin, the park switch's VG side is the integrator's VG pin (CF is
* MIM only), the CT switch is the dc_loop's pin, and the array holds only MIM.
* Each pin node has a shunt of its own, which is taken off with those of the
* inner nodes named above. The input device's gate node sits at the pin's
* level, so its shunt is a second v(inn_pin)/1e12.
let inn_gate_pa = (i(Vinn) - 2*v(inn_pin)/1e12)*1e12
let cf_shunts = v(xintegrator.xcf1.1) + v(xintegrator.xcf2.1) + v(xintegrator.xcf3.1) + v(xintegrator.xcf4.1) + v(xintegrator.xcf5.1) + v(xintegrator.xcf6.1) + v(xintegrator.xcf7.1) + v(xintegrator.xcf8.1)
let park_switch_pa = (i(Vintegrator) - v(vg_integrator)/1e12 - cf_shunts/1e12)*1e12
let ct_shunts = v(xloop.transfer) + v(xloop.xct1.1) + v(xloop.xct2.1)
let ct_switch_pa = (i(Vloop) - v(vg_loop)/1e12 - ct_shunts/1e12)*1e12
let array_pa = (i(Varray) - v(vg_array)/1e12)*1e12
let leakage_pa = inn_gate_pa + park_switch_pa + ct_switch_pa + array_pa

* Split of the input gate current by its tunnelling paths
let inn_gate_channel_pa = (@n.xintegrator.xm1.nsg13_lv_nmos[igcs] + @n.xintegrator.xm1.nsg13_lv_nmos[igcd])*1e12
let inn_gate_overlap_pa = (@n.xintegrator.xm1.nsg13_lv_nmos[igs] + @n.xintegrator.xm1.nsg13_lv_nmos[igd] - @n.xintegrator.xm1.nsg13_lv_nmos[igcs] - @n.xintegrator.xm1.nsg13_lv_nmos[igcd])*1e12

* Cross-check: the operating path carries the pin currents and the shunt at VG
let operating_path_pa = (i(Vinn) + i(Vintegrator) + i(Vloop) + i(Varray) + v(VG)/1e12)*1e12
let operating_error_pa = operating_path_pa - (v(OUT) - v(VG))/1e9*1e12

* Drift of OUT, the charge leaving VG integrated on CF (8 pF)
let drift_mv_per_ms = abs(leakage_pa)*1e-12/8e-12
let vg_v = v(VG)
let out_v = v(OUT)
echo "inn_gate_pa = $&inn_gate_pa"
echo "inn_gate_channel_pa = $&inn_gate_channel_pa"
echo "inn_gate_overlap_pa = $&inn_gate_overlap_pa"
echo "park_switch_pa = $&park_switch_pa"
echo "ct_switch_pa = $&ct_switch_pa"
echo "array_pa = $&array_pa"
echo "leakage_pa = $&leakage_pa"
echo "operating_error_pa = $&operating_error_pa"
echo "vg_v = $&vg_v"
echo "out_v = $&out_v"
echo "drift_mv_per_ms = $&drift_mv_per_ms"
.endc
.end
