array_switch settling and break-before-make

.include corner.inc
.include ../../../build/netlist/array_switch.spice
.options reltol=1e-4 method=gear

* Supply, and power-down released at 50 ns, entered at 1.6 us with sel high
* and released again at 1.9 us
vvdd vdd 0 {vdd}
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 51n 0 1600n 0 1601n {vdd} 1900n {vdd} 1901n 0)
rpd pd_source pd 1k
cpd pd 0 0.5p

* Select from a digital bridge, 300 ps edges
vsel sel_source 0 pwl(0 0 200n 0 200.3n {vdd} 590n {vdd} 590.3n 0 980n 0 980.3n {vdd} 1370n {vdd} 1370.3n 0
+ 1450n 0 1450.3n {vdd} 1700n {vdd} 1700.3n 0 1800n 0 1800.3n {vdd})
rsel sel_source sel 2k

* References through 100 Ohm, each with its own ammeter
vva va_source 0 {0.35 + 0}
vvb vb_source 0 {0.75 + 0}
rva va_source va_meter 100
rvb vb_source vb_meter 100
vmeter_a va_meter va 0
vmeter_b vb_meter vb 0

* Largest weight, 196 fF, bottom plate on a fixed 0.55 V
vbottom bottom 0 {0.55 + 0}
xcap top bottom cap_cmim w=11.38u l=11.38u m=1

xdut sel pd va vb top vdd 0 array_switch

.control
set num_threads=1
save v(top) v(sel) v(va) v(vb) v(xdut.x) v(xdut.y)
save @n.xdut.xmna.nsg13_lv_nmos[vth] @n.xdut.xmpa.nsg13_lv_pmos[vth]
save @n.xdut.xmnb.nsg13_lv_nmos[vth] @n.xdut.xmpb.nsg13_lv_pmos[vth]
tran 5p 2.1u 0 20p

* Gate overdrive of each switch device above its own threshold
let lo_a = (v(va) + v(top) - abs(v(va) - v(top))) / 2
let hi_a = (v(va) + v(top) + abs(v(va) - v(top))) / 2
let lo_b = (v(vb) + v(top) - abs(v(vb) - v(top))) / 2
let hi_b = (v(vb) + v(top) + abs(v(vb) - v(top))) / 2
let over_na = v(xdut.x) - lo_a - @n.xdut.xmna.nsg13_lv_nmos[vth]
let over_pa = hi_a - v(xdut.y) - @n.xdut.xmpa.nsg13_lv_pmos[vth]
let over_nb = v(xdut.y) - lo_b - @n.xdut.xmnb.nsg13_lv_nmos[vth]
let over_pb = hi_b - v(xdut.x) - @n.xdut.xmpb.nsg13_lv_pmos[vth]
let over_a = (over_na + over_pa + abs(over_na - over_pa)) / 2
let over_b = (over_nb + over_pb + abs(over_nb - over_pb)) / 2
let both = (over_a + over_b - abs(over_a - over_b)) / 2

* Break-before-make: the larger overdrive of the closing gate while both are near on
meas tran both_max max both from=40n to=2.1u
let bbm_margin_mv = -1000 * both_max
echo "bbm_margin_mv = $&bbm_margin_mv"

* Both gates open in power-down while sel toggles
let over_max = (over_a + over_b + abs(over_a - over_b)) / 2
meas tran open_max max over_max from=1620n to=1895n
let pd_open_margin_mv = -1000 * open_max
echo "pd_open_margin_mv = $&pd_open_margin_mv"

* Gap from the last instant the old gate conducts to the first of the new one
meas tran a_off when over_a=0 fall=1 from=199n to=585n
meas tran b_on when over_b=0 rise=1 from=199n to=585n
meas tran b_off when over_b=0 fall=1 from=589n to=975n
meas tran a_on when over_a=0 rise=1 from=589n to=975n
let gap_ab_ns = (b_on - a_off) * 1e9
let gap_ba_ns = (a_on - b_off) * 1e9
echo "gap_ab_ns = $&gap_ab_ns"
echo "gap_ba_ns = $&gap_ba_ns"

* Settling to 1 mV and 0.1 mV after each sel edge
let error = abs(v(top) - 0.75)
meas tran settle1 when error=1e-3 cross=last from=200n to=585n
meas tran fine1 when error=1e-4 cross=last from=200n to=585n
let error = abs(v(top) - 0.35)
meas tran settle2 when error=1e-3 cross=last from=590n to=975n
meas tran fine2 when error=1e-4 cross=last from=590n to=975n
let settle_ab_ns = (settle1 - 200.15n) * 1e9
let settle_ba_ns = (settle2 - 590.15n) * 1e9
let settle_fine_ab_ns = (fine1 - 200.15n) * 1e9
let settle_fine_ba_ns = (fine2 - 590.15n) * 1e9
echo "settle_ab_ns = $&settle_ab_ns"
echo "settle_ba_ns = $&settle_ba_ns"
echo "settle_fine_ab_ns = $&settle_fine_ab_ns"
echo "settle_fine_ba_ns = $&settle_fine_ba_ns"
meas tran top_a avg v(top) from=900n to=975n
meas tran top_b avg v(top) from=500n to=585n
.endc
.end
