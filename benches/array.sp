SOAVE-STIM sine array alone, charge into a held VG over one period

* Step k (1 to 64) raises sel k and moves its top plates from VA to VB.
* Step 129 - k lowers it again, so one period of 128 steps runs from the
* trough (every select low) to the crest and back. A step here is 200 ns,
* which leaves the switch drivers and the 100 Ohm references settled well
* before the next edge.

.param step=200n edge=1n

* Supplies, power-down held low, references through 100 Ohm
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vva vasource 0 {0.35 + 0}
rva vasource va 100
vvb vbsource 0 {0.75 + 0}
rvb vbsource vb 100

* VG held at 0.55 V; its source's current is the array's charge
vvg vg 0 {0.55 + 0}

* Charge probe: the VG source's current into 1 pF, so 1 V stands for 1 pC.
* The probe's capacitor is integrated with the same method and steps as the
* array's, so its charge is exact at any step size. Integrating the saved
* current afterwards is not, since ngspice takes first-order steps after each
* edge, and that error reached 2 fC, near the harmonics being measured.
fprobe 0 charge vvg 1
cprobe charge 0 1p
rprobe charge 0 1e15

* Thermometer selects through 1 kOhm, each a pulse with 1 ns edges
vsel1 selsource1 0 pulse(0 {vdd} {1 * step} {edge} {edge} {(129 - 2 * 1) * step - edge} {200 * step})
rsel1 selsource1 sel1 1k
vsel2 selsource2 0 pulse(0 {vdd} {2 * step} {edge} {edge} {(129 - 2 * 2) * step - edge} {200 * step})
rsel2 selsource2 sel2 1k
vsel3 selsource3 0 pulse(0 {vdd} {3 * step} {edge} {edge} {(129 - 2 * 3) * step - edge} {200 * step})
rsel3 selsource3 sel3 1k
vsel4 selsource4 0 pulse(0 {vdd} {4 * step} {edge} {edge} {(129 - 2 * 4) * step - edge} {200 * step})
rsel4 selsource4 sel4 1k
vsel5 selsource5 0 pulse(0 {vdd} {5 * step} {edge} {edge} {(129 - 2 * 5) * step - edge} {200 * step})
rsel5 selsource5 sel5 1k
vsel6 selsource6 0 pulse(0 {vdd} {6 * step} {edge} {edge} {(129 - 2 * 6) * step - edge} {200 * step})
rsel6 selsource6 sel6 1k
vsel7 selsource7 0 pulse(0 {vdd} {7 * step} {edge} {edge} {(129 - 2 * 7) * step - edge} {200 * step})
rsel7 selsource7 sel7 1k
vsel8 selsource8 0 pulse(0 {vdd} {8 * step} {edge} {edge} {(129 - 2 * 8) * step - edge} {200 * step})
rsel8 selsource8 sel8 1k
vsel9 selsource9 0 pulse(0 {vdd} {9 * step} {edge} {edge} {(129 - 2 * 9) * step - edge} {200 * step})
rsel9 selsource9 sel9 1k
vsel10 selsource10 0 pulse(0 {vdd} {10 * step} {edge} {edge} {(129 - 2 * 10) * step - edge} {200 * step})
rsel10 selsource10 sel10 1k
vsel11 selsource11 0 pulse(0 {vdd} {11 * step} {edge} {edge} {(129 - 2 * 11) * step - edge} {200 * step})
rsel11 selsource11 sel11 1k
vsel12 selsource12 0 pulse(0 {vdd} {12 * step} {edge} {edge} {(129 - 2 * 12) * step - edge} {200 * step})
rsel12 selsource12 sel12 1k
vsel13 selsource13 0 pulse(0 {vdd} {13 * step} {edge} {edge} {(129 - 2 * 13) * step - edge} {200 * step})
rsel13 selsource13 sel13 1k
vsel14 selsource14 0 pulse(0 {vdd} {14 * step} {edge} {edge} {(129 - 2 * 14) * step - edge} {200 * step})
rsel14 selsource14 sel14 1k
vsel15 selsource15 0 pulse(0 {vdd} {15 * step} {edge} {edge} {(129 - 2 * 15) * step - edge} {200 * step})
rsel15 selsource15 sel15 1k
vsel16 selsource16 0 pulse(0 {vdd} {16 * step} {edge} {edge} {(129 - 2 * 16) * step - edge} {200 * step})
rsel16 selsource16 sel16 1k
vsel17 selsource17 0 pulse(0 {vdd} {17 * step} {edge} {edge} {(129 - 2 * 17) * step - edge} {200 * step})
rsel17 selsource17 sel17 1k
vsel18 selsource18 0 pulse(0 {vdd} {18 * step} {edge} {edge} {(129 - 2 * 18) * step - edge} {200 * step})
rsel18 selsource18 sel18 1k
vsel19 selsource19 0 pulse(0 {vdd} {19 * step} {edge} {edge} {(129 - 2 * 19) * step - edge} {200 * step})
rsel19 selsource19 sel19 1k
vsel20 selsource20 0 pulse(0 {vdd} {20 * step} {edge} {edge} {(129 - 2 * 20) * step - edge} {200 * step})
rsel20 selsource20 sel20 1k
vsel21 selsource21 0 pulse(0 {vdd} {21 * step} {edge} {edge} {(129 - 2 * 21) * step - edge} {200 * step})
rsel21 selsource21 sel21 1k
vsel22 selsource22 0 pulse(0 {vdd} {22 * step} {edge} {edge} {(129 - 2 * 22) * step - edge} {200 * step})
rsel22 selsource22 sel22 1k
vsel23 selsource23 0 pulse(0 {vdd} {23 * step} {edge} {edge} {(129 - 2 * 23) * step - edge} {200 * step})
rsel23 selsource23 sel23 1k
vsel24 selsource24 0 pulse(0 {vdd} {24 * step} {edge} {edge} {(129 - 2 * 24) * step - edge} {200 * step})
rsel24 selsource24 sel24 1k
vsel25 selsource25 0 pulse(0 {vdd} {25 * step} {edge} {edge} {(129 - 2 * 25) * step - edge} {200 * step})
rsel25 selsource25 sel25 1k
vsel26 selsource26 0 pulse(0 {vdd} {26 * step} {edge} {edge} {(129 - 2 * 26) * step - edge} {200 * step})
rsel26 selsource26 sel26 1k
vsel27 selsource27 0 pulse(0 {vdd} {27 * step} {edge} {edge} {(129 - 2 * 27) * step - edge} {200 * step})
rsel27 selsource27 sel27 1k
vsel28 selsource28 0 pulse(0 {vdd} {28 * step} {edge} {edge} {(129 - 2 * 28) * step - edge} {200 * step})
rsel28 selsource28 sel28 1k
vsel29 selsource29 0 pulse(0 {vdd} {29 * step} {edge} {edge} {(129 - 2 * 29) * step - edge} {200 * step})
rsel29 selsource29 sel29 1k
vsel30 selsource30 0 pulse(0 {vdd} {30 * step} {edge} {edge} {(129 - 2 * 30) * step - edge} {200 * step})
rsel30 selsource30 sel30 1k
vsel31 selsource31 0 pulse(0 {vdd} {31 * step} {edge} {edge} {(129 - 2 * 31) * step - edge} {200 * step})
rsel31 selsource31 sel31 1k
vsel32 selsource32 0 pulse(0 {vdd} {32 * step} {edge} {edge} {(129 - 2 * 32) * step - edge} {200 * step})
rsel32 selsource32 sel32 1k
vsel33 selsource33 0 pulse(0 {vdd} {33 * step} {edge} {edge} {(129 - 2 * 33) * step - edge} {200 * step})
rsel33 selsource33 sel33 1k
vsel34 selsource34 0 pulse(0 {vdd} {34 * step} {edge} {edge} {(129 - 2 * 34) * step - edge} {200 * step})
rsel34 selsource34 sel34 1k
vsel35 selsource35 0 pulse(0 {vdd} {35 * step} {edge} {edge} {(129 - 2 * 35) * step - edge} {200 * step})
rsel35 selsource35 sel35 1k
vsel36 selsource36 0 pulse(0 {vdd} {36 * step} {edge} {edge} {(129 - 2 * 36) * step - edge} {200 * step})
rsel36 selsource36 sel36 1k
vsel37 selsource37 0 pulse(0 {vdd} {37 * step} {edge} {edge} {(129 - 2 * 37) * step - edge} {200 * step})
rsel37 selsource37 sel37 1k
vsel38 selsource38 0 pulse(0 {vdd} {38 * step} {edge} {edge} {(129 - 2 * 38) * step - edge} {200 * step})
rsel38 selsource38 sel38 1k
vsel39 selsource39 0 pulse(0 {vdd} {39 * step} {edge} {edge} {(129 - 2 * 39) * step - edge} {200 * step})
rsel39 selsource39 sel39 1k
vsel40 selsource40 0 pulse(0 {vdd} {40 * step} {edge} {edge} {(129 - 2 * 40) * step - edge} {200 * step})
rsel40 selsource40 sel40 1k
vsel41 selsource41 0 pulse(0 {vdd} {41 * step} {edge} {edge} {(129 - 2 * 41) * step - edge} {200 * step})
rsel41 selsource41 sel41 1k
vsel42 selsource42 0 pulse(0 {vdd} {42 * step} {edge} {edge} {(129 - 2 * 42) * step - edge} {200 * step})
rsel42 selsource42 sel42 1k
vsel43 selsource43 0 pulse(0 {vdd} {43 * step} {edge} {edge} {(129 - 2 * 43) * step - edge} {200 * step})
rsel43 selsource43 sel43 1k
vsel44 selsource44 0 pulse(0 {vdd} {44 * step} {edge} {edge} {(129 - 2 * 44) * step - edge} {200 * step})
rsel44 selsource44 sel44 1k
vsel45 selsource45 0 pulse(0 {vdd} {45 * step} {edge} {edge} {(129 - 2 * 45) * step - edge} {200 * step})
rsel45 selsource45 sel45 1k
vsel46 selsource46 0 pulse(0 {vdd} {46 * step} {edge} {edge} {(129 - 2 * 46) * step - edge} {200 * step})
rsel46 selsource46 sel46 1k
vsel47 selsource47 0 pulse(0 {vdd} {47 * step} {edge} {edge} {(129 - 2 * 47) * step - edge} {200 * step})
rsel47 selsource47 sel47 1k
vsel48 selsource48 0 pulse(0 {vdd} {48 * step} {edge} {edge} {(129 - 2 * 48) * step - edge} {200 * step})
rsel48 selsource48 sel48 1k
vsel49 selsource49 0 pulse(0 {vdd} {49 * step} {edge} {edge} {(129 - 2 * 49) * step - edge} {200 * step})
rsel49 selsource49 sel49 1k
vsel50 selsource50 0 pulse(0 {vdd} {50 * step} {edge} {edge} {(129 - 2 * 50) * step - edge} {200 * step})
rsel50 selsource50 sel50 1k
vsel51 selsource51 0 pulse(0 {vdd} {51 * step} {edge} {edge} {(129 - 2 * 51) * step - edge} {200 * step})
rsel51 selsource51 sel51 1k
vsel52 selsource52 0 pulse(0 {vdd} {52 * step} {edge} {edge} {(129 - 2 * 52) * step - edge} {200 * step})
rsel52 selsource52 sel52 1k
vsel53 selsource53 0 pulse(0 {vdd} {53 * step} {edge} {edge} {(129 - 2 * 53) * step - edge} {200 * step})
rsel53 selsource53 sel53 1k
vsel54 selsource54 0 pulse(0 {vdd} {54 * step} {edge} {edge} {(129 - 2 * 54) * step - edge} {200 * step})
rsel54 selsource54 sel54 1k
vsel55 selsource55 0 pulse(0 {vdd} {55 * step} {edge} {edge} {(129 - 2 * 55) * step - edge} {200 * step})
rsel55 selsource55 sel55 1k
vsel56 selsource56 0 pulse(0 {vdd} {56 * step} {edge} {edge} {(129 - 2 * 56) * step - edge} {200 * step})
rsel56 selsource56 sel56 1k
vsel57 selsource57 0 pulse(0 {vdd} {57 * step} {edge} {edge} {(129 - 2 * 57) * step - edge} {200 * step})
rsel57 selsource57 sel57 1k
vsel58 selsource58 0 pulse(0 {vdd} {58 * step} {edge} {edge} {(129 - 2 * 58) * step - edge} {200 * step})
rsel58 selsource58 sel58 1k
vsel59 selsource59 0 pulse(0 {vdd} {59 * step} {edge} {edge} {(129 - 2 * 59) * step - edge} {200 * step})
rsel59 selsource59 sel59 1k
vsel60 selsource60 0 pulse(0 {vdd} {60 * step} {edge} {edge} {(129 - 2 * 60) * step - edge} {200 * step})
rsel60 selsource60 sel60 1k
vsel61 selsource61 0 pulse(0 {vdd} {61 * step} {edge} {edge} {(129 - 2 * 61) * step - edge} {200 * step})
rsel61 selsource61 sel61 1k
vsel62 selsource62 0 pulse(0 {vdd} {62 * step} {edge} {edge} {(129 - 2 * 62) * step - edge} {200 * step})
rsel62 selsource62 sel62 1k
vsel63 selsource63 0 pulse(0 {vdd} {63 * step} {edge} {edge} {(129 - 2 * 63) * step - edge} {200 * step})
rsel63 selsource63 sel63 1k
vsel64 selsource64 0 pulse(0 {vdd} {64 * step} {edge} {edge} {(129 - 2 * 64) * step - edge} {200 * step})
rsel64 selsource64 sel64 1k

xdut va vb vg sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63 sel64 pd vdd vss sine_array

* Solve with KLU, which ran this bench 1.4 times as fast as the default solver
.option klu
.save v(charge)

* Let the step grow to a whole step between edges, since the charge is flat
* there and the pulse corners still set a time point at every edge
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 25.8u 0 200n
let charge = v(charge) * 1e-12
wrdata array_charge.txt charge
.endc

.end
