string_dac alone under the generator benches' sources

.include corner.inc
.include ../../../build/netlist/string_dac.spice
.include ../../../build/netlist/dc_loop.spice
.option seed=1 reltol=1e-3 method=trap klu

* Supply and reference ramps, the reference through its 100 Ohm source
Vdd VDD 0 pwl(0 0 1u {vdd})
Vref vref_source 0 pwl(0 0 1u 0.9)
Rref vref_source VREF 100

* Power-down through the ramp, released at 12 us with a 2 ns edge
.param release=12u code=15
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}
Vpd pd 0 pwl(0 0 1u {vdd} {release} {vdd} {release + 2n} 0)
Vpdb pdb 0 pwl(0 0 1u 0 {release} 0 {release + 2n} {vdd})
Vcode0 code0 0 pwl(0 0 1u {vdd * bit(code, 0)})
Vcode1 code1 0 pwl(0 0 1u {vdd * bit(code, 1)})
Vcode2 code2 0 pwl(0 0 1u {vdd * bit(code, 2)})
Vcode3 code3 0 pwl(0 0 1u {vdd * bit(code, 3)})

* DC loop on VDACL in park, both CUs tracking OUT
Vout OUT 0 0.55
Vvg VG 0 0.55
Vtrk trk 0 pwl(0 0 1u {vdd})
Vshare share 0 0
Xloop OUT VG VDACL trk trk share trk trk share share pd pdb VDD 0 dc_loop
Xinput VDACQ 0 cap_cmim w=5e-6 l=5e-6 m=1

Xdac VREF code0 code1 code2 code3 VDACQ VDACL pd pdb VDD 0 string_dac

.save v(VREF) v(VDACQ) v(VDACL) i(Vref) i(Vdd)
.control
set num_threads=1
tran 20n 40u 0 100n uic
meas tran vref_end find v(VREF) at=40u
meas tran vdacq_end find v(VDACQ) at=40u
meas tran vdacl_end find v(VDACL) at=40u
meas tran reference_ua find i(Vref) at=40u
.endc
.end
