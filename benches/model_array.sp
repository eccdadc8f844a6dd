SOAVE-STIM array weights for the model, one AC source on each top plate

* Array in power-down, which puts every top plate on VA
Vdd VDD 0 {vdd}
Vpd pd 0 {vdd}
Va VA 0 {0.35 + 0}
Vb VB 0 {0.75 + 0}
Vsel sel_low 0 0
Vvg VG 0 dc {0.55 + 0} ac 1
Xarray VA VB VG sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low sel_low pd VDD 0 sine_array

* Hold each top plate at VA's level by its flattened node name. The current
* of source i is j omega Ci, its plate's whole coupling to VG.
Vtop1 xarray.top1 0 {0.35 + 0}
Vtop2 xarray.top2 0 {0.35 + 0}
Vtop3 xarray.top3 0 {0.35 + 0}
Vtop4 xarray.top4 0 {0.35 + 0}
Vtop5 xarray.top5 0 {0.35 + 0}
Vtop6 xarray.top6 0 {0.35 + 0}
Vtop7 xarray.top7 0 {0.35 + 0}
Vtop8 xarray.top8 0 {0.35 + 0}
Vtop9 xarray.top9 0 {0.35 + 0}
Vtop10 xarray.top10 0 {0.35 + 0}
Vtop11 xarray.top11 0 {0.35 + 0}
Vtop12 xarray.top12 0 {0.35 + 0}
Vtop13 xarray.top13 0 {0.35 + 0}
Vtop14 xarray.top14 0 {0.35 + 0}
Vtop15 xarray.top15 0 {0.35 + 0}
Vtop16 xarray.top16 0 {0.35 + 0}
Vtop17 xarray.top17 0 {0.35 + 0}
Vtop18 xarray.top18 0 {0.35 + 0}
Vtop19 xarray.top19 0 {0.35 + 0}
Vtop20 xarray.top20 0 {0.35 + 0}
Vtop21 xarray.top21 0 {0.35 + 0}
Vtop22 xarray.top22 0 {0.35 + 0}
Vtop23 xarray.top23 0 {0.35 + 0}
Vtop24 xarray.top24 0 {0.35 + 0}
Vtop25 xarray.top25 0 {0.35 + 0}
Vtop26 xarray.top26 0 {0.35 + 0}
Vtop27 xarray.top27 0 {0.35 + 0}
Vtop28 xarray.top28 0 {0.35 + 0}
Vtop29 xarray.top29 0 {0.35 + 0}
Vtop30 xarray.top30 0 {0.35 + 0}
Vtop31 xarray.top31 0 {0.35 + 0}
Vtop32 xarray.top32 0 {0.35 + 0}
Vtop33 xarray.top33 0 {0.35 + 0}
Vtop34 xarray.top34 0 {0.35 + 0}
Vtop35 xarray.top35 0 {0.35 + 0}
Vtop36 xarray.top36 0 {0.35 + 0}
Vtop37 xarray.top37 0 {0.35 + 0}
Vtop38 xarray.top38 0 {0.35 + 0}
Vtop39 xarray.top39 0 {0.35 + 0}
Vtop40 xarray.top40 0 {0.35 + 0}
Vtop41 xarray.top41 0 {0.35 + 0}
Vtop42 xarray.top42 0 {0.35 + 0}
Vtop43 xarray.top43 0 {0.35 + 0}
Vtop44 xarray.top44 0 {0.35 + 0}
Vtop45 xarray.top45 0 {0.35 + 0}
Vtop46 xarray.top46 0 {0.35 + 0}
Vtop47 xarray.top47 0 {0.35 + 0}
Vtop48 xarray.top48 0 {0.35 + 0}
Vtop49 xarray.top49 0 {0.35 + 0}
Vtop50 xarray.top50 0 {0.35 + 0}
Vtop51 xarray.top51 0 {0.35 + 0}
Vtop52 xarray.top52 0 {0.35 + 0}
Vtop53 xarray.top53 0 {0.35 + 0}
Vtop54 xarray.top54 0 {0.35 + 0}
Vtop55 xarray.top55 0 {0.35 + 0}
Vtop56 xarray.top56 0 {0.35 + 0}
Vtop57 xarray.top57 0 {0.35 + 0}
Vtop58 xarray.top58 0 {0.35 + 0}
Vtop59 xarray.top59 0 {0.35 + 0}
Vtop60 xarray.top60 0 {0.35 + 0}
Vtop61 xarray.top61 0 {0.35 + 0}
Vtop62 xarray.top62 0 {0.35 + 0}
Vtop63 xarray.top63 0 {0.35 + 0}
Vtop64 xarray.top64 0 {0.35 + 0}

* Read each weight and all of VG's capacitance at 100 kHz
.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2 * pi * 100k
let weight1 = imag(i(vtop1)) / omega
print weight1
let weight2 = imag(i(vtop2)) / omega
print weight2
let weight3 = imag(i(vtop3)) / omega
print weight3
let weight4 = imag(i(vtop4)) / omega
print weight4
let weight5 = imag(i(vtop5)) / omega
print weight5
let weight6 = imag(i(vtop6)) / omega
print weight6
let weight7 = imag(i(vtop7)) / omega
print weight7
let weight8 = imag(i(vtop8)) / omega
print weight8
let weight9 = imag(i(vtop9)) / omega
print weight9
let weight10 = imag(i(vtop10)) / omega
print weight10
let weight11 = imag(i(vtop11)) / omega
print weight11
let weight12 = imag(i(vtop12)) / omega
print weight12
let weight13 = imag(i(vtop13)) / omega
print weight13
let weight14 = imag(i(vtop14)) / omega
print weight14
let weight15 = imag(i(vtop15)) / omega
print weight15
let weight16 = imag(i(vtop16)) / omega
print weight16
let weight17 = imag(i(vtop17)) / omega
print weight17
let weight18 = imag(i(vtop18)) / omega
print weight18
let weight19 = imag(i(vtop19)) / omega
print weight19
let weight20 = imag(i(vtop20)) / omega
print weight20
let weight21 = imag(i(vtop21)) / omega
print weight21
let weight22 = imag(i(vtop22)) / omega
print weight22
let weight23 = imag(i(vtop23)) / omega
print weight23
let weight24 = imag(i(vtop24)) / omega
print weight24
let weight25 = imag(i(vtop25)) / omega
print weight25
let weight26 = imag(i(vtop26)) / omega
print weight26
let weight27 = imag(i(vtop27)) / omega
print weight27
let weight28 = imag(i(vtop28)) / omega
print weight28
let weight29 = imag(i(vtop29)) / omega
print weight29
let weight30 = imag(i(vtop30)) / omega
print weight30
let weight31 = imag(i(vtop31)) / omega
print weight31
let weight32 = imag(i(vtop32)) / omega
print weight32
let weight33 = imag(i(vtop33)) / omega
print weight33
let weight34 = imag(i(vtop34)) / omega
print weight34
let weight35 = imag(i(vtop35)) / omega
print weight35
let weight36 = imag(i(vtop36)) / omega
print weight36
let weight37 = imag(i(vtop37)) / omega
print weight37
let weight38 = imag(i(vtop38)) / omega
print weight38
let weight39 = imag(i(vtop39)) / omega
print weight39
let weight40 = imag(i(vtop40)) / omega
print weight40
let weight41 = imag(i(vtop41)) / omega
print weight41
let weight42 = imag(i(vtop42)) / omega
print weight42
let weight43 = imag(i(vtop43)) / omega
print weight43
let weight44 = imag(i(vtop44)) / omega
print weight44
let weight45 = imag(i(vtop45)) / omega
print weight45
let weight46 = imag(i(vtop46)) / omega
print weight46
let weight47 = imag(i(vtop47)) / omega
print weight47
let weight48 = imag(i(vtop48)) / omega
print weight48
let weight49 = imag(i(vtop49)) / omega
print weight49
let weight50 = imag(i(vtop50)) / omega
print weight50
let weight51 = imag(i(vtop51)) / omega
print weight51
let weight52 = imag(i(vtop52)) / omega
print weight52
let weight53 = imag(i(vtop53)) / omega
print weight53
let weight54 = imag(i(vtop54)) / omega
print weight54
let weight55 = imag(i(vtop55)) / omega
print weight55
let weight56 = imag(i(vtop56)) / omega
print weight56
let weight57 = imag(i(vtop57)) / omega
print weight57
let weight58 = imag(i(vtop58)) / omega
print weight58
let weight59 = imag(i(vtop59)) / omega
print weight59
let weight60 = imag(i(vtop60)) / omega
print weight60
let weight61 = imag(i(vtop61)) / omega
print weight61
let weight62 = imag(i(vtop62)) / omega
print weight62
let weight63 = imag(i(vtop63)) / omega
print weight63
let weight64 = imag(i(vtop64)) / omega
print weight64
let vg_array = -imag(i(vvg)) / omega
print vg_array
.endc
.end
