* SOAVE-STIM held core: the sources that hold the analog core at index 32

* CODE 7, park open and the DC-loop strobes low, unless a deck sets these
* after its include
.param code=7 park_closed=0 loop_running=0 va_ac=0
.func bit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* Supplies and references as in the whole-generator benches
Vdd VDD 0 {vdd}
Vref vref_source 0 {0.9 + 0}
Rref vref_source VREF 100
Va va_source 0 dc {0.35 + 0} ac {va_ac}
Rva va_source VA 100
Vb vb_source 0 {0.75 + 0}
Rvb vb_source VB 100
Vclk CLK 0 0
Vpd PD 0 0

* Index 32, cells 1 to 32 on VB
Vsel1 sel1 0 {vdd}
Vsel2 sel2 0 {vdd}
Vsel3 sel3 0 {vdd}
Vsel4 sel4 0 {vdd}
Vsel5 sel5 0 {vdd}
Vsel6 sel6 0 {vdd}
Vsel7 sel7 0 {vdd}
Vsel8 sel8 0 {vdd}
Vsel9 sel9 0 {vdd}
Vsel10 sel10 0 {vdd}
Vsel11 sel11 0 {vdd}
Vsel12 sel12 0 {vdd}
Vsel13 sel13 0 {vdd}
Vsel14 sel14 0 {vdd}
Vsel15 sel15 0 {vdd}
Vsel16 sel16 0 {vdd}
Vsel17 sel17 0 {vdd}
Vsel18 sel18 0 {vdd}
Vsel19 sel19 0 {vdd}
Vsel20 sel20 0 {vdd}
Vsel21 sel21 0 {vdd}
Vsel22 sel22 0 {vdd}
Vsel23 sel23 0 {vdd}
Vsel24 sel24 0 {vdd}
Vsel25 sel25 0 {vdd}
Vsel26 sel26 0 {vdd}
Vsel27 sel27 0 {vdd}
Vsel28 sel28 0 {vdd}
Vsel29 sel29 0 {vdd}
Vsel30 sel30 0 {vdd}
Vsel31 sel31 0 {vdd}
Vsel32 sel32 0 {vdd}
Vsel33 sel33 0 0
Vsel34 sel34 0 0
Vsel35 sel35 0 0
Vsel36 sel36 0 0
Vsel37 sel37 0 0
Vsel38 sel38 0 0
Vsel39 sel39 0 0
Vsel40 sel40 0 0
Vsel41 sel41 0 0
Vsel42 sel42 0 0
Vsel43 sel43 0 0
Vsel44 sel44 0 0
Vsel45 sel45 0 0
Vsel46 sel46 0 0
Vsel47 sel47 0 0
Vsel48 sel48 0 0
Vsel49 sel49 0 0
Vsel50 sel50 0 0
Vsel51 sel51 0 0
Vsel52 sel52 0 0
Vsel53 sel53 0 0
Vsel54 sel54 0 0
Vsel55 sel55 0 0
Vsel56 sel56 0 0
Vsel57 sel57 0 0
Vsel58 sel58 0 0
Vsel59 sel59 0 0
Vsel60 sel60 0 0
Vsel61 sel61 0 0
Vsel62 sel62 0 0
Vsel63 sel63 0 0
Vsel64 sel64 0 0

* Park and drive
Vpark park 0 {vdd * park_closed}
Vdrive drive 0 {vdd}

* DC-loop strobes
* With loop_running = 1 they repeat a cycle of 5.4 us in the sequencer's
* order. Both CUs track OUT from time zero, CU1 holds at 0.4 us and CU2 at
* 0.8 us, the plates share for a clock from 1.4 us, and CT returns to VG as
* share_done falls at 2.96 us. Both CUs track again from 4 us. Each late
* copy lags half a clock, as the sequencer's phi1 copies do. With
* loop_running = 0 every strobe stays low, which holds CT on VG.
Vtrk1 trk1 0 pulse({vdd * loop_running} 0 0.4u 1n 1n 3.598u 5.4u)
Vtrk1_late trk1_late 0 pulse({vdd * loop_running} 0 0.790625u 1n 1n 3.598u 5.4u)
Vtrk2 trk2 0 pulse({vdd * loop_running} 0 0.8u 1n 1n 3.198u 5.4u)
Vtrk2_late trk2_late 0 pulse({vdd * loop_running} 0 1.190625u 1n 1n 3.198u 5.4u)
Vshare share 0 pulse(0 {vdd * loop_running} 1.4u 1n 1n 780.25n 5.4u)
Vshare_late share_late 0 pulse(0 {vdd * loop_running} 1.790625u 1n 1n 780.25n 5.4u)
Vshare_done share_done 0 pulse(0 {vdd * loop_running} 2.18125u 1n 1n 780.25n 5.4u)

* CODE
Vcode0 codeq0 0 {vdd * bit(code, 0)}
Vcode1 codeq1 0 {vdd * bit(code, 1)}
Vcode2 codeq2 0 {vdd * bit(code, 2)}
Vcode3 codeq3 0 {vdd * bit(code, 3)}

* Tie every node to ground through 1 TOhm for the operating point. The
* hold leaves the loop's CU plates between open switches. Without the
* shunts Newton finds no operating point at tt and ss_cold, and the noise
* run returns NaN at ss_cold. The shunts add no noise source.
.option rshunt=1e12
