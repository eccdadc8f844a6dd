SOAVE-STIM wake-up after a long power-down, whole generator

.include ../../spice/soave_stim.spice

* Supplies and references at their levels from the start, each reference
* through 100 Ohm as in benches/sources.inc
Vdd VDD 0 {vdd}
Vref vref_source 0 {0.9 + 0}
Rref vref_source VREF 100
Va va_source 0 {0.35 + 0}
Rva va_source VA 100
Vb vb_source 0 {0.75 + 0}
Rvb vb_source VB 100

* Clock at 1.28 MHz with 2 ns edges, as in benches/sources.inc
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50

* Power-down held from the operating point and released at 12 us. The
* operating point stands for a power-down of unlimited length, so every
* node that the power-down leaves floating or leaking, the CU plates among
* them, starts where leakage takes it, which no 10 ms run would pass.
.param release=12u
Vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
Rpd pd_source PD 50

* N = 1 and CODE 7
.param steps=1 code=7
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}
Vn0 N0 0 {vdd * bit(steps, 0)}
Vn1 N1 0 {vdd * bit(steps, 1)}
Vn2 N2 0 {vdd * bit(steps, 2)}
Vn3 N3 0 {vdd * bit(steps, 3)}
Vn4 N4 0 {vdd * bit(steps, 4)}
Vn5 N5 0 {vdd * bit(steps, 5)}
Vn6 N6 0 {vdd * bit(steps, 6)}
Vn7 N7 0 {vdd * bit(steps, 7)}
Vn8 N8 0 {vdd * bit(steps, 8)}
Vn9 N9 0 {vdd * bit(steps, 9)}
Vn10 N10 0 {vdd * bit(steps, 10)}
Vn11 N11 0 {vdd * bit(steps, 11)}
Vn12 N12 0 {vdd * bit(steps, 12)}
Vn13 N13 0 {vdd * bit(steps, 13)}
Vcode0 CODE0 0 {vdd * bit(code, 0)}
Vcode1 CODE1 0 {vdd * bit(code, 1)}
Vcode2 CODE2 0 {vdd * bit(code, 2)}
Vcode3 CODE3 0 {vdd * bit(code, 3)}

* Electrode load, 100 pF in parallel with 10 kOhm to 0.55 V
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}

* Generator
Xdut VDD 0 VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 CODE0 CODE1 CODE2 CODE3 OUT soave_stim
.options klu
.include ../../benches/step_guide_late.inc

.save v(OUT) v(xdut.park) v(PD) v(xdut.xcore.xloop.top1) v(xdut.xcore.xloop.top2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Start from the operating point in power-down, not from zero
tran 20n 224u 0 100n
let out = v(OUT)
let park = v(xdut.park)
let pd = v(PD)
let top1 = v(xdut.xcore.xloop.top1)
let top2 = v(xdut.xcore.xloop.top2)
wrdata record.txt out park pd top1 top2
.endc

.end
