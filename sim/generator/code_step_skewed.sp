SOAVE-STIM CODE step with its bits skewed across a phi1 edge, whole generator

.include ../../spice/soave_stim.spice
.include ../../benches/sources.inc

* Release power-down at 12 us and step CODE bit by bit near 140 us. The bits
* set in first_bits move at code_time and the others code_skew later. The
* phi1 edge of clock 180 (CLK rising at 140.625 us) falls between them, so
* the sequencer's first flops sample a mix of old and new bits there (1111
* for 7 to 8 with CODE3 first), and the new CODE on the next edges. The
* sequencer must apply the new CODE alone, at the next mean crossing near
* 164 us under an 8-clock park.
.param release=12u code_time=140.4u code_skew=500n first_bits=8
.func lands(place) {code_time + code_skew * (1 - bit(first_bits, place))}
.include ../../benches/step_guide_late.inc

* Drive the generator's CODE pins from skewed sources. The CODE sources of
* sources.inc drive CODE0 to CODE3, which nothing else reads here.
Vskew0 CODE_SKEWED0 0 pwl(0 {vdd * bit(code, 0)} {lands(0)} {vdd * bit(code, 0)} {lands(0) + 2n} {vdd * later(0)})
Vskew1 CODE_SKEWED1 0 pwl(0 {vdd * bit(code, 1)} {lands(1)} {vdd * bit(code, 1)} {lands(1) + 2n} {vdd * later(1)})
Vskew2 CODE_SKEWED2 0 pwl(0 {vdd * bit(code, 2)} {lands(2)} {vdd * bit(code, 2)} {lands(2) + 2n} {vdd * later(2)})
Vskew3 CODE_SKEWED3 0 pwl(0 {vdd * bit(code, 3)} {lands(3)} {vdd * bit(code, 3)} {lands(3) + 2n} {vdd * later(3)})

* Generator, solver and damping as in the whole-generator testbench
Xdut VDD 0 VREF VA VB CLK PD N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13
+ CODE_SKEWED0 CODE_SKEWED1 CODE_SKEWED2 CODE_SKEWED3 OUT soave_stim
.options klu
.options xmu=0.49

.save v(OUT) v(xdut.park) v(xdut.phi1) v(CODE_SKEWED0) v(CODE_SKEWED1) v(CODE_SKEWED2) v(CODE_SKEWED3)
+ v(xdut.codeq0) v(xdut.codeq1) v(xdut.codeq2) v(xdut.codeq3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Run to 280 us, a whole period after the CODE park
tran 20n 280u 0 100n uic

* Weigh the pins and the applied CODE bits, each a code times the supply
let out = v(OUT)
let park = v(xdut.park)
let phi1 = v(xdut.phi1)
let pins = v(CODE_SKEWED0) + 2 * v(CODE_SKEWED1) + 4 * v(CODE_SKEWED2) + 8 * v(CODE_SKEWED3)
let applied = v(xdut.codeq0) + 2 * v(xdut.codeq1) + 4 * v(xdut.codeq2) + 8 * v(xdut.codeq3)
wrdata record.txt out park phi1 pins applied
.endc

.end
