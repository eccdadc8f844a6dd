SOAVE-STIM output noise in hold, whole core

.include ../spice/soave_stim.spice

* Hold at index 32, CODE 7, with VA carrying the noise run's AC source
.include held_core.inc
.param va_ac=1

Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* Give the held integrator a DC path for its operating point only. The
* resistor is noiseless and puts a pole at 20 Hz with CF. A larger one loses
* the operating point to VG's junction leakage.
Roperating xcore.VG OUT 1e9 noisy=0

* Electrode load
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

* Print the band noise, and write the output density to 20 MHz for the
* sampled terms that soave_stim.noise adds
.control
set num_threads=1
noise v(OUT) Va dec 20 10 100k
setplot noise2
let band_uvrms = onoise_total * 1e6
print band_uvrms
noise v(OUT) Va dec 20 10 20meg
setplot noise3
set wr_singlescale
wrdata spectrum.txt onoise_spectrum
echo "celsius = $temp"
.endc

.end
