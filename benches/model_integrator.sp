SOAVE-STIM integrator feedback capacitance and gain in hold, for the model

Vdd VDD 0 {vdd}

* Measure CF with OUT and INN held, park open and driving. The current into VG is
* that of CF with the off park switch and the VG pin's wiring, a few fF.
* Bias each copy with 5 uA, as the loop bench does.
Ibias_cf VDD ibias_cf 5u
Xcf inn_cf vg_cf out_cf vdacq_cf ibias_cf 0 VDD 0 VDD VDD 0 integrator
Vinn_cf inn_cf 0 {0.55 + 0}
Vdacq_cf vdacq_cf 0 {0.55 + 0}
Vout_cf out_cf 0 {0.55 + 0}
Vvg_cf vg_cf 0 dc {0.55 + 0} ac 1

* Measure the gain with INN on VG as in the core, the electrode load, and a
* 1 GOhm path from OUT for the operating point. A 1 F capacitor from the AC
* source holds INN above a fraction of a nanohertz, so -OUT / INN is the
* OTA's gain with VDACQ quiet. Driving VDACQ instead would also move VG
* through the park T-switch's off leakage and misread the gain.
Ibias_gain VDD ibias_gain 5u
Xgain inn_gain inn_gain out_gain vdacq_gain ibias_gain 0 VDD 0 VDD VDD 0 integrator
Vdacq_gain vdacq_gain 0 {0.55 + 0}
Roperating inn_gain out_gain 1e9
Chold inn_gain drive_gain 1
Vdrive_gain drive_gain 0 dc 0 ac 1
Cload out_gain 0 100p
Rload out_gain load_return 10k
Vload load_return 0 {0.55 + 0}

* Read the gain at 1 Hz and CF at 100 kHz
.control
set num_threads=1
op
let out_gain_v = v(out_gain)
print out_gain_v
ac lin 1 1 1
let ratio = -v(out_gain) / v(inn_gain)
let gain_real = real(ratio)
let gain_imag = imag(ratio)
print gain_real
print gain_imag
ac lin 1 100k 100k
let feedback_capacitance = -imag(i(vvg_cf)) / (2 * pi * 100k)
print feedback_capacitance
.endc
.end
