SOAVE-STIM output current in power-down, whole core

.include ../spice/soave_stim.spice

* Supplies and references settled, PD high and the clock stopped low
Vdd VDD 0 {vdd}
Vref vref_source 0 {0.9 + 0}
Rref vref_source VREF 100
Va va_source 0 {0.35 + 0}
Rva va_source VA 100
Vb vb_source 0 {0.75 + 0}
Rvb vb_source VB 100
Vclk clk_source 0 0
Rclk clk_source CLK 50
Vpd pd_source 0 {vdd}
Rpd pd_source PD 50

* Sequencer outputs held low, as its isolation gates hold them while the logic
* supply is off, each through the output resistance of a kit gate
.param logic_low=0
Vlow logic_low 0 {logic_low}
Rpark logic_low park 1k
Rdrive logic_low drive 1k
Rtrk1 logic_low trk1 1k
Rtrk2 logic_low trk2 1k
Rshare logic_low share 1k
Rtrk1_late logic_low trk1_late 1k
Rtrk2_late logic_low trk2_late 1k
Rshare_late logic_low share_late 1k
Rshare_done logic_low share_done 1k
Rcode0 logic_low codeq0 1k
Rcode1 logic_low codeq1 1k
Rcode2 logic_low codeq2 1k
Rcode3 logic_low codeq3 1k
Rsel1 logic_low sel1 1k
Rsel2 logic_low sel2 1k
Rsel3 logic_low sel3 1k
Rsel4 logic_low sel4 1k
Rsel5 logic_low sel5 1k
Rsel6 logic_low sel6 1k
Rsel7 logic_low sel7 1k
Rsel8 logic_low sel8 1k
Rsel9 logic_low sel9 1k
Rsel10 logic_low sel10 1k
Rsel11 logic_low sel11 1k
Rsel12 logic_low sel12 1k
Rsel13 logic_low sel13 1k
Rsel14 logic_low sel14 1k
Rsel15 logic_low sel15 1k
Rsel16 logic_low sel16 1k
Rsel17 logic_low sel17 1k
Rsel18 logic_low sel18 1k
Rsel19 logic_low sel19 1k
Rsel20 logic_low sel20 1k
Rsel21 logic_low sel21 1k
Rsel22 logic_low sel22 1k
Rsel23 logic_low sel23 1k
Rsel24 logic_low sel24 1k
Rsel25 logic_low sel25 1k
Rsel26 logic_low sel26 1k
Rsel27 logic_low sel27 1k
Rsel28 logic_low sel28 1k
Rsel29 logic_low sel29 1k
Rsel30 logic_low sel30 1k
Rsel31 logic_low sel31 1k
Rsel32 logic_low sel32 1k
Rsel33 logic_low sel33 1k
Rsel34 logic_low sel34 1k
Rsel35 logic_low sel35 1k
Rsel36 logic_low sel36 1k
Rsel37 logic_low sel37 1k
Rsel38 logic_low sel38 1k
Rsel39 logic_low sel39 1k
Rsel40 logic_low sel40 1k
Rsel41 logic_low sel41 1k
Rsel42 logic_low sel42 1k
Rsel43 logic_low sel43 1k
Rsel44 logic_low sel44 1k
Rsel45 logic_low sel45 1k
Rsel46 logic_low sel46 1k
Rsel47 logic_low sel47 1k
Rsel48 logic_low sel48 1k
Rsel49 logic_low sel49 1k
Rsel50 logic_low sel50 1k
Rsel51 logic_low sel51 1k
Rsel52 logic_low sel52 1k
Rsel53 logic_low sel53 1k
Rsel54 logic_low sel54 1k
Rsel55 logic_low sel55 1k
Rsel56 logic_low sel56 1k
Rsel57 logic_low sel57 1k
Rsel58 logic_low sel58 1k
Rsel59 logic_low sel59 1k
Rsel60 logic_low sel60 1k
Rsel61 logic_low sel61 1k
Rsel62 logic_low sel62 1k
Rsel63 logic_low sel63 1k
Rsel64 logic_low sel64 1k

* Core, every block as transistors
Xcore VDD 0 VREF VA VB CLK PD OUT phi1 phi2 rstb sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 park drive trk1 trk2 share trk1_late trk2_late share_late share_done codeq0 codeq1 codeq2 codeq3 VDDL soave_stim_core

* OUT held at the trough of CODE 0, then at the crest of CODE 15
.param out_level=0.28
Vout out_source 0 {out_level}
Vmeter out_source OUT 0

* Read the settled state of a long power-down as an operating point. The CU
* and loop plates settle over seconds behind off switches, so a transient
* window of some microseconds still holds their charging currents.
* Tie every node to ground through 1 TOhm, as the drift bench does, since the
* plates between open switches leave Newton no solution otherwise. The shunt
* on OUT carries v(OUT)/1e12, which the figures take off.
.option rshunt=1e12

.control
set num_threads=1

* OUT at 0.28 V, kept in a shell variable across the second operating point
op
let current_low_na = (i(Vmeter) - v(OUT)/1e12)*1e9
set current_low_text = "$&current_low_na"

* OUT at 0.83 V
alterparam out_level=0.83
reset
op
let current_high_na = (i(Vmeter) - v(OUT)/1e12)*1e9

* Current from the holding source into OUT, in nA
let current_low_na = $current_low_text
let magnitudes = vector(2)
let magnitudes[0] = abs(current_low_na)
let magnitudes[1] = abs(current_high_na)
let current_na = vecmax(magnitudes)
echo "current_low_na = $&current_low_na"
echo "current_high_na = $&current_high_na"
echo "current_na = $&current_na"
.endc
.end
