SOAVE-STIM string DAC taps at all 16 codes, for the model

Vdd VDD 0 {vdd}

* One powered DAC a code, each with its own VREF source
Vref0 vref_source0 0 {0.9 + 0}
Rref0 vref_source0 vref0 100
Xdac0 vref0 0 0 0 0 vdacq0 vdacl0 0 VDD VDD 0 string_dac
Vref1 vref_source1 0 {0.9 + 0}
Rref1 vref_source1 vref1 100
Xdac1 vref1 VDD 0 0 0 vdacq1 vdacl1 0 VDD VDD 0 string_dac
Vref2 vref_source2 0 {0.9 + 0}
Rref2 vref_source2 vref2 100
Xdac2 vref2 0 VDD 0 0 vdacq2 vdacl2 0 VDD VDD 0 string_dac
Vref3 vref_source3 0 {0.9 + 0}
Rref3 vref_source3 vref3 100
Xdac3 vref3 VDD VDD 0 0 vdacq3 vdacl3 0 VDD VDD 0 string_dac
Vref4 vref_source4 0 {0.9 + 0}
Rref4 vref_source4 vref4 100
Xdac4 vref4 0 0 VDD 0 vdacq4 vdacl4 0 VDD VDD 0 string_dac
Vref5 vref_source5 0 {0.9 + 0}
Rref5 vref_source5 vref5 100
Xdac5 vref5 VDD 0 VDD 0 vdacq5 vdacl5 0 VDD VDD 0 string_dac
Vref6 vref_source6 0 {0.9 + 0}
Rref6 vref_source6 vref6 100
Xdac6 vref6 0 VDD VDD 0 vdacq6 vdacl6 0 VDD VDD 0 string_dac
Vref7 vref_source7 0 {0.9 + 0}
Rref7 vref_source7 vref7 100
Xdac7 vref7 VDD VDD VDD 0 vdacq7 vdacl7 0 VDD VDD 0 string_dac
Vref8 vref_source8 0 {0.9 + 0}
Rref8 vref_source8 vref8 100
Xdac8 vref8 0 0 0 VDD vdacq8 vdacl8 0 VDD VDD 0 string_dac
Vref9 vref_source9 0 {0.9 + 0}
Rref9 vref_source9 vref9 100
Xdac9 vref9 VDD 0 0 VDD vdacq9 vdacl9 0 VDD VDD 0 string_dac
Vref10 vref_source10 0 {0.9 + 0}
Rref10 vref_source10 vref10 100
Xdac10 vref10 0 VDD 0 VDD vdacq10 vdacl10 0 VDD VDD 0 string_dac
Vref11 vref_source11 0 {0.9 + 0}
Rref11 vref_source11 vref11 100
Xdac11 vref11 VDD VDD 0 VDD vdacq11 vdacl11 0 VDD VDD 0 string_dac
Vref12 vref_source12 0 {0.9 + 0}
Rref12 vref_source12 vref12 100
Xdac12 vref12 0 0 VDD VDD vdacq12 vdacl12 0 VDD VDD 0 string_dac
Vref13 vref_source13 0 {0.9 + 0}
Rref13 vref_source13 vref13 100
Xdac13 vref13 VDD 0 VDD VDD vdacq13 vdacl13 0 VDD VDD 0 string_dac
Vref14 vref_source14 0 {0.9 + 0}
Rref14 vref_source14 vref14 100
Xdac14 vref14 0 VDD VDD VDD vdacq14 vdacl14 0 VDD VDD 0 string_dac
Vref15 vref_source15 0 {0.9 + 0}
Rref15 vref_source15 vref15 100
Xdac15 vref15 VDD VDD VDD VDD vdacq15 vdacl15 0 VDD VDD 0 string_dac

* Read VDACQ and VDACL at every code
.control
set num_threads=1
op
let vdacq_0 = v(vdacq0)
print vdacq_0
let vdacq_1 = v(vdacq1)
print vdacq_1
let vdacq_2 = v(vdacq2)
print vdacq_2
let vdacq_3 = v(vdacq3)
print vdacq_3
let vdacq_4 = v(vdacq4)
print vdacq_4
let vdacq_5 = v(vdacq5)
print vdacq_5
let vdacq_6 = v(vdacq6)
print vdacq_6
let vdacq_7 = v(vdacq7)
print vdacq_7
let vdacq_8 = v(vdacq8)
print vdacq_8
let vdacq_9 = v(vdacq9)
print vdacq_9
let vdacq_10 = v(vdacq10)
print vdacq_10
let vdacq_11 = v(vdacq11)
print vdacq_11
let vdacq_12 = v(vdacq12)
print vdacq_12
let vdacq_13 = v(vdacq13)
print vdacq_13
let vdacq_14 = v(vdacq14)
print vdacq_14
let vdacq_15 = v(vdacq15)
print vdacq_15
let vdacl_0 = v(vdacl0)
print vdacl_0
let vdacl_1 = v(vdacl1)
print vdacl_1
let vdacl_2 = v(vdacl2)
print vdacl_2
let vdacl_3 = v(vdacl3)
print vdacl_3
let vdacl_4 = v(vdacl4)
print vdacl_4
let vdacl_5 = v(vdacl5)
print vdacl_5
let vdacl_6 = v(vdacl6)
print vdacl_6
let vdacl_7 = v(vdacl7)
print vdacl_7
let vdacl_8 = v(vdacl8)
print vdacl_8
let vdacl_9 = v(vdacl9)
print vdacl_9
let vdacl_10 = v(vdacl10)
print vdacl_10
let vdacl_11 = v(vdacl11)
print vdacl_11
let vdacl_12 = v(vdacl12)
print vdacl_12
let vdacl_13 = v(vdacl13)
print vdacl_13
let vdacl_14 = v(vdacl14)
print vdacl_14
let vdacl_15 = v(vdacl15)
print vdacl_15
.endc
.end
