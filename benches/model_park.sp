SOAVE-STIM core in park, for the model's offset and top-plate levels

.include ../spice/soave_stim.spice

* Hold at index 32 with park closed
.include held_core.inc
.param park_closed=1
Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

* Read the offset and the mean level of each half of the top plates
.control
set num_threads=1
op
let offset = v(xcore.VG) - v(xcore.VDACQ)
let vdacq_park = v(xcore.VDACQ)
let v_high = (v(xcore.xarray.top1) + v(xcore.xarray.top2) + v(xcore.xarray.top3) + v(xcore.xarray.top4) + v(xcore.xarray.top5) + v(xcore.xarray.top6) + v(xcore.xarray.top7) + v(xcore.xarray.top8) + v(xcore.xarray.top9) + v(xcore.xarray.top10) + v(xcore.xarray.top11) + v(xcore.xarray.top12) + v(xcore.xarray.top13) + v(xcore.xarray.top14) + v(xcore.xarray.top15) + v(xcore.xarray.top16) + v(xcore.xarray.top17) + v(xcore.xarray.top18) + v(xcore.xarray.top19) + v(xcore.xarray.top20) + v(xcore.xarray.top21) + v(xcore.xarray.top22) + v(xcore.xarray.top23) + v(xcore.xarray.top24) + v(xcore.xarray.top25) + v(xcore.xarray.top26) + v(xcore.xarray.top27) + v(xcore.xarray.top28) + v(xcore.xarray.top29) + v(xcore.xarray.top30) + v(xcore.xarray.top31) + v(xcore.xarray.top32)) / 32
let v_low = (v(xcore.xarray.top33) + v(xcore.xarray.top34) + v(xcore.xarray.top35) + v(xcore.xarray.top36) + v(xcore.xarray.top37) + v(xcore.xarray.top38) + v(xcore.xarray.top39) + v(xcore.xarray.top40) + v(xcore.xarray.top41) + v(xcore.xarray.top42) + v(xcore.xarray.top43) + v(xcore.xarray.top44) + v(xcore.xarray.top45) + v(xcore.xarray.top46) + v(xcore.xarray.top47) + v(xcore.xarray.top48) + v(xcore.xarray.top49) + v(xcore.xarray.top50) + v(xcore.xarray.top51) + v(xcore.xarray.top52) + v(xcore.xarray.top53) + v(xcore.xarray.top54) + v(xcore.xarray.top55) + v(xcore.xarray.top56) + v(xcore.xarray.top57) + v(xcore.xarray.top58) + v(xcore.xarray.top59) + v(xcore.xarray.top60) + v(xcore.xarray.top61) + v(xcore.xarray.top62) + v(xcore.xarray.top63) + v(xcore.xarray.top64)) / 32
print offset
print vdacq_park
print v_high
print v_low
.endc
.end
