SOAVE-STIM share switch leakage into VG at the CODE 15 crest

.include ../../spice/soave_stim.spice

* Supplies and references as in the whole-generator benches
Vdd VDD 0 {vdd}
Vref vref_source 0 {0.9 + 0}
Rref vref_source VREF 100
Va va_source 0 {0.35 + 0}
Rva va_source VA 100
Vb vb_source 0 {0.75 + 0}
Rvb vb_source VB 100
Vclk CLK 0 0
Vpd PD 0 0

* Hold at index 32, CODE 15: park open, driving, CT on VG
Vsel1 sel1 0 {vdd}
Vsel2 sel2 0 {vdd}
Vsel3 sel3 0 {vdd}
Vsel4 sel4 0 {vdd}
Vsel5 sel5 0 {vdd}
Vsel6 sel6 0 {vdd}
Vsel7 sel7 0 {vdd}
Vsel8 sel8 0 {vdd}
Vsel9 sel9 0 {vdd}
Vsel10 sel10 0 {vdd}
Vsel11 sel11 0 {vdd}
Vsel12 sel12 0 {vdd}
Vsel13 sel13 0 {vdd}
Vsel14 sel14 0 {vdd}
Vsel15 sel15 0 {vdd}
Vsel16 sel16 0 {vdd}
Vsel17 sel17 0 {vdd}
Vsel18 sel18 0 {vdd}
Vsel19 sel19 0 {vdd}
Vsel20 sel20 0 {vdd}
Vsel21 sel21 0 {vdd}
Vsel22 sel22 0 {vdd}
Vsel23 sel23 0 {vdd}
Vsel24 sel24 0 {vdd}
Vsel25 sel25 0 {vdd}
Vsel26 sel26 0 {vdd}
Vsel27 sel27 0 {vdd}
Vsel28 sel28 0 {vdd}
Vsel29 sel29 0 {vdd}
Vsel30 sel30 0 {vdd}
Vsel31 sel31 0 {vdd}
Vsel32 sel32 0 {vdd}
Vsel33 sel33 0 0
Vsel34 sel34 0 0
Vsel35 sel35 0 0
Vsel36 sel36 0 0
Vsel37 sel37 0 0
Vsel38 sel38 0 0
Vsel39 sel39 0 0
Vsel40 sel40 0 0
Vsel41 sel41 0 0
Vsel42 sel42 0 0
Vsel43 sel43 0 0
Vsel44 sel44 0 0
Vsel45 sel45 0 0
Vsel46 sel46 0 0
Vsel47 sel47 0 0
Vsel48 sel48 0 0
Vsel49 sel49 0 0
Vsel50 sel50 0 0
Vsel51 sel51 0 0
Vsel52 sel52 0 0
Vsel53 sel53 0 0
Vsel54 sel54 0 0
Vsel55 sel55 0 0
Vsel56 sel56 0 0
Vsel57 sel57 0 0
Vsel58 sel58 0 0
Vsel59 sel59 0 0
Vsel60 sel60 0 0
Vsel61 sel61 0 0
Vsel62 sel62 0 0
Vsel63 sel63 0 0
Vsel64 sel64 0 0
Vpark park 0 0
Vdrive drive 0 {vdd}
Vtrk1 trk1 0 0
Vtrk2 trk2 0 0
Vshare share 0 0
Vtrk1_late trk1_late 0 0
Vtrk2_late trk2_late 0 0
Vshare_late share_late 0 0
Vshare_done share_done 0 0
Vcode0 codeq0 0 {vdd}
Vcode1 codeq1 0 {vdd}
Vcode2 codeq2 0 {vdd}
Vcode3 codeq3 0 {vdd}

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

* Hold VG and OUT at VDACQ from sources. With the integrator's loop closed
* through 1 GOhm, as in the drift bench, the ammeters on VG read tens of
* nanoamperes of solver residual at CODE 15 and ff_hot, which moved sign with
* reltol while the input device's own gate current stayed at 1 pA.
Evg VG 0 VDACQ 0 1
Eout OUT 0 VDACQ 0 1

* Tie every node to ground through 1 TOhm for the operating point, as the
* drift bench does. The shunts on the transfer node and on the inner plate
* nodes of the two CT units ride on VG and are taken off below.
.option rshunt=1e12

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

* Hold CU1's top plate at the CODE 15 crest, as after tracking OUT there,
* and CU2's at VG's level. The second operating point moves CU1's plate to
* VG's level too, so the difference is the crest's own share.
Vplate1 xloop.top1 0 {crest}
Eplate2 xloop.top2 0 VG 0 1
.param crest = 0.83

.control
set num_threads=1

* Current leaving VG through the dc_loop pin, shunts taken off, in pA
op
let ct_shunts = v(xloop.transfer) + v(xloop.xct1.1) + v(xloop.xct2.1)
let loop_crest_pa = (i(Vloop) - v(vg_loop)/1e12 - ct_shunts/1e12)*1e12
let vg_v = v(VG)
let plate1_v = v(xloop.top1)
echo "vg_v = $&vg_v"
echo "plate1_v = $&plate1_v"
echo "loop_crest_pa = $&loop_crest_pa"

* Keep the figures as variables, since the next analysis starts a new plot
set crest_pa = "$&loop_crest_pa"
set vg_level = "$&vg_v"

* Plate at VG's level
alter vplate1 dc = $vg_level
op
let ct_shunts = v(xloop.transfer) + v(xloop.xct1.1) + v(xloop.xct2.1)
let loop_level_pa = (i(Vloop) - v(vg_loop)/1e12 - ct_shunts/1e12)*1e12
let plate1_level_v = v(xloop.top1)
echo "plate1_level_v = $&plate1_level_v"
echo "loop_level_pa = $&loop_level_pa"

* The crest's share and its drift of OUT on CF (8 pF)
let share_crest_pa = $crest_pa - loop_level_pa
let share_crest_mv_per_ms = share_crest_pa*1e-12/8e-12
echo "share_crest_pa = $&share_crest_pa"
echo "share_crest_mv_per_ms = $&share_crest_mv_per_ms"
.endc
.end
