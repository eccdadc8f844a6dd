SOAVE-STIM array switch, overlap of its two gates

* One cell at each of three TOP levels between VA and VB, with TOP held by a
* source. Each gate's current is the sum of its two devices' channel currents
* (the PSP model's ids). The pins' currents also carry the feedthrough of the
* gate edges, which a twin cell with VA, VB and TOP at one level cancelled
* only to 1 to 2% of the on current at tt, the size of the 1% threshold in
* soave_stim.overlap.

.param rise=5n fall=25n edge=150p

* Supply, power-down low
vdd vdd 0 {vdd}
vpd pd 0 0

* Select as the generator's bridge drives it, 150 ps edges
vsel sel 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)

* TOP at 0.40 V
vtop40 top40 0 {0.40 + 0}
vva40 va40 0 {0.35 + 0}
vvb40 vb40 0 {0.75 + 0}
xcell40 sel pd va40 vb40 top40 vdd 0 array_switch

* TOP at 0.55 V
vtop55 top55 0 {0.55 + 0}
vva55 va55 0 {0.35 + 0}
vvb55 vb55 0 {0.75 + 0}
xcell55 sel pd va55 vb55 top55 vdd 0 array_switch

* TOP at 0.70 V
vtop70 top70 0 {0.70 + 0}
vva70 va70 0 {0.35 + 0}
vvb70 vb70 0 {0.75 + 0}
xcell70 sel pd va70 vb70 top70 vdd 0 array_switch

.save v(sel) @n.xcell40.xmna.nsg13_lv_nmos[ids] @n.xcell40.xmpa.nsg13_lv_pmos[ids] @n.xcell40.xmnb.nsg13_lv_nmos[ids]
+ @n.xcell40.xmpb.nsg13_lv_pmos[ids] @n.xcell55.xmna.nsg13_lv_nmos[ids] @n.xcell55.xmpa.nsg13_lv_pmos[ids]
+ @n.xcell55.xmnb.nsg13_lv_nmos[ids] @n.xcell55.xmpb.nsg13_lv_pmos[ids] @n.xcell70.xmna.nsg13_lv_nmos[ids]
+ @n.xcell70.xmpa.nsg13_lv_pmos[ids] @n.xcell70.xmnb.nsg13_lv_nmos[ids] @n.xcell70.xmpb.nsg13_lv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Take 1 ps steps at most, since the gates switch within 100 ps
tran 1p 45n 0 1p
let select = v(sel)
let a40 = @n.xcell40.xmna.nsg13_lv_nmos[ids] + @n.xcell40.xmpa.nsg13_lv_pmos[ids]
let b40 = @n.xcell40.xmnb.nsg13_lv_nmos[ids] + @n.xcell40.xmpb.nsg13_lv_pmos[ids]
let a55 = @n.xcell55.xmna.nsg13_lv_nmos[ids] + @n.xcell55.xmpa.nsg13_lv_pmos[ids]
let b55 = @n.xcell55.xmnb.nsg13_lv_nmos[ids] + @n.xcell55.xmpb.nsg13_lv_pmos[ids]
let a70 = @n.xcell70.xmna.nsg13_lv_nmos[ids] + @n.xcell70.xmpa.nsg13_lv_pmos[ids]
let b70 = @n.xcell70.xmnb.nsg13_lv_nmos[ids] + @n.xcell70.xmpb.nsg13_lv_pmos[ids]
wrdata switch_overlap.txt select a40 b40 a55 b55 a70 b70
.endc

.end
