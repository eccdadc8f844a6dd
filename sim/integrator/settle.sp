integrator settling through one period of array steps
* The integrator drives its electrode load while the schematic sine array
* steps once a clock from p = 33 to p = 160 (one period, 128 steps), as the
* sequencer walks it after the wake-up park at p = 32. OUT is saved with
* steps of at most 5 ns for the continuous harmonics in settle.py, with the
* integrator's internal nodes and output-stage currents.
.include corner.inc
.include ../../../build/netlist/integrator.spice
.include ../../../build/netlist/array_switch.spice

* Schematic array with the drawn array's top-plate coupling, written by
* prepare_settle.py, which sim/run.sh runs first
.include sine_array_coupled.spice

.param clock=781.25n edge=150p release=3u

* Supplies, bias and references through 100 Ohm
vdd vdd 0 {vdd}
vbias supply 0 {vdd}
ibias supply ibias 5u
vq vdacq 0 {0.55 + 0}
vpd pd 0 0
vpdb pdb 0 {vdd}
vva va_source 0 {0.35 + 0}
rva va_source va 100
vvb vb_source 0 {0.75 + 0}
rvb vb_source vb 100

* Drive high throughout, park released at p = 32
vdrive drive 0 {vdd}
vpark park 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)

* Integrator with the electrode load and the transfer capacitor CT (2 x 2 pF)
xdut vg vg out vdacq ibias park drive pd pdb vdd 0 integrator
cload out 0 100p
rload out load_return 10k
vload load_return 0 {0.55 + 0}
xct1 vg 0 cap_cmim w=36.46u l=36.46u m=1
xct2 vg 0 cap_cmim w=36.46u l=36.46u m=1

* Thermometer selects, step p at release + (p - 32) clocks
* Select k is high while k <= p on the way up and k <= 128 - p on the way
* down. Selects 1 to 32 start high and drop for 2k - 1 steps around the
* crest; selects 33 to 64 start low and rise for 129 - 2k steps around the
* trough. Each drives its switch cell through 100 Ohm with 150 ps edges.
.subckt select_low sel vdd k=33 clock=781.25n edge=150p release=3u
vsel source 0 pulse(0 {vdd} {release + (k - 32) * clock} {edge} {edge} {(129 - 2 * k) * clock - edge} {1000 * clock})
rsel source sel 100
.ends
.subckt select_high sel vdd k=1 clock=781.25n edge=150p release=3u
vsel source 0 pulse({vdd} 0 {release + (97 - k) * clock} {edge} {edge} {(2 * k - 1) * clock - edge} {1000 * clock})
rsel source sel 100
.ends
xs1 sel1 vdd select_high k=1
xs2 sel2 vdd select_high k=2
xs3 sel3 vdd select_high k=3
xs4 sel4 vdd select_high k=4
xs5 sel5 vdd select_high k=5
xs6 sel6 vdd select_high k=6
xs7 sel7 vdd select_high k=7
xs8 sel8 vdd select_high k=8
xs9 sel9 vdd select_high k=9
xs10 sel10 vdd select_high k=10
xs11 sel11 vdd select_high k=11
xs12 sel12 vdd select_high k=12
xs13 sel13 vdd select_high k=13
xs14 sel14 vdd select_high k=14
xs15 sel15 vdd select_high k=15
xs16 sel16 vdd select_high k=16
xs17 sel17 vdd select_high k=17
xs18 sel18 vdd select_high k=18
xs19 sel19 vdd select_high k=19
xs20 sel20 vdd select_high k=20
xs21 sel21 vdd select_high k=21
xs22 sel22 vdd select_high k=22
xs23 sel23 vdd select_high k=23
xs24 sel24 vdd select_high k=24
xs25 sel25 vdd select_high k=25
xs26 sel26 vdd select_high k=26
xs27 sel27 vdd select_high k=27
xs28 sel28 vdd select_high k=28
xs29 sel29 vdd select_high k=29
xs30 sel30 vdd select_high k=30
xs31 sel31 vdd select_high k=31
xs32 sel32 vdd select_high k=32
xs33 sel33 vdd select_low k=33
xs34 sel34 vdd select_low k=34
xs35 sel35 vdd select_low k=35
xs36 sel36 vdd select_low k=36
xs37 sel37 vdd select_low k=37
xs38 sel38 vdd select_low k=38
xs39 sel39 vdd select_low k=39
xs40 sel40 vdd select_low k=40
xs41 sel41 vdd select_low k=41
xs42 sel42 vdd select_low k=42
xs43 sel43 vdd select_low k=43
xs44 sel44 vdd select_low k=44
xs45 sel45 vdd select_low k=45
xs46 sel46 vdd select_low k=46
xs47 sel47 vdd select_low k=47
xs48 sel48 vdd select_low k=48
xs49 sel49 vdd select_low k=49
xs50 sel50 vdd select_low k=50
xs51 sel51 vdd select_low k=51
xs52 sel52 vdd select_low k=52
xs53 sel53 vdd select_low k=53
xs54 sel54 vdd select_low k=54
xs55 sel55 vdd select_low k=55
xs56 sel56 vdd select_low k=56
xs57 sel57 vdd select_low k=57
xs58 sel58 vdd select_low k=58
xs59 sel59 vdd select_low k=59
xs60 sel60 vdd select_low k=60
xs61 sel61 vdd select_low k=61
xs62 sel62 vdd select_low k=62
xs63 sel63 vdd select_low k=63
xs64 sel64 vdd select_low k=64

xarray va vb vg sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 pd pdb vdd 0 sine_array

* Tight tolerances, since the figures sit near -80 dBc
.options reltol=1e-4

* Name the record by the corner's supply, so that two corners can run at once
.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out vdd vg xdut.x xdut.gn xdut.z xdut.ca xdut.cb xdut.dm xdut.t xdut.nm xdut.ccb vdd#branch
save @n.xdut.xmp.nsg13_lv_pmos[ids] @n.xdut.xmn.nsg13_lv_nmos[ids] @n.xdut.xm1.nsg13_lv_nmos[ids]
save @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xmia.nsg13_lv_pmos[ids] @n.xdut.xmib.nsg13_lv_pmos[ids]

* Run one period after the release with steps of at most 5 ns
tran 1n 104u 0 5n
if supply < 1.1
  set record = settle_ss_cold.txt
else
  if supply > 1.3
    set record = settle_ff_hot.txt
  else
    set record = settle_tt.txt
  end
end
let ip = @n.xdut.xmp.nsg13_lv_pmos[ids]
let in = @n.xdut.xmn.nsg13_lv_nmos[ids]
let i1 = @n.xdut.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xdut.xm2.nsg13_lv_nmos[ids]
let iclampa = @n.xdut.xmia.nsg13_lv_pmos[ids]
let iclampb = @n.xdut.xmib.nsg13_lv_pmos[ids]
wrdata $record v(out) v(vdd) v(vg) v(xdut.x) v(xdut.gn) v(xdut.z) v(xdut.ccb) v(xdut.ca) v(xdut.cb) v(xdut.dm) v(xdut.t) v(xdut.nm) i(vdd) ip in i1 i2 iclampa iclampb
.endc
.end
