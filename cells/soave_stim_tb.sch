v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {soave_stim_tb: the SOAVE-STIM macro with its electrode load and the sources of the whole-generator benches} -1100 -760 0 0 0.5 0.5 {}
T {Supply ramp in 1 us, references and CLK through their source resistors, PD released at 12 us.
N and CODE follow the parameters steps and code in the code block. Run make all first: the macro's
symbol includes the leaf netlists, the drawn switch and the array from build/ and spice/.} -1100 -680 0 0 0.25 0.25 {}
C {soave_stim.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -880 120 0 0 {name=Vdd value="pwl(0 0 1u \{vdd\})"}
N -880 90 -880 -400 {lab=VDD}
N -880 -400 0 -400 {lab=VDD}
N 0 -400 0 -340 {lab=VDD}
C {lab_wire.sym} -440 -400 0 0 {name=l_vdd lab=VDD}
N -880 150 -880 180 {}
C {gnd.sym} -880 180 0 0 {name=l_g0 lab=GND}
N 0 340 0 380 {}
C {gnd.sym} 0 380 0 0 {name=l_g1 lab=GND}
N -480 -160 -240 -160 {lab=PD}
N -480 -30 -480 -160 {lab=PD}
C {lab_pin.sym} -260 -160 0 1 {name=l_pd lab=PD}
C {res.sym} -480 0 0 0 {name=Rpd value=50 m=1}
N -480 30 -480 90 {lab=pd_source}
C {lab_pin.sym} -480 60 0 1 {name=l_pd_source lab=pd_source}
C {vsource.sym} -480 120 0 0 {name=Vpd value="pwl(0 0 1u \{vdd\} \{release\} \{vdd\} \{release + 2n\} 0)"}
N -480 150 -480 180 {}
C {gnd.sym} -480 180 0 0 {name=l_gpd lab=GND}
N -560 -180 -240 -180 {lab=CLK}
N -560 -30 -560 -180 {lab=CLK}
C {lab_pin.sym} -260 -180 0 1 {name=l_clk lab=CLK}
C {res.sym} -560 0 0 0 {name=Rclk value=50 m=1}
N -560 30 -560 90 {lab=clk_source}
C {lab_pin.sym} -560 60 0 1 {name=l_clk_source lab=clk_source}
C {vsource.sym} -560 120 0 0 {name=Vclk value="pulse(0 \{vdd\} 0 2n 2n 388.625n 781.25n)"}
N -560 150 -560 180 {}
C {gnd.sym} -560 180 0 0 {name=l_gclk lab=GND}
N -640 -220 -240 -220 {lab=VB}
N -640 -30 -640 -220 {lab=VB}
C {lab_pin.sym} -260 -220 0 1 {name=l_vb lab=VB}
C {res.sym} -640 0 0 0 {name=Rvb value=100 m=1}
N -640 30 -640 90 {lab=vb_source}
C {lab_pin.sym} -640 60 0 1 {name=l_vb_source lab=vb_source}
C {vsource.sym} -640 120 0 0 {name=Vvb value="pwl(0 0 1u 0.75)"}
N -640 150 -640 180 {}
C {gnd.sym} -640 180 0 0 {name=l_gvb lab=GND}
N -720 -240 -240 -240 {lab=VA}
N -720 -30 -720 -240 {lab=VA}
C {lab_pin.sym} -260 -240 0 1 {name=l_va lab=VA}
C {res.sym} -720 0 0 0 {name=Rva value=100 m=1}
N -720 30 -720 90 {lab=va_source}
C {lab_pin.sym} -720 60 0 1 {name=l_va_source lab=va_source}
C {vsource.sym} -720 120 0 0 {name=Vva value="pwl(0 0 1u 0.35)"}
N -720 150 -720 180 {}
C {gnd.sym} -720 180 0 0 {name=l_gva lab=GND}
N -800 -260 -240 -260 {lab=VREF}
N -800 -30 -800 -260 {lab=VREF}
C {lab_pin.sym} -260 -260 0 1 {name=l_vref lab=VREF}
C {res.sym} -800 0 0 0 {name=Rvref value=100 m=1}
N -800 30 -800 90 {lab=vref_source}
C {lab_pin.sym} -800 60 0 1 {name=l_vref_source lab=vref_source}
C {vsource.sym} -800 120 0 0 {name=Vvref value="pwl(0 0 1u 0.9)"}
N -800 150 -800 180 {}
C {gnd.sym} -800 180 0 0 {name=l_gvref lab=GND}
T {Step length N and CODE, one source a pin} -1100 480 0 0 0.3 0.3 {}
N -300 -120 -240 -120 {lab=N0}
C {lab_pin.sym} -300 -120 0 0 {name=l_n0 lab=N0}
C {vsource.sym} -1100 640 0 0 {name=Vn0 value="'vdd * bit(steps, 0)'"}
N -1100 610 -1100 570 {lab=N0}
C {lab_pin.sym} -1100 570 0 1 {name=l_sn0 lab=N0}
N -1100 670 -1100 700 {}
C {gnd.sym} -1100 700 0 0 {name=l_gsn0 lab=GND}
N -300 -100 -240 -100 {lab=N1}
C {lab_pin.sym} -300 -100 0 0 {name=l_n1 lab=N1}
C {vsource.sym} -980 640 0 0 {name=Vn1 value="'vdd * bit(steps, 1)'"}
N -980 610 -980 570 {lab=N1}
C {lab_pin.sym} -980 570 0 1 {name=l_sn1 lab=N1}
N -980 670 -980 700 {}
C {gnd.sym} -980 700 0 0 {name=l_gsn1 lab=GND}
N -300 -80 -240 -80 {lab=N2}
C {lab_pin.sym} -300 -80 0 0 {name=l_n2 lab=N2}
C {vsource.sym} -860 640 0 0 {name=Vn2 value="'vdd * bit(steps, 2)'"}
N -860 610 -860 570 {lab=N2}
C {lab_pin.sym} -860 570 0 1 {name=l_sn2 lab=N2}
N -860 670 -860 700 {}
C {gnd.sym} -860 700 0 0 {name=l_gsn2 lab=GND}
N -300 -60 -240 -60 {lab=N3}
C {lab_pin.sym} -300 -60 0 0 {name=l_n3 lab=N3}
C {vsource.sym} -740 640 0 0 {name=Vn3 value="'vdd * bit(steps, 3)'"}
N -740 610 -740 570 {lab=N3}
C {lab_pin.sym} -740 570 0 1 {name=l_sn3 lab=N3}
N -740 670 -740 700 {}
C {gnd.sym} -740 700 0 0 {name=l_gsn3 lab=GND}
N -300 -40 -240 -40 {lab=N4}
C {lab_pin.sym} -300 -40 0 0 {name=l_n4 lab=N4}
C {vsource.sym} -620 640 0 0 {name=Vn4 value="'vdd * bit(steps, 4)'"}
N -620 610 -620 570 {lab=N4}
C {lab_pin.sym} -620 570 0 1 {name=l_sn4 lab=N4}
N -620 670 -620 700 {}
C {gnd.sym} -620 700 0 0 {name=l_gsn4 lab=GND}
N -300 -20 -240 -20 {lab=N5}
C {lab_pin.sym} -300 -20 0 0 {name=l_n5 lab=N5}
C {vsource.sym} -500 640 0 0 {name=Vn5 value="'vdd * bit(steps, 5)'"}
N -500 610 -500 570 {lab=N5}
C {lab_pin.sym} -500 570 0 1 {name=l_sn5 lab=N5}
N -500 670 -500 700 {}
C {gnd.sym} -500 700 0 0 {name=l_gsn5 lab=GND}
N -300 0 -240 0 {lab=N6}
C {lab_pin.sym} -300 0 0 0 {name=l_n6 lab=N6}
C {vsource.sym} -380 640 0 0 {name=Vn6 value="'vdd * bit(steps, 6)'"}
N -380 610 -380 570 {lab=N6}
C {lab_pin.sym} -380 570 0 1 {name=l_sn6 lab=N6}
N -380 670 -380 700 {}
C {gnd.sym} -380 700 0 0 {name=l_gsn6 lab=GND}
N -300 20 -240 20 {lab=N7}
C {lab_pin.sym} -300 20 0 0 {name=l_n7 lab=N7}
C {vsource.sym} -260 640 0 0 {name=Vn7 value="'vdd * bit(steps, 7)'"}
N -260 610 -260 570 {lab=N7}
C {lab_pin.sym} -260 570 0 1 {name=l_sn7 lab=N7}
N -260 670 -260 700 {}
C {gnd.sym} -260 700 0 0 {name=l_gsn7 lab=GND}
N -300 40 -240 40 {lab=N8}
C {lab_pin.sym} -300 40 0 0 {name=l_n8 lab=N8}
C {vsource.sym} -140 640 0 0 {name=Vn8 value="'vdd * bit(steps, 8)'"}
N -140 610 -140 570 {lab=N8}
C {lab_pin.sym} -140 570 0 1 {name=l_sn8 lab=N8}
N -140 670 -140 700 {}
C {gnd.sym} -140 700 0 0 {name=l_gsn8 lab=GND}
N -300 60 -240 60 {lab=N9}
C {lab_pin.sym} -300 60 0 0 {name=l_n9 lab=N9}
C {vsource.sym} -20 640 0 0 {name=Vn9 value="'vdd * bit(steps, 9)'"}
N -20 610 -20 570 {lab=N9}
C {lab_pin.sym} -20 570 0 1 {name=l_sn9 lab=N9}
N -20 670 -20 700 {}
C {gnd.sym} -20 700 0 0 {name=l_gsn9 lab=GND}
N -300 80 -240 80 {lab=N10}
C {lab_pin.sym} -300 80 0 0 {name=l_n10 lab=N10}
C {vsource.sym} 100 640 0 0 {name=Vn10 value="'vdd * bit(steps, 10)'"}
N 100 610 100 570 {lab=N10}
C {lab_pin.sym} 100 570 0 1 {name=l_sn10 lab=N10}
N 100 670 100 700 {}
C {gnd.sym} 100 700 0 0 {name=l_gsn10 lab=GND}
N -300 100 -240 100 {lab=N11}
C {lab_pin.sym} -300 100 0 0 {name=l_n11 lab=N11}
C {vsource.sym} 220 640 0 0 {name=Vn11 value="'vdd * bit(steps, 11)'"}
N 220 610 220 570 {lab=N11}
C {lab_pin.sym} 220 570 0 1 {name=l_sn11 lab=N11}
N 220 670 220 700 {}
C {gnd.sym} 220 700 0 0 {name=l_gsn11 lab=GND}
N -300 120 -240 120 {lab=N12}
C {lab_pin.sym} -300 120 0 0 {name=l_n12 lab=N12}
C {vsource.sym} 340 640 0 0 {name=Vn12 value="'vdd * bit(steps, 12)'"}
N 340 610 340 570 {lab=N12}
C {lab_pin.sym} 340 570 0 1 {name=l_sn12 lab=N12}
N 340 670 340 700 {}
C {gnd.sym} 340 700 0 0 {name=l_gsn12 lab=GND}
N -300 140 -240 140 {lab=N13}
C {lab_pin.sym} -300 140 0 0 {name=l_n13 lab=N13}
C {vsource.sym} 460 640 0 0 {name=Vn13 value="'vdd * bit(steps, 13)'"}
N 460 610 460 570 {lab=N13}
C {lab_pin.sym} 460 570 0 1 {name=l_sn13 lab=N13}
N 460 670 460 700 {}
C {gnd.sym} 460 700 0 0 {name=l_gsn13 lab=GND}
N -300 180 -240 180 {lab=CODE0}
C {lab_pin.sym} -300 180 0 0 {name=l_code0 lab=CODE0}
C {vsource.sym} 580 640 0 0 {name=Vcode0 value="'vdd * bit(code, 0)'"}
N 580 610 580 570 {lab=CODE0}
C {lab_pin.sym} 580 570 0 1 {name=l_scode0 lab=CODE0}
N 580 670 580 700 {}
C {gnd.sym} 580 700 0 0 {name=l_gscode0 lab=GND}
N -300 200 -240 200 {lab=CODE1}
C {lab_pin.sym} -300 200 0 0 {name=l_code1 lab=CODE1}
C {vsource.sym} 700 640 0 0 {name=Vcode1 value="'vdd * bit(code, 1)'"}
N 700 610 700 570 {lab=CODE1}
C {lab_pin.sym} 700 570 0 1 {name=l_scode1 lab=CODE1}
N 700 670 700 700 {}
C {gnd.sym} 700 700 0 0 {name=l_gscode1 lab=GND}
N -300 220 -240 220 {lab=CODE2}
C {lab_pin.sym} -300 220 0 0 {name=l_code2 lab=CODE2}
C {vsource.sym} 820 640 0 0 {name=Vcode2 value="'vdd * bit(code, 2)'"}
N 820 610 820 570 {lab=CODE2}
C {lab_pin.sym} 820 570 0 1 {name=l_scode2 lab=CODE2}
N 820 670 820 700 {}
C {gnd.sym} 820 700 0 0 {name=l_gscode2 lab=GND}
N -300 240 -240 240 {lab=CODE3}
C {lab_pin.sym} -300 240 0 0 {name=l_code3 lab=CODE3}
C {vsource.sym} 940 640 0 0 {name=Vcode3 value="'vdd * bit(code, 3)'"}
N 940 610 940 570 {lab=CODE3}
C {lab_pin.sym} 940 570 0 1 {name=l_scode3 lab=CODE3}
N 940 670 940 700 {}
C {gnd.sym} 940 700 0 0 {name=l_gscode3 lab=GND}
T {Electrode load: 100 pF in parallel
with 10 kOhm to 0.55 V} 300 -140 0 0 0.3 0.3 {}
N 240 0 400 0 {lab=OUT}
N 400 0 560 0 {lab=OUT}
C {lab_wire.sym} 320 0 0 0 {name=l_out lab=OUT}
N 400 0 400 30 {lab=OUT}
C {capa.sym} 400 60 0 0 {name=Cload value=100p m=1}
N 400 90 400 120 {}
C {gnd.sym} 400 120 0 0 {name=l_gc lab=GND}
N 560 0 560 30 {lab=OUT}
C {res.sym} 560 60 0 0 {name=Rload value=10k m=1}
N 560 90 560 150 {lab=load_return}
C {lab_pin.sym} 560 120 0 1 {name=l_load_return lab=load_return}
C {vsource.sym} 560 180 0 0 {name=Vload value=0.55}
N 560 210 560 240 {}
C {gnd.sym} 560 240 0 0 {name=l_gl lab=GND}
C {code_shown.sym} 300 320 0 0 {name=SETTINGS only_toplevel=false value="tcleval(* Kit models at the typical corner, as the sign-off's tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 release=12u steps=1 code=7
.func bit(value, place) \{floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))\}

* Solver settings and time-step guide of the sine bench. Without the guide
* the supply ramp stops the run with 'timestep too small'.
.options reltol=1e-3 method=trap xtrtol=14 xmu=0.49 klu
.include [file normalize [xschem get current_dirname]/..]/benches/step_guide_sine.inc

.control
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
* Link the project as the folder that the top level names for the compiled
* sequencer. ngspice would read a dollar sign here as a variable.
shell python3 -c [format %c 34]import os; link = chr(36) + 'root'; os.path.lexists(link) and os.remove(link); os.symlink('[file normalize [xschem get current_dirname]/..]', link)[format %c 34]
tran 20n 185u 0 100n uic
write soave_stim_tb.raw
.endc
)"}
