array_switch switching point of I2

.include corner.inc
.include ../../../build/netlist/array_switch.spice

* Supply, power-down low, references and TOP held
vdd vdd 0 {vdd}
vpd pd 0 0
vsel sel 0 0
vva va 0 {0.35 + 0}
vvb vb 0 {0.75 + 0}
vtop top 0 {0.55 + 0}
xdut sel pd va vb top vdd 0 array_switch

* Sweep sel to the highest supply and find x where y equals it
.control
set num_threads=1
dc vsel 0 1.32 0.002
let x = v(xdut.x)
let y = v(xdut.y)
meas dc trip find x when x=y
let i2_trip_v = trip
echo "i2_trip_v = $&i2_trip_v"
.endc
.end
