SOAVE-STIM gate current of one input device

.include corner.inc

* Gate at VG's level, drain on a common source, 4.5 uA pulled from each source
Vdrain drain 0 0.7
Vgate gate 0 0.55

* 128/2 um
Vg_128x2 gate g_128x2 0
Xm_128x2 drain g_128x2 s_128x2 0 sg13_lv_nmos w=128u l=2u ng=16
Is_128x2 s_128x2 0 4.5u

* 32/1 um
Vg_32x1 gate g_32x1 0
Xm_32x1 drain g_32x1 s_32x1 0 sg13_lv_nmos w=32u l=1u ng=4
Is_32x1 s_32x1 0 4.5u

* 128/1 um
Vg_128x1 gate g_128x1 0
Xm_128x1 drain g_128x1 s_128x1 0 sg13_lv_nmos w=128u l=1u ng=16
Is_128x1 s_128x1 0 4.5u

* 64/0.5 um
Vg_64x0p5 gate g_64x0p5 0
Xm_64x0p5 drain g_64x0p5 s_64x0p5 0 sg13_lv_nmos w=64u l=0.5u ng=8
Is_64x0p5 s_64x0p5 0 4.5u

* 128/0.5 um
Vg_128x0p5 gate g_128x0p5 0
Xm_128x0p5 drain g_128x0p5 s_128x0p5 0 sg13_lv_nmos w=128u l=0.5u ng=16
Is_128x0p5 s_128x0p5 0 4.5u

.control
set num_threads=1

* Channel part and whole gate current, drain at 0.7 V
op
let channel_128x2_pa = (@n.xm_128x2.nsg13_lv_nmos[igcs] + @n.xm_128x2.nsg13_lv_nmos[igcd])*1e12
let gate_128x2_pa = i(Vg_128x2)*1e12
echo "channel_128x2_pa = $&channel_128x2_pa"
echo "gate_128x2_pa = $&gate_128x2_pa"
let channel_32x1_pa = (@n.xm_32x1.nsg13_lv_nmos[igcs] + @n.xm_32x1.nsg13_lv_nmos[igcd])*1e12
let gate_32x1_pa = i(Vg_32x1)*1e12
echo "channel_32x1_pa = $&channel_32x1_pa"
echo "gate_32x1_pa = $&gate_32x1_pa"
let channel_128x1_pa = (@n.xm_128x1.nsg13_lv_nmos[igcs] + @n.xm_128x1.nsg13_lv_nmos[igcd])*1e12
let gate_128x1_pa = i(Vg_128x1)*1e12
echo "channel_128x1_pa = $&channel_128x1_pa"
echo "gate_128x1_pa = $&gate_128x1_pa"
let channel_64x0p5_pa = (@n.xm_64x0p5.nsg13_lv_nmos[igcs] + @n.xm_64x0p5.nsg13_lv_nmos[igcd])*1e12
let gate_64x0p5_pa = i(Vg_64x0p5)*1e12
echo "channel_64x0p5_pa = $&channel_64x0p5_pa"
echo "gate_64x0p5_pa = $&gate_64x0p5_pa"
let channel_128x0p5_pa = (@n.xm_128x0p5.nsg13_lv_nmos[igcs] + @n.xm_128x0p5.nsg13_lv_nmos[igcd])*1e12
let gate_128x0p5_pa = i(Vg_128x0p5)*1e12
echo "channel_128x0p5_pa = $&channel_128x0p5_pa"
echo "gate_128x0p5_pa = $&gate_128x0p5_pa"

* Whole gate current with the drain at VG's level and 0.3 V above it
alter vdrain dc = 0.55
op
let gate_128x2_drain_low_pa = i(Vg_128x2)*1e12
echo "gate_128x2_drain_low_pa = $&gate_128x2_drain_low_pa"
let gate_32x1_drain_low_pa = i(Vg_32x1)*1e12
echo "gate_32x1_drain_low_pa = $&gate_32x1_drain_low_pa"
let gate_128x1_drain_low_pa = i(Vg_128x1)*1e12
echo "gate_128x1_drain_low_pa = $&gate_128x1_drain_low_pa"
let gate_64x0p5_drain_low_pa = i(Vg_64x0p5)*1e12
echo "gate_64x0p5_drain_low_pa = $&gate_64x0p5_drain_low_pa"
let gate_128x0p5_drain_low_pa = i(Vg_128x0p5)*1e12
echo "gate_128x0p5_drain_low_pa = $&gate_128x0p5_drain_low_pa"
alter vdrain dc = 0.85
op
let gate_128x2_drain_high_pa = i(Vg_128x2)*1e12
echo "gate_128x2_drain_high_pa = $&gate_128x2_drain_high_pa"
let gate_32x1_drain_high_pa = i(Vg_32x1)*1e12
echo "gate_32x1_drain_high_pa = $&gate_32x1_drain_high_pa"
let gate_128x1_drain_high_pa = i(Vg_128x1)*1e12
echo "gate_128x1_drain_high_pa = $&gate_128x1_drain_high_pa"
let gate_64x0p5_drain_high_pa = i(Vg_64x0p5)*1e12
echo "gate_64x0p5_drain_high_pa = $&gate_64x0p5_drain_high_pa"
let gate_128x0p5_drain_high_pa = i(Vg_128x0p5)*1e12
echo "gate_128x0p5_drain_high_pa = $&gate_128x0p5_drain_high_pa"
.endc
.end
