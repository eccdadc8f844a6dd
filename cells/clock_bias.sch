v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_bias: non-overlapping phases, constant-gm bias, reset synchronizer, power-on reset and logic header} -600 -800 0 0 0.5 0.5 {}
C {ipin.sym} -500 -600 0 0 {name=p1 lab=CLK}
C {ipin.sym} -500 -560 0 0 {name=p2 lab=PD_IN}
C {opin.sym} -500 -520 0 1 {name=p3 lab=phi1}
C {opin.sym} -500 -480 0 1 {name=p4 lab=phi2}
C {opin.sym} -500 -440 0 1 {name=p5 lab=rstb}
C {opin.sym} -500 -400 0 1 {name=p6 lab=pd}
C {opin.sym} -500 -360 0 1 {name=p7 lab=pdb}
C {opin.sym} -500 -320 0 1 {name=p8 lab=IBIAS}
C {opin.sym} -500 -280 0 1 {name=p9 lab=VDDL}
C {iopin.sym} -500 -240 0 1 {name=p10 lab=VDD}
C {iopin.sym} -500 -200 0 1 {name=p11 lab=VSS}
T {Power-down buffers: pd and pdb two stages each from PD_IN, matched delay} -20 -570 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MCAP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PD_IN}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pd_stage}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {L 0.3u cuts leakage when PD is high} -20 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=MCAN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l5 lab=pd_stage}
C {lab_pin.sym} 300 -400 0 0 {name=l6 lab=PD_IN}
C {lab_pin.sym} 340 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 340 -400 0 1 {name=l8 lab=VSS}
T {minimum} 300 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -400 0 0 {name=MCBP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 -400 0 0 {name=l10 lab=pd_stage}
C {lab_pin.sym} 660 -370 0 1 {name=l11 lab=pdb_stage}
C {lab_pin.sym} 660 -400 0 1 {name=l12 lab=VDD}
T {L 0.3u cuts leakage} 620 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -400 0 0 {name=MCBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -430 0 1 {name=l13 lab=pdb_stage}
C {lab_pin.sym} 940 -400 0 0 {name=l14 lab=pd_stage}
C {lab_pin.sym} 980 -370 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 980 -400 0 1 {name=l16 lab=VSS}
T {minimum} 940 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MCDP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1260 -400 0 0 {name=l18 lab=pd_stage}
C {lab_pin.sym} 1300 -370 0 1 {name=l19 lab=pd}
C {lab_pin.sym} 1300 -400 0 1 {name=l20 lab=VDD}
T {also sources the array drivers' pull-downs in power-down} 1260 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=MCDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=l21 lab=pd}
C {lab_pin.sym} 1580 -400 0 0 {name=l22 lab=pd_stage}
C {lab_pin.sym} 1620 -370 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l24 lab=VSS}
T {discharges about 1 pF of pd wiring in a few ns} 1580 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -400 0 0 {name=MCEP l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1900 -400 0 0 {name=l26 lab=pdb_stage}
C {lab_pin.sym} 1940 -370 0 1 {name=l27 lab=pdb}
C {lab_pin.sym} 1940 -400 0 1 {name=l28 lab=VDD}
T {supplies the array drivers' NMOS-gate pull-ups} 1900 -350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -400 0 0 {name=MCEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -430 0 1 {name=l29 lab=pdb}
C {lab_pin.sym} 2220 -400 0 0 {name=l30 lab=pdb_stage}
C {lab_pin.sym} 2260 -370 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2260 -400 0 1 {name=l32 lab=VSS}
T {sinks pdb in power-down} 2220 -350 0 0 0.15 0.15 {}
T {Clock gating: clock_low = NOR(CLK, pd), clock_high = NOR(clock_low, pd), both 0 in power-down} -20 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=MCF1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 20 0 0 {name=l34 lab=pd}
C {lab_pin.sym} 20 50 0 1 {name=l35 lab=clock_low_stack}
C {lab_pin.sym} 20 20 0 1 {name=l36 lab=VDD}
T {series pair, twice minimum; pd on the supply side keeps the stack node still} -20 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 20 0 0 {name=MCF2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -10 0 1 {name=l37 lab=clock_low_stack}
C {lab_pin.sym} 300 20 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 340 50 0 1 {name=l39 lab=clock_low}
C {lab_pin.sym} 340 20 0 1 {name=l40 lab=VDD}
T {series pair, twice minimum} 300 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 20 0 0 {name=MCF1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -10 0 1 {name=l41 lab=clock_low}
C {lab_pin.sym} 620 20 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 660 50 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 660 20 0 1 {name=l44 lab=VSS}
T {minimum} 620 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 20 0 0 {name=MCF2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -10 0 1 {name=l45 lab=clock_low}
C {lab_pin.sym} 940 20 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 980 50 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 980 20 0 1 {name=l48 lab=VSS}
T {minimum} 940 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 20 0 0 {name=MCG1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -10 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1260 20 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 1300 50 0 1 {name=l51 lab=clock_high_stack}
C {lab_pin.sym} 1300 20 0 1 {name=l52 lab=VDD}
T {series pair, twice minimum} 1260 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 20 0 0 {name=MCG2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -10 0 1 {name=l53 lab=clock_high_stack}
C {lab_pin.sym} 1580 20 0 0 {name=l54 lab=clock_low}
C {lab_pin.sym} 1620 50 0 1 {name=l55 lab=clock_high}
C {lab_pin.sym} 1620 20 0 1 {name=l56 lab=VDD}
T {series pair, twice minimum} 1580 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 20 0 0 {name=MCG1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -10 0 1 {name=l57 lab=clock_high}
C {lab_pin.sym} 1900 20 0 0 {name=l58 lab=clock_low}
C {lab_pin.sym} 1940 50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1940 20 0 1 {name=l60 lab=VSS}
T {minimum} 1900 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 20 0 0 {name=MCG2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -10 0 1 {name=l61 lab=clock_high}
C {lab_pin.sym} 2220 20 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 2260 50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2260 20 0 1 {name=l64 lab=VSS}
T {minimum} 2220 70 0 0 0.15 0.15 {}
T {Non-overlap delay: one ramp from clock_high, the only slow node, restored by one inverter. The bias bench reads 6.9 ns of non-overlap at ff_hot, 8.3 at tt and 11.3 at ss_cold} -20 270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MCJP l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=clock_high}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=ramp}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=VDD}
T {weak pull-up: constant current, so the ramp is nearly linear and its crossing is steep} -20 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 440 0 0 {name=MCJN l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l69 lab=ramp}
C {lab_pin.sym} 300 440 0 0 {name=l70 lab=clock_high}
C {lab_pin.sym} 340 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 340 440 0 1 {name=l72 lab=VSS}
T {weak pull-down, L 6u against the PMOS's 3u for equal rise and fall delays} 300 490 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 440 0 0 {name=CC1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l73 lab=ramp}
C {lab_pin.sym} 640 470 0 1 {name=l74 lab=VSS}
T {38 fF: sets the delay, at least 5 ns at ff_hot with margin} 620 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MCKP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 410 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 940 440 0 0 {name=l76 lab=ramp}
C {lab_pin.sym} 980 470 0 1 {name=l77 lab=delayed_high}
C {lab_pin.sym} 980 440 0 1 {name=l78 lab=VDD}
T {minimum} 940 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MCKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 410 0 1 {name=l79 lab=delayed_high}
C {lab_pin.sym} 1260 440 0 0 {name=l80 lab=ramp}
C {lab_pin.sym} 1300 470 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1300 440 0 1 {name=l82 lab=VSS}
T {minimum: restores the ramp to a sharp edge} 1260 490 0 0 0.15 0.15 {}
T {Non-overlap gates: phi1_n = NAND(clock_high, delayed_high), phi2_n = NAND(clock_low, ramp). Each phase falls at once and rises after the ramp} -20 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=MCH1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -20 860 0 0 {name=l84 lab=clock_high}
C {lab_pin.sym} 20 890 0 1 {name=l85 lab=phi1_n}
C {lab_pin.sym} 20 860 0 1 {name=l86 lab=VDD}
T {minimum} -20 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 860 0 0 {name=MCH2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 830 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 300 860 0 0 {name=l88 lab=delayed_high}
C {lab_pin.sym} 340 890 0 1 {name=l89 lab=phi1_n}
C {lab_pin.sym} 340 860 0 1 {name=l90 lab=VDD}
T {minimum} 300 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 860 0 0 {name=MCH1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l91 lab=phi1_n}
C {lab_pin.sym} 620 860 0 0 {name=l92 lab=clock_high}
C {lab_pin.sym} 660 890 0 1 {name=l93 lab=phi1_stack}
C {lab_pin.sym} 660 860 0 1 {name=l94 lab=VSS}
T {stacked, twice minimum} 620 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 860 0 0 {name=MCH2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 830 0 1 {name=l95 lab=phi1_stack}
C {lab_pin.sym} 940 860 0 0 {name=l96 lab=delayed_high}
C {lab_pin.sym} 980 890 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 980 860 0 1 {name=l98 lab=VSS}
T {stacked, twice minimum} 940 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 860 0 0 {name=MCI1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 830 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1260 860 0 0 {name=l100 lab=clock_low}
C {lab_pin.sym} 1300 890 0 1 {name=l101 lab=phi2_n}
C {lab_pin.sym} 1300 860 0 1 {name=l102 lab=VDD}
T {minimum} 1260 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 860 0 0 {name=MCI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1580 860 0 0 {name=l104 lab=ramp}
C {lab_pin.sym} 1620 890 0 1 {name=l105 lab=phi2_n}
C {lab_pin.sym} 1620 860 0 1 {name=l106 lab=VDD}
T {minimum; reads the ramp directly and restores it for phi2} 1580 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 860 0 0 {name=MCI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 830 0 1 {name=l107 lab=phi2_n}
C {lab_pin.sym} 1900 860 0 0 {name=l108 lab=clock_low}
C {lab_pin.sym} 1940 890 0 1 {name=l109 lab=phi2_stack}
C {lab_pin.sym} 1940 860 0 1 {name=l110 lab=VSS}
T {stacked, twice minimum} 1900 910 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 860 0 0 {name=MCI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 830 0 1 {name=l111 lab=phi2_stack}
C {lab_pin.sym} 2220 860 0 0 {name=l112 lab=ramp}
C {lab_pin.sym} 2260 890 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2260 860 0 1 {name=l114 lab=VSS}
T {stacked, twice minimum} 2220 910 0 0 0.15 0.15 {}
T {Phase drivers into the sequencer's clock inputs} -20 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MCNP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l116 lab=phi1_n}
C {lab_pin.sym} 20 1310 0 1 {name=l117 lab=phi1}
C {lab_pin.sym} 20 1280 0 1 {name=l118 lab=VDD}
T {drives about 200 fF in under 1 ns} -20 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1280 0 0 {name=MCNN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1250 0 1 {name=l119 lab=phi1}
C {lab_pin.sym} 300 1280 0 0 {name=l120 lab=phi1_n}
C {lab_pin.sym} 340 1310 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 340 1280 0 1 {name=l122 lab=VSS}
T {drives about 200 fF in under 1 ns} 300 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1280 0 0 {name=MCOP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1250 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 620 1280 0 0 {name=l124 lab=phi2_n}
C {lab_pin.sym} 660 1310 0 1 {name=l125 lab=phi2}
C {lab_pin.sym} 660 1280 0 1 {name=l126 lab=VDD}
T {drives about 200 fF in under 1 ns} 620 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1280 0 0 {name=MCON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1250 0 1 {name=l127 lab=phi2}
C {lab_pin.sym} 940 1280 0 0 {name=l128 lab=phi2_n}
C {lab_pin.sym} 980 1310 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 980 1280 0 1 {name=l130 lab=VSS}
T {drives about 200 fF in under 1 ns} 940 1330 0 0 0.15 0.15 {}
T {Synchronizer clock: clock = NOR(clock_low, rstb) runs after PD falls and stops low once rstb is high, so the flops are still while the generator runs} -20 1530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MRA1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l132 lab=clock_low}
C {lab_pin.sym} 20 1730 0 1 {name=l133 lab=sync_stack}
C {lab_pin.sym} 20 1700 0 1 {name=l134 lab=VDD}
T {series pair; clock_low on the supply side keeps the stack node at VDD once the clock stops} -20 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1700 0 0 {name=MRA2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1670 0 1 {name=l135 lab=sync_stack}
C {lab_pin.sym} 300 1700 0 0 {name=l136 lab=rstb}
C {lab_pin.sym} 340 1730 0 1 {name=l137 lab=clock}
C {lab_pin.sym} 340 1700 0 1 {name=l138 lab=VDD}
T {series pair, twice minimum} 300 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1700 0 0 {name=MRA1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1670 0 1 {name=l139 lab=clock}
C {lab_pin.sym} 620 1700 0 0 {name=l140 lab=clock_low}
C {lab_pin.sym} 660 1730 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 660 1700 0 1 {name=l142 lab=VSS}
T {minimum} 620 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1700 0 0 {name=MRA2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=l143 lab=clock}
C {lab_pin.sym} 940 1700 0 0 {name=l144 lab=rstb}
C {lab_pin.sym} 980 1730 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 980 1700 0 1 {name=l146 lab=VSS}
T {minimum} 940 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1700 0 0 {name=MRBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1670 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1260 1700 0 0 {name=l148 lab=clock}
C {lab_pin.sym} 1300 1730 0 1 {name=l149 lab=clock_n}
C {lab_pin.sym} 1300 1700 0 1 {name=l150 lab=VDD}
T {minimum} 1260 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MRBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1670 0 1 {name=l151 lab=clock_n}
C {lab_pin.sym} 1580 1700 0 0 {name=l152 lab=clock}
C {lab_pin.sym} 1620 1730 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1620 1700 0 1 {name=l154 lab=VSS}
T {minimum} 1580 1750 0 0 0.15 0.15 {}
T {Power-on reset: por_cap lags a supply ramp, por stays high until it has charged} -20 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=MRCP l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} -20 2120 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 20 2150 0 1 {name=l157 lab=por_cap}
C {lab_pin.sym} 20 2120 0 1 {name=l158 lab=VDD}
T {weak charge current, about 0.1 uA} -20 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 2120 0 0 {name=CR1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2090 0 1 {name=l159 lab=por_cap}
C {lab_pin.sym} 320 2150 0 1 {name=l160 lab=VSS}
T {1 pF holds por for a few us after the ramp} 300 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2120 0 0 {name=MRDP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2090 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 620 2120 0 0 {name=l162 lab=por_cap}
C {lab_pin.sym} 660 2150 0 1 {name=l163 lab=por_slow}
C {lab_pin.sym} 660 2120 0 1 {name=l164 lab=VDD}
T {long channel limits crowbar} 620 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2120 0 0 {name=MRDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2090 0 1 {name=l165 lab=por_slow}
C {lab_pin.sym} 940 2120 0 0 {name=l166 lab=por_cap}
C {lab_pin.sym} 980 2150 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 980 2120 0 1 {name=l168 lab=VSS}
T {long channel limits crowbar on the slow edge} 940 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2120 0 0 {name=MREP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2090 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1260 2120 0 0 {name=l170 lab=por_slow}
C {lab_pin.sym} 1300 2150 0 1 {name=l171 lab=por_n}
C {lab_pin.sym} 1300 2120 0 1 {name=l172 lab=VDD}
T {minimum} 1260 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2120 0 0 {name=MREN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2090 0 1 {name=l173 lab=por_n}
C {lab_pin.sym} 1580 2120 0 0 {name=l174 lab=por_slow}
C {lab_pin.sym} 1620 2150 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1620 2120 0 1 {name=l176 lab=VSS}
T {minimum} 1580 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2120 0 0 {name=MRFP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2090 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1900 2120 0 0 {name=l178 lab=por_n}
C {lab_pin.sym} 1940 2150 0 1 {name=l179 lab=por}
C {lab_pin.sym} 1940 2120 0 1 {name=l180 lab=VDD}
T {minimum} 1900 2170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2120 0 0 {name=MRFN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2090 0 1 {name=l181 lab=por}
C {lab_pin.sym} 2220 2120 0 0 {name=l182 lab=por_n}
C {lab_pin.sym} 2260 2150 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2260 2120 0 1 {name=l184 lab=VSS}
T {minimum} 2220 2170 0 0 0.15 0.15 {}
T {Clear: reset_n = NOR(pd, por), reset its complement} -20 2370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2540 0 0 {name=MRG1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2510 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} -20 2540 0 0 {name=l186 lab=pd}
C {lab_pin.sym} 20 2570 0 1 {name=l187 lab=reset_stack}
C {lab_pin.sym} 20 2540 0 1 {name=l188 lab=VDD}
T {series pair, twice minimum} -20 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2540 0 0 {name=MRG2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2510 0 1 {name=l189 lab=reset_stack}
C {lab_pin.sym} 300 2540 0 0 {name=l190 lab=por}
C {lab_pin.sym} 340 2570 0 1 {name=l191 lab=reset_n}
C {lab_pin.sym} 340 2540 0 1 {name=l192 lab=VDD}
T {series pair, twice minimum} 300 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2540 0 0 {name=MRG1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2510 0 1 {name=l193 lab=reset_n}
C {lab_pin.sym} 620 2540 0 0 {name=l194 lab=pd}
C {lab_pin.sym} 660 2570 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 660 2540 0 1 {name=l196 lab=VSS}
T {minimum} 620 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2540 0 0 {name=MRG2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2510 0 1 {name=l197 lab=reset_n}
C {lab_pin.sym} 940 2540 0 0 {name=l198 lab=por}
C {lab_pin.sym} 980 2570 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 980 2540 0 1 {name=l200 lab=VSS}
T {minimum} 940 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2540 0 0 {name=MRHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2510 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1260 2540 0 0 {name=l202 lab=reset_n}
C {lab_pin.sym} 1300 2570 0 1 {name=l203 lab=reset}
C {lab_pin.sym} 1300 2540 0 1 {name=l204 lab=VDD}
T {minimum} 1260 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2540 0 0 {name=MRHN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2510 0 1 {name=l205 lab=reset}
C {lab_pin.sym} 1580 2540 0 0 {name=l206 lab=reset_n}
C {lab_pin.sym} 1620 2570 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1620 2540 0 1 {name=l208 lab=VSS}
T {minimum} 1580 2590 0 0 0.15 0.15 {}
T {Synchronizer, first flop: D tied high} -20 2790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2960 0 0 {name=MR11N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} -20 2960 0 0 {name=l210 lab=clock_n}
C {lab_pin.sym} 20 2990 0 1 {name=l211 lab=sync1_master}
C {lab_pin.sym} 20 2960 0 1 {name=l212 lab=VSS}
T {minimum switch} -20 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2960 0 0 {name=MR11P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2930 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 300 2960 0 0 {name=l214 lab=clock}
C {lab_pin.sym} 340 2990 0 1 {name=l215 lab=sync1_master}
C {lab_pin.sym} 340 2960 0 1 {name=l216 lab=VDD}
T {minimum switch} 300 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2960 0 0 {name=MR12P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2930 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 620 2960 0 0 {name=l218 lab=sync1_master}
C {lab_pin.sym} 660 2990 0 1 {name=l219 lab=sync1_master_n}
C {lab_pin.sym} 660 2960 0 1 {name=l220 lab=VDD}
T {minimum gate} 620 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2960 0 0 {name=MR13P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2930 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 940 2960 0 0 {name=l222 lab=reset_n}
C {lab_pin.sym} 980 2990 0 1 {name=l223 lab=sync1_master_n}
C {lab_pin.sym} 980 2960 0 1 {name=l224 lab=VDD}
T {minimum gate} 940 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2960 0 0 {name=MR12N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2930 0 1 {name=l225 lab=sync1_master_n}
C {lab_pin.sym} 1260 2960 0 0 {name=l226 lab=sync1_master}
C {lab_pin.sym} 1300 2990 0 1 {name=l227 lab=sync1_nand}
C {lab_pin.sym} 1300 2960 0 1 {name=l228 lab=VSS}
T {stacked, twice minimum} 1260 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2960 0 0 {name=MR13N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2930 0 1 {name=l229 lab=sync1_nand}
C {lab_pin.sym} 1580 2960 0 0 {name=l230 lab=reset_n}
C {lab_pin.sym} 1620 2990 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1620 2960 0 1 {name=l232 lab=VSS}
T {stacked, twice minimum} 1580 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2960 0 0 {name=MR14P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2930 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1900 2960 0 0 {name=l234 lab=sync1_master_n}
C {lab_pin.sym} 1940 2990 0 1 {name=l235 lab=sync1_master_keep}
C {lab_pin.sym} 1940 2960 0 1 {name=l236 lab=VDD}
T {keeper} 1900 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2960 0 0 {name=MR14N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2930 0 1 {name=l237 lab=sync1_master_keep}
C {lab_pin.sym} 2220 2960 0 0 {name=l238 lab=sync1_master_n}
C {lab_pin.sym} 2260 2990 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 2260 2960 0 1 {name=l240 lab=VSS}
T {keeper} 2220 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2960 0 0 {name=MR15N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2930 0 1 {name=l241 lab=sync1_master_keep}
C {lab_pin.sym} 2540 2960 0 0 {name=l242 lab=clock}
C {lab_pin.sym} 2580 2990 0 1 {name=l243 lab=sync1_master}
C {lab_pin.sym} 2580 2960 0 1 {name=l244 lab=VSS}
T {minimum switch} 2540 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2960 0 0 {name=MR15P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 2930 0 1 {name=l245 lab=sync1_master_keep}
C {lab_pin.sym} 2860 2960 0 0 {name=l246 lab=clock_n}
C {lab_pin.sym} 2900 2990 0 1 {name=l247 lab=sync1_master}
C {lab_pin.sym} 2900 2960 0 1 {name=l248 lab=VDD}
T {minimum switch} 2860 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2960 0 0 {name=MR16N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2930 0 1 {name=l249 lab=sync1_master_n}
C {lab_pin.sym} 3180 2960 0 0 {name=l250 lab=clock}
C {lab_pin.sym} 3220 2990 0 1 {name=l251 lab=sync1_slave}
C {lab_pin.sym} 3220 2960 0 1 {name=l252 lab=VSS}
T {minimum switch} 3180 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 2960 0 0 {name=MR16P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 2930 0 1 {name=l253 lab=sync1_master_n}
C {lab_pin.sym} 3500 2960 0 0 {name=l254 lab=clock_n}
C {lab_pin.sym} 3540 2990 0 1 {name=l255 lab=sync1_slave}
C {lab_pin.sym} 3540 2960 0 1 {name=l256 lab=VDD}
T {minimum switch} 3500 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 2960 0 0 {name=MR17P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 2930 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 3820 2960 0 0 {name=l258 lab=reset}
C {lab_pin.sym} 3860 2990 0 1 {name=l259 lab=sync1_nor}
C {lab_pin.sym} 3860 2960 0 1 {name=l260 lab=VDD}
T {stacked, twice minimum} 3820 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 2960 0 0 {name=MR18P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 2930 0 1 {name=l261 lab=sync1_nor}
C {lab_pin.sym} 4140 2960 0 0 {name=l262 lab=sync1_slave}
C {lab_pin.sym} 4180 2990 0 1 {name=l263 lab=sync1_q}
C {lab_pin.sym} 4180 2960 0 1 {name=l264 lab=VDD}
T {stacked, twice minimum} 4140 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 2960 0 0 {name=MR17N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 2930 0 1 {name=l265 lab=sync1_q}
C {lab_pin.sym} 4460 2960 0 0 {name=l266 lab=sync1_slave}
C {lab_pin.sym} 4500 2990 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 4500 2960 0 1 {name=l268 lab=VSS}
T {minimum gate} 4460 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2960 0 0 {name=MR18N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 2930 0 1 {name=l269 lab=sync1_q}
C {lab_pin.sym} 4780 2960 0 0 {name=l270 lab=reset}
C {lab_pin.sym} 4820 2990 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 4820 2960 0 1 {name=l272 lab=VSS}
T {minimum gate} 4780 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 2960 0 0 {name=MR19P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 2930 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 5100 2960 0 0 {name=l274 lab=sync1_q}
C {lab_pin.sym} 5140 2990 0 1 {name=l275 lab=sync1_slave_keep}
C {lab_pin.sym} 5140 2960 0 1 {name=l276 lab=VDD}
T {keeper} 5100 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 2960 0 0 {name=MR19N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 2930 0 1 {name=l277 lab=sync1_slave_keep}
C {lab_pin.sym} 5420 2960 0 0 {name=l278 lab=sync1_q}
C {lab_pin.sym} 5460 2990 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 5460 2960 0 1 {name=l280 lab=VSS}
T {keeper} 5420 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 2960 0 0 {name=MR110N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 2930 0 1 {name=l281 lab=sync1_slave_keep}
C {lab_pin.sym} 5740 2960 0 0 {name=l282 lab=clock_n}
C {lab_pin.sym} 5780 2990 0 1 {name=l283 lab=sync1_slave}
C {lab_pin.sym} 5780 2960 0 1 {name=l284 lab=VSS}
T {minimum switch} 5740 3010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 2960 0 0 {name=MR110P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6100 2930 0 1 {name=l285 lab=sync1_slave_keep}
C {lab_pin.sym} 6060 2960 0 0 {name=l286 lab=clock}
C {lab_pin.sym} 6100 2990 0 1 {name=l287 lab=sync1_slave}
C {lab_pin.sym} 6100 2960 0 1 {name=l288 lab=VDD}
T {minimum switch} 6060 3010 0 0 0.15 0.15 {}
T {Synchronizer, second flop} -20 3210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MR21N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l289 lab=sync1_q}
C {lab_pin.sym} -20 3380 0 0 {name=l290 lab=clock_n}
C {lab_pin.sym} 20 3410 0 1 {name=l291 lab=sync2_master}
C {lab_pin.sym} 20 3380 0 1 {name=l292 lab=VSS}
T {minimum switch} -20 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3380 0 0 {name=MR21P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3350 0 1 {name=l293 lab=sync1_q}
C {lab_pin.sym} 300 3380 0 0 {name=l294 lab=clock}
C {lab_pin.sym} 340 3410 0 1 {name=l295 lab=sync2_master}
C {lab_pin.sym} 340 3380 0 1 {name=l296 lab=VDD}
T {minimum switch} 300 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3380 0 0 {name=MR22P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3350 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 620 3380 0 0 {name=l298 lab=sync2_master}
C {lab_pin.sym} 660 3410 0 1 {name=l299 lab=sync2_master_n}
C {lab_pin.sym} 660 3380 0 1 {name=l300 lab=VDD}
T {minimum gate} 620 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3380 0 0 {name=MR23P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3350 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 940 3380 0 0 {name=l302 lab=reset_n}
C {lab_pin.sym} 980 3410 0 1 {name=l303 lab=sync2_master_n}
C {lab_pin.sym} 980 3380 0 1 {name=l304 lab=VDD}
T {minimum gate} 940 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3380 0 0 {name=MR22N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 3350 0 1 {name=l305 lab=sync2_master_n}
C {lab_pin.sym} 1260 3380 0 0 {name=l306 lab=sync2_master}
C {lab_pin.sym} 1300 3410 0 1 {name=l307 lab=sync2_nand}
C {lab_pin.sym} 1300 3380 0 1 {name=l308 lab=VSS}
T {stacked, twice minimum} 1260 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MR23N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 1 {name=l309 lab=sync2_nand}
C {lab_pin.sym} 1580 3380 0 0 {name=l310 lab=reset_n}
C {lab_pin.sym} 1620 3410 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1620 3380 0 1 {name=l312 lab=VSS}
T {stacked, twice minimum} 1580 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3380 0 0 {name=MR24P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3350 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1900 3380 0 0 {name=l314 lab=sync2_master_n}
C {lab_pin.sym} 1940 3410 0 1 {name=l315 lab=sync2_master_keep}
C {lab_pin.sym} 1940 3380 0 1 {name=l316 lab=VDD}
T {keeper} 1900 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3380 0 0 {name=MR24N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3350 0 1 {name=l317 lab=sync2_master_keep}
C {lab_pin.sym} 2220 3380 0 0 {name=l318 lab=sync2_master_n}
C {lab_pin.sym} 2260 3410 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2260 3380 0 1 {name=l320 lab=VSS}
T {keeper} 2220 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 3380 0 0 {name=MR25N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 3350 0 1 {name=l321 lab=sync2_master_keep}
C {lab_pin.sym} 2540 3380 0 0 {name=l322 lab=clock}
C {lab_pin.sym} 2580 3410 0 1 {name=l323 lab=sync2_master}
C {lab_pin.sym} 2580 3380 0 1 {name=l324 lab=VSS}
T {minimum switch} 2540 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 3380 0 0 {name=MR25P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 3350 0 1 {name=l325 lab=sync2_master_keep}
C {lab_pin.sym} 2860 3380 0 0 {name=l326 lab=clock_n}
C {lab_pin.sym} 2900 3410 0 1 {name=l327 lab=sync2_master}
C {lab_pin.sym} 2900 3380 0 1 {name=l328 lab=VDD}
T {minimum switch} 2860 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3380 0 0 {name=MR26N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3350 0 1 {name=l329 lab=sync2_master_n}
C {lab_pin.sym} 3180 3380 0 0 {name=l330 lab=clock}
C {lab_pin.sym} 3220 3410 0 1 {name=l331 lab=sync2_slave}
C {lab_pin.sym} 3220 3380 0 1 {name=l332 lab=VSS}
T {minimum switch} 3180 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 3380 0 0 {name=MR26P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 3350 0 1 {name=l333 lab=sync2_master_n}
C {lab_pin.sym} 3500 3380 0 0 {name=l334 lab=clock_n}
C {lab_pin.sym} 3540 3410 0 1 {name=l335 lab=sync2_slave}
C {lab_pin.sym} 3540 3380 0 1 {name=l336 lab=VDD}
T {minimum switch} 3500 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 3380 0 0 {name=MR27P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 3350 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 3820 3380 0 0 {name=l338 lab=reset}
C {lab_pin.sym} 3860 3410 0 1 {name=l339 lab=sync2_nor}
C {lab_pin.sym} 3860 3380 0 1 {name=l340 lab=VDD}
T {stacked, twice minimum} 3820 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 3380 0 0 {name=MR28P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 3350 0 1 {name=l341 lab=sync2_nor}
C {lab_pin.sym} 4140 3380 0 0 {name=l342 lab=sync2_slave}
C {lab_pin.sym} 4180 3410 0 1 {name=l343 lab=sync2_q}
C {lab_pin.sym} 4180 3380 0 1 {name=l344 lab=VDD}
T {stacked, twice minimum} 4140 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 3380 0 0 {name=MR27N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4500 3350 0 1 {name=l345 lab=sync2_q}
C {lab_pin.sym} 4460 3380 0 0 {name=l346 lab=sync2_slave}
C {lab_pin.sym} 4500 3410 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 4500 3380 0 1 {name=l348 lab=VSS}
T {minimum gate} 4460 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 3380 0 0 {name=MR28N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 3350 0 1 {name=l349 lab=sync2_q}
C {lab_pin.sym} 4780 3380 0 0 {name=l350 lab=reset}
C {lab_pin.sym} 4820 3410 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 4820 3380 0 1 {name=l352 lab=VSS}
T {minimum gate} 4780 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5120 3380 0 0 {name=MR29P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5140 3350 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 5100 3380 0 0 {name=l354 lab=sync2_q}
C {lab_pin.sym} 5140 3410 0 1 {name=l355 lab=sync2_slave_keep}
C {lab_pin.sym} 5140 3380 0 1 {name=l356 lab=VDD}
T {keeper} 5100 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5440 3380 0 0 {name=MR29N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5460 3350 0 1 {name=l357 lab=sync2_slave_keep}
C {lab_pin.sym} 5420 3380 0 0 {name=l358 lab=sync2_q}
C {lab_pin.sym} 5460 3410 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 5460 3380 0 1 {name=l360 lab=VSS}
T {keeper} 5420 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5760 3380 0 0 {name=MR210N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 3350 0 1 {name=l361 lab=sync2_slave_keep}
C {lab_pin.sym} 5740 3380 0 0 {name=l362 lab=clock_n}
C {lab_pin.sym} 5780 3410 0 1 {name=l363 lab=sync2_slave}
C {lab_pin.sym} 5780 3380 0 1 {name=l364 lab=VSS}
T {minimum switch} 5740 3430 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 3380 0 0 {name=MR210P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6100 3350 0 1 {name=l365 lab=sync2_slave_keep}
C {lab_pin.sym} 6060 3380 0 0 {name=l366 lab=clock}
C {lab_pin.sym} 6100 3410 0 1 {name=l367 lab=sync2_slave}
C {lab_pin.sym} 6100 3380 0 1 {name=l368 lab=VDD}
T {minimum switch} 6060 3430 0 0 0.15 0.15 {}
T {Reset output to the sequencer} -20 3630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MRIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} -20 3800 0 0 {name=l370 lab=sync2_q}
C {lab_pin.sym} 20 3830 0 1 {name=l371 lab=rstb_stage}
C {lab_pin.sym} 20 3800 0 1 {name=l372 lab=VDD}
T {minimum} -20 3850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3800 0 0 {name=MRIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3770 0 1 {name=l373 lab=rstb_stage}
C {lab_pin.sym} 300 3800 0 0 {name=l374 lab=sync2_q}
C {lab_pin.sym} 340 3830 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 340 3800 0 1 {name=l376 lab=VSS}
T {minimum} 300 3850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3800 0 0 {name=MRJP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3770 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 620 3800 0 0 {name=l378 lab=rstb_stage}
C {lab_pin.sym} 660 3830 0 1 {name=l379 lab=rstb}
C {lab_pin.sym} 660 3800 0 1 {name=l380 lab=VDD}
T {drives the sequencer reset input} 620 3850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3800 0 0 {name=MRJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3770 0 1 {name=l381 lab=rstb}
C {lab_pin.sym} 940 3800 0 0 {name=l382 lab=rstb_stage}
C {lab_pin.sym} 980 3830 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 980 3800 0 1 {name=l384 lab=VSS}
T {drives the sequencer reset input} 940 3850 0 0 0.15 0.15 {}
T {Constant-gm core: 1 uA a branch, MBN2 four units against MBN1, RB1 about 62 kOhm} -20 4050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=MBN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l385 lab=nbias}
C {lab_pin.sym} -20 4220 0 0 {name=l386 lab=nbias}
C {lab_pin.sym} 20 4250 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 20 4220 0 1 {name=l388 lab=VSS}
T {unit, weak inversion at 1 uA} -20 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4220 0 0 {name=MBN2A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 4190 0 1 {name=l389 lab=pbias}
C {lab_pin.sym} 300 4220 0 0 {name=l390 lab=nbias}
C {lab_pin.sym} 340 4250 0 1 {name=l391 lab=rs_top}
C {lab_pin.sym} 340 4220 0 1 {name=l392 lab=VSS}
T {unit 1 of 4} 300 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4220 0 0 {name=MBN2B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 4190 0 1 {name=l393 lab=pbias}
C {lab_pin.sym} 620 4220 0 0 {name=l394 lab=nbias}
C {lab_pin.sym} 660 4250 0 1 {name=l395 lab=rs_top}
C {lab_pin.sym} 660 4220 0 1 {name=l396 lab=VSS}
T {unit 2 of 4} 620 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4220 0 0 {name=MBN2C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4190 0 1 {name=l397 lab=pbias}
C {lab_pin.sym} 940 4220 0 0 {name=l398 lab=nbias}
C {lab_pin.sym} 980 4250 0 1 {name=l399 lab=rs_top}
C {lab_pin.sym} 980 4220 0 1 {name=l400 lab=VSS}
T {unit 3 of 4} 940 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 4220 0 0 {name=MBN2D l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 4190 0 1 {name=l401 lab=pbias}
C {lab_pin.sym} 1260 4220 0 0 {name=l402 lab=nbias}
C {lab_pin.sym} 1300 4250 0 1 {name=l403 lab=rs_top}
C {lab_pin.sym} 1300 4220 0 1 {name=l404 lab=VSS}
T {unit 4 of 4} 1260 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 4220 0 0 {name=RB1 w=0.5e-6 l=120e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4190 0 1 {name=l405 lab=rs_top}
C {lab_pin.sym} 1600 4250 0 1 {name=l406 lab=rs_bottom}
T {n Ut ln 4 over R sets 1 uA at tt} 1580 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4220 0 0 {name=MBN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 4190 0 1 {name=l407 lab=rs_bottom}
C {lab_pin.sym} 1900 4220 0 0 {name=l408 lab=pdb}
C {lab_pin.sym} 1940 4250 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 1940 4220 0 1 {name=l410 lab=VSS}
T {tail switch, under 1% of RB1; open in power-down} 1900 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 4220 0 0 {name=MBP3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 4190 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 2220 4220 0 0 {name=l412 lab=pbias}
C {lab_pin.sym} 2260 4250 0 1 {name=l413 lab=nbias}
C {lab_pin.sym} 2260 4220 0 1 {name=l414 lab=VDD}
T {PMOS unit, long for output resistance} 2220 4270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 4220 0 0 {name=MBP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 4190 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 2540 4220 0 0 {name=l416 lab=pbias}
C {lab_pin.sym} 2580 4250 0 1 {name=l417 lab=pbias}
C {lab_pin.sym} 2580 4220 0 1 {name=l418 lab=VDD}
T {PMOS unit, diode} 2540 4270 0 0 0.15 0.15 {}
T {Bias output: five PMOS units source 5 uA into the integrator's diode} -20 4470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4640 0 0 {name=MBP5A l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l419 lab=VDD}
C {lab_pin.sym} -20 4640 0 0 {name=l420 lab=pbias}
C {lab_pin.sym} 20 4670 0 1 {name=l421 lab=IBIAS}
C {lab_pin.sym} 20 4640 0 1 {name=l422 lab=VDD}
T {unit 1 of 5} -20 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 4640 0 0 {name=MBP5B l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 4610 0 1 {name=l423 lab=VDD}
C {lab_pin.sym} 300 4640 0 0 {name=l424 lab=pbias}
C {lab_pin.sym} 340 4670 0 1 {name=l425 lab=IBIAS}
C {lab_pin.sym} 340 4640 0 1 {name=l426 lab=VDD}
T {unit 2 of 5} 300 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4640 0 0 {name=MBP5C l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 4610 0 1 {name=l427 lab=VDD}
C {lab_pin.sym} 620 4640 0 0 {name=l428 lab=pbias}
C {lab_pin.sym} 660 4670 0 1 {name=l429 lab=IBIAS}
C {lab_pin.sym} 660 4640 0 1 {name=l430 lab=VDD}
T {unit 3 of 5} 620 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4640 0 0 {name=MBP5D l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4610 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 940 4640 0 0 {name=l432 lab=pbias}
C {lab_pin.sym} 980 4670 0 1 {name=l433 lab=IBIAS}
C {lab_pin.sym} 980 4640 0 1 {name=l434 lab=VDD}
T {unit 4 of 5} 940 4690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 4640 0 0 {name=MBP5E l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 4610 0 1 {name=l435 lab=VDD}
C {lab_pin.sym} 1260 4640 0 0 {name=l436 lab=pbias}
C {lab_pin.sym} 1300 4670 0 1 {name=l437 lab=IBIAS}
C {lab_pin.sym} 1300 4640 0 1 {name=l438 lab=VDD}
T {unit 5 of 5} 1260 4690 0 0 0.15 0.15 {}
T {Bias power-down and start-up} -20 4890 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5060 0 0 {name=MBP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5030 0 1 {name=l439 lab=VDD}
C {lab_pin.sym} -20 5060 0 0 {name=l440 lab=pdb}
C {lab_pin.sym} 20 5090 0 1 {name=l441 lab=pbias}
C {lab_pin.sym} 20 5060 0 1 {name=l442 lab=VDD}
T {turns the PMOS units off in power-down} -20 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 5060 0 0 {name=MBN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 5030 0 1 {name=l443 lab=nbias}
C {lab_pin.sym} 300 5060 0 0 {name=l444 lab=pd}
C {lab_pin.sym} 340 5090 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 340 5060 0 1 {name=l446 lab=VSS}
T {turns the NMOS units off in power-down} 300 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 5060 0 0 {name=MBP7 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 5030 0 1 {name=l447 lab=VDD}
C {lab_pin.sym} 620 5060 0 0 {name=l448 lab=pd}
C {lab_pin.sym} 660 5090 0 1 {name=l449 lab=start}
C {lab_pin.sym} 660 5060 0 1 {name=l450 lab=VDD}
T {weak pull-up, about 0.1 uA, off in power-down} 620 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5060 0 0 {name=MBN7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5030 0 1 {name=l451 lab=start}
C {lab_pin.sym} 940 5060 0 0 {name=l452 lab=nbias}
C {lab_pin.sym} 980 5090 0 1 {name=l453 lab=VSS}
C {lab_pin.sym} 980 5060 0 1 {name=l454 lab=VSS}
T {NMOS unit senses the running bias and holds start low} 940 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 5060 0 0 {name=MBN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 5030 0 1 {name=l455 lab=pbias}
C {lab_pin.sym} 1260 5060 0 0 {name=l456 lab=start}
C {lab_pin.sym} 1300 5090 0 1 {name=l457 lab=VSS}
C {lab_pin.sym} 1300 5060 0 1 {name=l458 lab=VSS}
T {kick: pulls pbias down while start is high} 1260 5110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5060 0 0 {name=MBN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5030 0 1 {name=l459 lab=start}
C {lab_pin.sym} 1580 5060 0 0 {name=l460 lab=pd}
C {lab_pin.sym} 1620 5090 0 1 {name=l461 lab=VSS}
C {lab_pin.sym} 1620 5060 0 1 {name=l462 lab=VSS}
T {holds start low in power-down} 1580 5110 0 0 0.15 0.15 {}
T {Logic supply header, off in power-down} -20 5310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5480 0 0 {name=MHP1 l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5450 0 1 {name=l463 lab=VDD}
C {lab_pin.sym} -20 5480 0 0 {name=l464 lab=pd}
C {lab_pin.sym} 20 5510 0 1 {name=l465 lab=VDDL}
C {lab_pin.sym} 20 5480 0 1 {name=l466 lab=VDD}
T {about 100 Ohm at ss_cold; L 0.3u for 20 nA off current at ff_hot} -20 5530 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 5480 0 0 {name=CH1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 5450 0 1 {name=l467 lab=VDDL}
C {lab_pin.sym} 320 5510 0 1 {name=l468 lab=VSS}
T {1 pF holds VDDL through the logic's clock edges} 300 5530 0 0 0.15 0.15 {}
