SOAVE-STIM supply ramp with PD low, kit-cell sequencer

.include kitcell_generator.inc

* Hold PD low from the start, so that only the power-on reset in clock_bias
* resets the sequencer. The header then raises VDDL with the supply.
.param pd_held=0 release=12u
.include ../../benches/step_guide.inc

* Integrate with gear at reltol 1e-4, allow 100 Newton iterations a time
* point, shunt every node with 1 TOhm and solve with KLU. Runs at ss_cold
* still stop with 'timestep too small', at the same moments with gear or
* trapezoidal steps and with KLU or SPARSE. ngspice names VREF only because
* it is the first node that no source sets. clock_bias with the kit cells
* alone stops the same way (sim/clock_bias/kitcell_edge.sp).
.options method=gear klu reltol=1e-4 itl4=100 rshunt=1e12

.save v(OUT) v(xdut.park) v(PD) v(xdut.VDDL) v(xdut.rstb) v(xdut.drive) v(xdut.phi1)
.save v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8)
+ v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15) v(xdut.sel16)
+ v(xdut.sel17) v(xdut.sel18) v(xdut.sel19) v(xdut.sel20) v(xdut.sel21) v(xdut.sel22) v(xdut.sel23) v(xdut.sel24)
+ v(xdut.sel25) v(xdut.sel26) v(xdut.sel27) v(xdut.sel28) v(xdut.sel29) v(xdut.sel30) v(xdut.sel31) v(xdut.sel32)
+ v(xdut.sel33) v(xdut.sel34) v(xdut.sel35) v(xdut.sel36) v(xdut.sel37) v(xdut.sel38) v(xdut.sel39) v(xdut.sel40)
+ v(xdut.sel41) v(xdut.sel42) v(xdut.sel43) v(xdut.sel44) v(xdut.sel45) v(xdut.sel46) v(xdut.sel47) v(xdut.sel48)
+ v(xdut.sel49) v(xdut.sel50) v(xdut.sel51) v(xdut.sel52) v(xdut.sel53) v(xdut.sel54) v(xdut.sel55) v(xdut.sel56)
+ v(xdut.sel57) v(xdut.sel58) v(xdut.sel59) v(xdut.sel60) v(xdut.sel61) v(xdut.sel62) v(xdut.sel63) v(xdut.sel64)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 16 us, about twelve clocks after the end of the power-on reset
tran 20n 16u 0 100n uic
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
let vddl = v(xdut.VDDL)
let rstb = v(xdut.rstb)
let drive = v(xdut.drive)
let phi1 = v(xdut.phi1)
let selsum = v(xdut.sel1) + v(xdut.sel2) + v(xdut.sel3) + v(xdut.sel4) + v(xdut.sel5) + v(xdut.sel6) + v(xdut.sel7) + v(xdut.sel8)
let selsum = selsum + v(xdut.sel9) + v(xdut.sel10) + v(xdut.sel11) + v(xdut.sel12) + v(xdut.sel13) + v(xdut.sel14) + v(xdut.sel15) + v(xdut.sel16)
let selsum = selsum + v(xdut.sel17) + v(xdut.sel18) + v(xdut.sel19) + v(xdut.sel20) + v(xdut.sel21) + v(xdut.sel22) + v(xdut.sel23) + v(xdut.sel24)
let selsum = selsum + v(xdut.sel25) + v(xdut.sel26) + v(xdut.sel27) + v(xdut.sel28) + v(xdut.sel29) + v(xdut.sel30) + v(xdut.sel31) + v(xdut.sel32)
let selsum = selsum + v(xdut.sel33) + v(xdut.sel34) + v(xdut.sel35) + v(xdut.sel36) + v(xdut.sel37) + v(xdut.sel38) + v(xdut.sel39) + v(xdut.sel40)
let selsum = selsum + v(xdut.sel41) + v(xdut.sel42) + v(xdut.sel43) + v(xdut.sel44) + v(xdut.sel45) + v(xdut.sel46) + v(xdut.sel47) + v(xdut.sel48)
let selsum = selsum + v(xdut.sel49) + v(xdut.sel50) + v(xdut.sel51) + v(xdut.sel52) + v(xdut.sel53) + v(xdut.sel54) + v(xdut.sel55) + v(xdut.sel56)
let selsum = selsum + v(xdut.sel57) + v(xdut.sel58) + v(xdut.sel59) + v(xdut.sel60) + v(xdut.sel61) + v(xdut.sel62) + v(xdut.sel63) + v(xdut.sel64)
wrdata record.txt out park pd vddl rstb drive phi1 selsum
.endc

.end
