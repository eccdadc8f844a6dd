array_switch settling against the former cell

.include corner.inc
.include ../../../build/netlist/array_switch.spice
.include array_switch_former.spice
.options reltol=1e-4 method=gear

* Supply, power-down low, and the former cell's pdb high
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* Select as the generator's bridge drives it, 150 ps edges
vsel sel 0 pwl(0 0 20n 0 20.15n {vdd})

* References through 100 Ohm, one pair a cell, and VG held
vva va_source 0 {0.35 + 0}
vvb vb_source 0 {0.75 + 0}
rva_new va_source va_new 100
rvb_new vb_source vb_new 100
rva_former va_source va_former 100
rvb_former vb_source vb_former 100
vvg vg 0 {0.55 + 0}

* Each cell with a 200 fF top plate into VG
xnew sel pd va_new vb_new top_new vdd 0 array_switch
cnew top_new vg 200f
xformer sel pd pdb va_former vb_former top_former vdd 0 array_switch_former
cformer top_former vg 200f

.control
set num_threads=1
save v(top_new) v(top_former)
tran 10p 100n 0 20p

* Time to within 0.1 mV of VB from the middle of the sel edge
let error_new = abs(v(top_new) - 0.75)
let error_former = abs(v(top_former) - 0.75)
meas tran done_new when error_new=1e-4 cross=last from=20n to=100n
meas tran done_former when error_former=1e-4 cross=last from=20n to=100n
let settle_new_ns = (done_new - 20.075n) * 1e9
let settle_former_ns = (done_former - 20.075n) * 1e9
echo "settle_new_ns = $&settle_new_ns"
echo "settle_former_ns = $&settle_former_ns"
.endc
.end
