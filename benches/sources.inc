* Whole-generator testbench sources and load

* Supply ramp in 1 us, references each through 100 Ohm and rising with it
* The decks start from zero with uic, since the operating point in power-down
* fails at ss_cold and in some mismatch samples. With the references up
* before the supply, a trapezoidal run stalled in the ramp at ss_cold.
Vdd VDD 0 pwl(0 0 1u {vdd})
Vref vref_source 0 pwl(0 0 1u {0.9 + 0})
Rref vref_source VREF 100
Va va_source 0 pwl(0 0 1u {0.35 + 0})
Rva va_source VA 100
Vb vb_source 0 pwl(0 0 1u {0.75 + 0})
Rvb vb_source VB 100

* Clock at 1.28 MHz with 2 ns edges
* Keep the pulse source. Its corners are time-step breakpoints, which hold
* ngspice to short steps at every clock edge. A smooth clock without them
* let some of OUT's steps start 30 ns before their clock edge at ss_cold.
Vclk clk_source 0 pulse(0 {vdd} 0 2n 2n 388.625n 781.25n)
Rclk clk_source CLK 50

* Power-down held with the supply ramp and released at the deck's parameter
* release. A design run may pulse PD again.
Vpd pd_source 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 2n} 0 {pd_pulse_at} 0 {pd_pulse_at + 2n} {vdd}
+ {pd_pulse_at + pd_pulse_length} {vdd} {pd_pulse_at + pd_pulse_length + 2n} 0)
Rpd pd_source PD 50

* Step length N and CODE, 1 and 7 unless a run sets them. A design run may
* step CODE to code_next at code_time.
.param steps=1 code=7 code_next=-1 code_time=1
.param pd_pulse_at=1 pd_pulse_length=10u
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}
.func later(place) {bit(code_next < 0 ? code : code_next, place)}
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
Vcode0 CODE0 0 pwl(0 {vdd * bit(code, 0)} {code_time} {vdd * bit(code, 0)} {code_time + 2n} {vdd * later(0)})
Vcode1 CODE1 0 pwl(0 {vdd * bit(code, 1)} {code_time} {vdd * bit(code, 1)} {code_time + 2n} {vdd * later(1)})
Vcode2 CODE2 0 pwl(0 {vdd * bit(code, 2)} {code_time} {vdd * bit(code, 2)} {code_time + 2n} {vdd * later(2)})
Vcode3 CODE3 0 pwl(0 {vdd * bit(code, 3)} {code_time} {vdd * bit(code, 3)} {code_time + 2n} {vdd * later(3)})

* Electrode load, 100 pF in parallel with 10 kOhm to 0.55 V
Cload OUT 0 100p
Rload OUT load_return 10k
Vload load_return 0 {0.55 + 0}
