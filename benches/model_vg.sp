SOAVE-STIM capacitance on VG in hold, for the model

.include ../spice/soave_stim.spice

* Hold at index 32
.include held_core.inc
Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Hold OUT and drive VG by its flattened name. The OTA's output stage then
* works against the source, which leaves the input pair's capacitance as in
* hold.
Vout OUT 0 {0.55 + 0}
Vvg xcore.VG 0 dc {0.55 + 0} ac 1

* Read everything on VG to AC ground at 100 kHz
.control
set num_threads=1
ac lin 1 100k 100k
let vg_total = -imag(i(vvg)) / (2 * pi * 100k)
print vg_total
.endc
.end
