v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INN}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VG}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VDACQ}
C {ipin.sym} -300 160 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -300 200 0 0 {name=p6 lab=park}
C {ipin.sym} -300 240 0 0 {name=p11 lab=drive}
C {ipin.sym} -300 280 0 0 {name=p7 lab=pd}
C {ipin.sym} -300 320 0 0 {name=p8 lab=pdb}
C {iopin.sym} -300 360 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 400 0 0 {name=p10 lab=VSS}
T {integrator: two-stage Miller OTA with NMOS input, class-AB output with minimum selector, CF and park T-switch} -300 -300 0 0 0.8 0.8 {}
T {Bias} -40 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {Bias input: clock_bias sources 5 uA into this diode. Fixed by the cell interface.} 150 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MBN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 170 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Half of MB0: 2.5 uA for the PMOS bias rail PB.} 150 130 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 340 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 370 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 340 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS bias diode at 2.5 uA.} 150 300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MT l=2u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=T}
C {lab_pin.sym} -20 510 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 540 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {Tail 11 uA (2.25 x MB0). Sets gm1 for a hold crossover of 1.1 to 1.3 MHz.} 150 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MCI l=2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 680 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 710 0 1 {name=l19 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 680 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {0.5 uA into the cascode bias diode. It returns through the tail, common mode only.} 150 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MCD l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -20 850 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 880 0 1 {name=l23 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 850 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {Long narrow diode on the tail node. VCAS tracks the input common mode and leaves the pair 0.15 to 0.24 V of VDS at every code and corner.} 150 810 0 0 0.22 0.22 {}
T {Input stage} 1360 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M1 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1420 30 0 1 {name=l27 sig_type=std_logic lab=T}
C {lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Inverting input. 256 um2 for an offset sigma near 0.3 mV. W/L = 16 keeps the pair close to weak inversion (gm/Id about 25).} 1550 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 170 0 0 {name=M2 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 140 0 1 {name=l29 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1380 170 0 0 {name=l30 sig_type=std_logic lab=VDACQ}
C {lab_pin.sym} 1420 200 0 1 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 1420 170 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Non-inverting input on the quiet DAC tap. Same as M1.} 1550 130 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=M1C l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l33 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1380 340 0 0 {name=l34 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1420 370 0 1 {name=l35 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1420 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {Cascodes. The short-channel NMOS output resistance is low (VA near 1.5 V), so the first stage needs them for gain.} 1550 300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 510 0 0 {name=M2C l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 480 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 510 0 0 {name=l38 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1420 540 0 1 {name=l39 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1420 510 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Same as M1C, keeps VDS of M1 and M2 equal.} 1550 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 680 0 0 {name=M3 l=5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 650 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 680 0 0 {name=l42 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1420 710 0 1 {name=l43 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1420 680 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {Mirror load, 150 um2 for low flicker noise. L = 5 um keeps the mirror pole near 5 MHz.} 1550 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=M4 l=5u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 850 0 0 {name=l46 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1420 880 0 1 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 850 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {Same as M3. X drives the output stage.} 1550 810 0 0 0.22 0.22 {}
T {Output stage} 2760 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP l=0.5u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 30 0 1 {name=l51 sig_type=std_logic lab=DP}
C {lab_pin.sym} 2820 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {Output PMOS, 35 uA at rest at 0.11 uA per square (weak inversion, gm/Id about 22).} 2950 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 170 0 0 {name=MN l=0.5u w=60u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 140 0 1 {name=l53 sig_type=std_logic lab=DN}
C {lab_pin.sym} 2780 170 0 0 {name=l54 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2820 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 170 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Output NMOS, 48 fingers of the MD unit (K = 48).} 2950 130 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 340 0 0 {name=MS1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 310 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 340 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 2820 370 0 1 {name=l59 sig_type=std_logic lab=NM}
C {lab_pin.sym} 2820 340 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MP/16 (N = 16): copy of the PMOS current for the NMOS path.} 2950 300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 510 0 0 {name=MM1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 480 0 1 {name=l61 sig_type=std_logic lab=NM}
C {lab_pin.sym} 2780 510 0 0 {name=l62 sig_type=std_logic lab=NM}
C {lab_pin.sym} 2820 540 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 510 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Unity mirror: subtracts the MP copy from I0 at GN.} 2950 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 680 0 0 {name=MM2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 650 0 1 {name=l65 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2780 680 0 0 {name=l66 sig_type=std_logic lab=NM}
C {lab_pin.sym} 2820 710 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 680 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Same as MM1.} 2950 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 850 0 0 {name=MD l=0.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 820 0 1 {name=l69 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2780 850 0 0 {name=l70 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2820 880 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 850 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {Unit of MN. Carries I0 - Ip/16, so In = 48 (I0 - Ip/16): the NMOS moves three times faster than the PMOS and gm2 = 4 gmp.} 2950 810 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1020 0 0 {name=MI0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 990 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1020 0 0 {name=l74 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 1050 0 1 {name=l75 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2820 1020 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {I0 = 2.9 uA. At rest Ip = In = 12 I0 = 35 uA, set by mirror ratios alone.} 2950 980 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1190 0 0 {name=MIK l=2u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1160 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1190 0 0 {name=l78 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 1220 0 1 {name=l79 sig_type=std_logic lab=NK}
C {lab_pin.sym} 2820 1190 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {Park boost: 2.7 uA more I0 while parked, so the output stage carries about 65 uA. The higher output pole keeps the beta = 1 park loop above 55 deg.} 2950 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1360 0 0 {name=MKS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1330 0 1 {name=l81 sig_type=std_logic lab=NK}
C {lab_pin.sym} 2780 1360 0 0 {name=l82 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2820 1390 0 1 {name=l83 sig_type=std_logic lab=GN}
C {lab_pin.sym} 2820 1360 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {Switch of the park boost, on when RUN is low.} 2950 1320 0 0 0.22 0.22 {}
T {Minimum selector} 4160 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MSA l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 0 0 0 {name=l86 sig_type=std_logic lab=X}
C {lab_pin.sym} 4220 30 0 1 {name=l87 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4220 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MP/16: senses the PMOS current.} 4350 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 170 0 0 {name=MRA l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 140 0 1 {name=l89 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4180 170 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4220 200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 170 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {Minimum reference, 0.35 uA (MP at about 6 uA).} 4350 130 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 4200 340 0 0 {name=CA model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 310 0 1 {name=l93 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4200 370 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {1 pF: slows the clamp loop well below the signal loop.} 4350 300 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 510 0 0 {name=MIA l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 480 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 510 0 0 {name=l96 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4220 540 0 1 {name=l97 sig_type=std_logic lab=GN}
C {lab_pin.sym} 4220 510 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {Clamp source: adds to I0 only when the PMOS current falls below the minimum. Long channel, off at rest.} 4350 470 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 680 0 0 {name=MSB l=0.5u w=3.75u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 650 0 1 {name=l99 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4180 680 0 0 {name=l100 sig_type=std_logic lab=GN}
C {lab_pin.sym} 4220 710 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 680 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {3 x MD = MN/16: senses the NMOS current.} 4350 640 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 850 0 0 {name=MPB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 820 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 850 0 0 {name=l104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4220 880 0 1 {name=l105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4220 850 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {Turns the NMOS sense into a PMOS source.} 4350 810 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1020 0 0 {name=MPC l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 990 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 1020 0 0 {name=l108 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4220 1050 0 1 {name=l109 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4220 1020 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {Same as MPB.} 4350 980 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1190 0 0 {name=MRB l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1160 0 1 {name=l111 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4180 1190 0 0 {name=l112 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4220 1220 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 1190 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {Minimum reference, as MRA.} 4350 1150 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1360 0 0 {name=CB model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1330 0 1 {name=l115 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4200 1390 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {1 pF, as CA.} 4350 1320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1530 0 0 {name=MIB l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1500 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 1530 0 0 {name=l118 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4220 1560 0 1 {name=l119 sig_type=std_logic lab=GN}
C {lab_pin.sym} 4220 1530 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {Clamp source for the NMOS side, as MIA.} 4350 1490 0 0 0.22 0.22 {}
T {Compensation} 5560 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=RZ w=0.5e-6 l=15e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 1 {name=l121 sig_type=std_logic lab=X}
C {lab_pin.sym} 5600 30 0 1 {name=l122 sig_type=std_logic lab=Z}
T {7.8 kOhm: moves the Miller zero into the left half plane near the output pole. With the 40 um switches MKON and MKOP in series it gives the park loop 64 deg at ss_cold.} 5750 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/ptap1.sym} 5600 170 0 0 {name=RT model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 5600 140 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5600 200 0 1 {name=l124 sig_type=std_logic lab=sub!}
T {Substrate tap: ties the body node sub! of RZ to VSS inside the cell, which would float otherwise.} 5750 130 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 5600 340 0 0 {name=CC1 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 310 0 1 {name=l125 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 370 0 1 {name=l126 sig_type=std_logic lab=CCB}
T {Miller capacitor, 6 x 1.1 pF, on CCB.} 5750 300 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 5600 510 0 0 {name=CC2 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 480 0 1 {name=l127 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 540 0 1 {name=l128 sig_type=std_logic lab=CCB}
C {sg13g2_pr/cap_cmim.sym} 5600 680 0 0 {name=CC3 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 650 0 1 {name=l129 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 710 0 1 {name=l130 sig_type=std_logic lab=CCB}
C {sg13g2_pr/cap_cmim.sym} 5600 850 0 0 {name=CC4 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 820 0 1 {name=l131 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 880 0 1 {name=l132 sig_type=std_logic lab=CCB}
C {sg13g2_pr/cap_cmim.sym} 5600 1020 0 0 {name=CC5 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 990 0 1 {name=l133 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 1050 0 1 {name=l134 sig_type=std_logic lab=CCB}
C {sg13g2_pr/cap_cmim.sym} 5600 1190 0 0 {name=CC6 model=cap_cmim w=27.03u l=27.03u m=1 spiceprefix=X}
C {lab_pin.sym} 5600 1160 0 1 {name=l135 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5600 1220 0 1 {name=l136 sig_type=std_logic lab=CCB}
T {Feedback capacitor} 6960 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=CF1 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 1 {name=l137 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 30 0 1 {name=l138 sig_type=std_logic lab=CFB}
T {CF = 8 x 1 pF. Top plate on VG, bottom plate on the driven OUT node, which takes the substrate parasitic.} 7150 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 7000 170 0 0 {name=CF2 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 140 0 1 {name=l139 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 200 0 1 {name=l140 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 340 0 0 {name=CF3 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 310 0 1 {name=l141 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 370 0 1 {name=l142 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 510 0 0 {name=CF4 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 480 0 1 {name=l143 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 540 0 1 {name=l144 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 680 0 0 {name=CF5 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 650 0 1 {name=l145 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 710 0 1 {name=l146 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 850 0 0 {name=CF6 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 820 0 1 {name=l147 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 880 0 1 {name=l148 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 1020 0 0 {name=CF7 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 990 0 1 {name=l149 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 1050 0 1 {name=l150 sig_type=std_logic lab=CFB}
C {sg13g2_pr/cap_cmim.sym} 7000 1190 0 0 {name=CF8 model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 1160 0 1 {name=l151 sig_type=std_logic lab=VG}
C {lab_pin.sym} 7000 1220 0 1 {name=l152 sig_type=std_logic lab=CFB}
T {Power-down} -40 1290 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l153 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 1400 0 0 {name=l154 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1430 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {Turns the bias off.} 150 1360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1570 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1540 0 1 {name=l157 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 1570 0 0 {name=l158 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 1600 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1570 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {Holds MN off, OUT high impedance.} 150 1530 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1740 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1710 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1740 0 0 {name=l162 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1770 0 1 {name=l163 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1740 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {Holds the PMOS bias rail off.} 150 1700 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1910 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1880 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1910 0 0 {name=l166 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 1940 0 1 {name=l167 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1910 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {Holds MP off, OUT high impedance.} 150 1870 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l170 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2110 0 1 {name=l171 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 2080 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {Resets the clamp node CA.} 150 2040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MPU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l174 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 2280 0 1 {name=l175 sig_type=std_logic lab=CB}
C {lab_pin.sym} 20 2250 0 1 {name=l176 sig_type=std_logic lab=VDD}
T {Resets the clamp node CB.} 150 2210 0 0 0.22 0.22 {}
T {Park logic} 1360 1290 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l177 sig_type=std_logic lab=park}
C {lab_pin.sym} 1380 1400 0 0 {name=l178 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 1430 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1400 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {Holds park low in power-down, where its driver may float.} 1550 1360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1570 0 0 {name=MNP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1540 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 1570 0 0 {name=l182 sig_type=std_logic lab=park}
C {lab_pin.sym} 1420 1600 0 1 {name=l183 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1420 1570 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {RUN = NOR(park, pd).} 1550 1530 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1740 0 0 {name=MNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1710 0 1 {name=l185 sig_type=std_logic lab=NO}
C {lab_pin.sym} 1380 1740 0 0 {name=l186 sig_type=std_logic lab=driveb}
C {lab_pin.sym} 1420 1770 0 1 {name=l187 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1420 1740 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1910 0 0 {name=MNN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1880 0 1 {name=l189 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 1910 0 0 {name=l190 sig_type=std_logic lab=park}
C {lab_pin.sym} 1420 1940 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1910 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2080 0 0 {name=MNN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 1 {name=l193 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1380 2080 0 0 {name=l194 sig_type=std_logic lab=driveb}
C {lab_pin.sym} 1420 2110 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2080 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2250 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2220 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2250 0 0 {name=l198 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1420 2280 0 1 {name=l199 sig_type=std_logic lab=PARKED}
C {lab_pin.sym} 1420 2250 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {PARKED = NOT RUN.} 1550 2210 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2420 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2390 0 1 {name=l201 sig_type=std_logic lab=PARKED}
C {lab_pin.sym} 1380 2420 0 0 {name=l202 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1420 2450 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2420 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {Park T-switch} 2760 1590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1700 0 0 {name=MS1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1670 0 1 {name=l205 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2780 1700 0 0 {name=l206 sig_type=std_logic lab=PARKEDN}
C {lab_pin.sym} 2820 1730 0 1 {name=l207 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2820 1700 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {VG side, half of the OUT side: its channel charge and gate leakage land on VG. Its gate is low in power-down, where its gate tunnelling would flow into OUT.} 2950 1660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1870 0 0 {name=MS1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1840 0 1 {name=l209 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2780 1870 0 0 {name=l210 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2820 1900 0 1 {name=l211 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2820 1870 0 1 {name=l212 sig_type=std_logic lab=MID}
T {Well on MID: no body effect, half the resistance at mid-rail.} 2950 1830 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2040 0 0 {name=MS2N l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2010 0 1 {name=l213 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2780 2040 0 0 {name=l214 sig_type=std_logic lab=PON}
C {lab_pin.sym} 2820 2070 0 1 {name=l215 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2820 2040 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {OUT side. Off in power-down, where only MS2P ties MID to OUT: an NMOS gate at VDD tunnels about 2 nA into OUT at ff_hot.} 2950 2000 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2550 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2520 0 1 {name=l225 sig_type=std_logic lab=VDACQ}
C {lab_pin.sym} 2780 2550 0 0 {name=l226 sig_type=std_logic lab=PARKED}
C {lab_pin.sym} 2820 2580 0 1 {name=l227 sig_type=std_logic lab=MID}
C {lab_pin.sym} 2820 2550 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {Holds MID on VDACQ while open, so MS1 has no voltage across it. PMOS only: in power-down MID follows OUT and PARKED is high, so VSG is below -0.49 V.} 2950 2510 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2590 0 0 {name=MDCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2560 0 1 {name=l301 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1380 2590 0 0 {name=l302 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 2620 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2590 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {Holds drive low in power-down, where its driver may float.} 1550 2550 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2760 0 0 {name=MDIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 2760 0 0 {name=l306 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 2790 0 1 {name=l307 sig_type=std_logic lab=driveb}
C {lab_pin.sym} 1420 2760 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {driveb = NOT drive.} 1550 2720 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2930 0 0 {name=MDIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2900 0 1 {name=l309 sig_type=std_logic lab=driveb}
C {lab_pin.sym} 1380 2930 0 0 {name=l310 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1420 2960 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 2930 0 1 {name=l312 sig_type=std_logic lab=VSS}
T {Output switches} 4160 1590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1700 0 0 {name=MPS l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1670 0 1 {name=l401 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4180 1700 0 0 {name=l402 sig_type=std_logic lab=driveb}
C {lab_pin.sym} 4220 1730 0 1 {name=l403 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4220 1700 0 1 {name=l404 sig_type=std_logic lab=VDD}
T {Connects MP to OUT while drive is high. PMOS only: at the crest, where MP carries the load, VSG is largest. DP is pulled to VSS in power-down, so OUT is its source and VSG is below -0.49 V.} 4350 1660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1870 0 0 {name=MNS l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1840 0 1 {name=l405 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4180 1870 0 0 {name=l406 sig_type=std_logic lab=drive}
C {lab_pin.sym} 4220 1900 0 1 {name=l407 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4220 1870 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {Connects MN to OUT while drive is high. DN is pulled to VDD in power-down, so VGS is -OUT, at most -0.28 V.} 4350 1830 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2040 0 0 {name=MJN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2010 0 1 {name=l409 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4180 2040 0 0 {name=l410 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 4220 2070 0 1 {name=l411 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4220 2040 0 1 {name=l412 sig_type=std_logic lab=VSS}
T {Joins DP and DN while drive is low: the OTA runs in park on its own output, apart from OUT.} 4350 2000 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2210 0 0 {name=MJP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2180 0 1 {name=l413 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4180 2210 0 0 {name=l414 sig_type=std_logic lab=JOINB}
C {lab_pin.sym} 4220 2240 0 1 {name=l415 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4220 2210 0 1 {name=l416 sig_type=std_logic lab=VDD}
T {Same as MJN.} 4350 2170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2380 0 0 {name=MDPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2350 0 1 {name=l417 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4180 2380 0 0 {name=l418 sig_type=std_logic lab=pd}
C {lab_pin.sym} 4220 2410 0 1 {name=l419 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 2380 0 1 {name=l420 sig_type=std_logic lab=VSS}
T {Holds DP low in power-down.} 4350 2340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2550 0 0 {name=MDNU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2520 0 1 {name=l421 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 2550 0 0 {name=l422 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 4220 2580 0 1 {name=l423 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4220 2550 0 1 {name=l424 sig_type=std_logic lab=VDD}
T {Holds DN high in power-down.} 4350 2510 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2720 0 0 {name=MRN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2690 0 1 {name=l425 sig_type=std_logic lab=MID}
C {lab_pin.sym} 4180 2720 0 0 {name=l426 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 4220 2750 0 1 {name=l427 sig_type=std_logic lab=DN}
C {lab_pin.sym} 4220 2720 0 1 {name=l428 sig_type=std_logic lab=VSS}
T {Closes the park loop on DN while drive is low, apart from OUT. NMOS only: in power-down DN is high and MID follows OUT, so VGS is below -0.28 V.} 4350 2680 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1700 0 0 {name=MJP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1670 0 1 {name=l433 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 1700 0 0 {name=l434 sig_type=std_logic lab=drive}
C {lab_pin.sym} 5620 1730 0 1 {name=l435 sig_type=std_logic lab=NJ}
C {lab_pin.sym} 5620 1700 0 1 {name=l436 sig_type=std_logic lab=VDD}
T {JOIN = NOR(drive, pd).} 5750 1660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1870 0 0 {name=MJP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1840 0 1 {name=l437 sig_type=std_logic lab=NJ}
C {lab_pin.sym} 5580 1870 0 0 {name=l438 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5620 1900 0 1 {name=l439 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 1870 0 1 {name=l440 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2040 0 0 {name=MJN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2010 0 1 {name=l441 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5580 2040 0 0 {name=l442 sig_type=std_logic lab=drive}
C {lab_pin.sym} 5620 2070 0 1 {name=l443 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 2040 0 1 {name=l444 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2210 0 0 {name=MJN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2180 0 1 {name=l445 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5580 2210 0 0 {name=l446 sig_type=std_logic lab=pd}
C {lab_pin.sym} 5620 2240 0 1 {name=l447 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 2210 0 1 {name=l448 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2380 0 0 {name=MJIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2350 0 1 {name=l449 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 2380 0 0 {name=l450 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 2410 0 1 {name=l451 sig_type=std_logic lab=JOINB}
C {lab_pin.sym} 5620 2380 0 1 {name=l452 sig_type=std_logic lab=VDD}
T {JOINB = NOT JOIN.} 5750 2340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 2550 0 0 {name=MJIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 2520 0 1 {name=l453 sig_type=std_logic lab=JOINB}
C {lab_pin.sym} 5580 2550 0 0 {name=l454 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 2580 0 1 {name=l455 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 2550 0 1 {name=l456 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2720 0 0 {name=MOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2690 0 1 {name=l457 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 2720 0 0 {name=l458 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 5620 2750 0 1 {name=l459 sig_type=std_logic lab=NP}
C {lab_pin.sym} 5620 2720 0 1 {name=l460 sig_type=std_logic lab=VDD}
T {PO = NOR(RUN, JOIN): the park switch reaches OUT only while parked and driving.} 5750 2680 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2890 0 0 {name=MOP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2860 0 1 {name=l461 sig_type=std_logic lab=NP}
C {lab_pin.sym} 5580 2890 0 0 {name=l462 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 2920 0 1 {name=l463 sig_type=std_logic lab=PO}
C {lab_pin.sym} 5620 2890 0 1 {name=l464 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 3060 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 3030 0 1 {name=l465 sig_type=std_logic lab=PO}
C {lab_pin.sym} 5580 3060 0 0 {name=l466 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 5620 3090 0 1 {name=l467 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 3060 0 1 {name=l468 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 3230 0 0 {name=MON2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 3200 0 1 {name=l469 sig_type=std_logic lab=PO}
C {lab_pin.sym} 5580 3230 0 0 {name=l470 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 3260 0 1 {name=l471 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 3230 0 1 {name=l472 sig_type=std_logic lab=VSS}
T {Feedback capacitor switches} 6960 1590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 1700 0 0 {name=MCON l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1670 0 1 {name=l501 sig_type=std_logic lab=CFB}
C {lab_pin.sym} 6980 1700 0 0 {name=l502 sig_type=std_logic lab=CFON}
C {lab_pin.sym} 7020 1730 0 1 {name=l503 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7020 1700 0 1 {name=l504 sig_type=std_logic lab=VSS}
T {Puts CF on OUT while drive is high. Off in power-down, as MS2N.} 7150 1660 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 1870 0 0 {name=MCOP l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 1840 0 1 {name=l505 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 6980 1870 0 0 {name=l506 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 7020 1900 0 1 {name=l507 sig_type=std_logic lab=CFB}
C {lab_pin.sym} 7020 1870 0 1 {name=l508 sig_type=std_logic lab=VDD}
T {Same as MCON, on in power-down.} 7150 1830 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 2040 0 0 {name=MCJN l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 2010 0 1 {name=l509 sig_type=std_logic lab=CFB}
C {lab_pin.sym} 6980 2040 0 0 {name=l510 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 7020 2070 0 1 {name=l511 sig_type=std_logic lab=MID}
C {lab_pin.sym} 7020 2040 0 1 {name=l512 sig_type=std_logic lab=VSS}
T {Shorts CF through MID and MS1 while drive is low, so that VG moves without coupling into OUT.} 7150 2000 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2210 0 0 {name=MCJP l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 2180 0 1 {name=l513 sig_type=std_logic lab=MID}
C {lab_pin.sym} 6980 2210 0 0 {name=l514 sig_type=std_logic lab=JOINB}
C {lab_pin.sym} 7020 2240 0 1 {name=l515 sig_type=std_logic lab=CFB}
C {lab_pin.sym} 7020 2210 0 1 {name=l516 sig_type=std_logic lab=VDD}
T {Same as MCJN.} 7150 2170 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2380 0 0 {name=MS2P l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 2350 0 1 {name=l517 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 6980 2380 0 0 {name=l518 sig_type=std_logic lab=POB}
C {lab_pin.sym} 7020 2410 0 1 {name=l519 sig_type=std_logic lab=MID}
C {lab_pin.sym} 7020 2380 0 1 {name=l520 sig_type=std_logic lab=MID}
T {Well on MID, as MS1P.} 7150 2340 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2650 0 0 {name=MPOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 2620 0 1 {name=l521 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6980 2650 0 0 {name=l522 sig_type=std_logic lab=PO}
C {lab_pin.sym} 7020 2680 0 1 {name=l523 sig_type=std_logic lab=POB}
C {lab_pin.sym} 7020 2650 0 1 {name=l524 sig_type=std_logic lab=VDD}
T {POB = NOT PO.} 7150 2610 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 2820 0 0 {name=MPON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 2790 0 1 {name=l525 sig_type=std_logic lab=POB}
C {lab_pin.sym} 6980 2820 0 0 {name=l526 sig_type=std_logic lab=PO}
C {lab_pin.sym} 7020 2850 0 1 {name=l527 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 2820 0 1 {name=l528 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 2990 0 0 {name=MGAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 2960 0 1 {name=l529 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6980 2990 0 0 {name=l530 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 7020 3020 0 1 {name=l531 sig_type=std_logic lab=NGA}
C {lab_pin.sym} 7020 2990 0 1 {name=l532 sig_type=std_logic lab=VDD}
T {PARKEDN = NOR(RUN, pd), PON = NOR(POB, pd) and CFON = NOR(JOIN, pd) drive the NMOS halves, which are off in power-down.} 7150 2950 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 3160 0 0 {name=MGAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 3130 0 1 {name=l533 sig_type=std_logic lab=NGA}
C {lab_pin.sym} 6980 3160 0 0 {name=l534 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 3190 0 1 {name=l535 sig_type=std_logic lab=PARKEDN}
C {lab_pin.sym} 7020 3160 0 1 {name=l536 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 3330 0 0 {name=MGAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 3300 0 1 {name=l537 sig_type=std_logic lab=PARKEDN}
C {lab_pin.sym} 6980 3330 0 0 {name=l538 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 7020 3360 0 1 {name=l539 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 3330 0 1 {name=l540 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 3500 0 0 {name=MGAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 3470 0 1 {name=l541 sig_type=std_logic lab=PARKEDN}
C {lab_pin.sym} 6980 3500 0 0 {name=l542 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 3530 0 1 {name=l543 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 3500 0 1 {name=l544 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 3670 0 0 {name=MGBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 3640 0 1 {name=l545 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6980 3670 0 0 {name=l546 sig_type=std_logic lab=POB}
C {lab_pin.sym} 7020 3700 0 1 {name=l547 sig_type=std_logic lab=NGB}
C {lab_pin.sym} 7020 3670 0 1 {name=l548 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 3840 0 0 {name=MGBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 3810 0 1 {name=l549 sig_type=std_logic lab=NGB}
C {lab_pin.sym} 6980 3840 0 0 {name=l550 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 3870 0 1 {name=l551 sig_type=std_logic lab=PON}
C {lab_pin.sym} 7020 3840 0 1 {name=l552 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 4010 0 0 {name=MGBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 3980 0 1 {name=l553 sig_type=std_logic lab=PON}
C {lab_pin.sym} 6980 4010 0 0 {name=l554 sig_type=std_logic lab=POB}
C {lab_pin.sym} 7020 4040 0 1 {name=l555 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 4010 0 1 {name=l556 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 4180 0 0 {name=MGBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 4150 0 1 {name=l557 sig_type=std_logic lab=PON}
C {lab_pin.sym} 6980 4180 0 0 {name=l558 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 4210 0 1 {name=l559 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 4180 0 1 {name=l560 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 4350 0 0 {name=MGCP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 4320 0 1 {name=l561 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6980 4350 0 0 {name=l562 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 7020 4380 0 1 {name=l563 sig_type=std_logic lab=NGC}
C {lab_pin.sym} 7020 4350 0 1 {name=l564 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 4520 0 0 {name=MGCP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7020 4490 0 1 {name=l565 sig_type=std_logic lab=NGC}
C {lab_pin.sym} 6980 4520 0 0 {name=l566 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 4550 0 1 {name=l567 sig_type=std_logic lab=CFON}
C {lab_pin.sym} 7020 4520 0 1 {name=l568 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 4690 0 0 {name=MGCN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 4660 0 1 {name=l569 sig_type=std_logic lab=CFON}
C {lab_pin.sym} 6980 4690 0 0 {name=l570 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 7020 4720 0 1 {name=l571 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 4690 0 1 {name=l572 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 4860 0 0 {name=MGCN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 4830 0 1 {name=l573 sig_type=std_logic lab=CFON}
C {lab_pin.sym} 6980 4860 0 0 {name=l574 sig_type=std_logic lab=pd}
C {lab_pin.sym} 7020 4890 0 1 {name=l575 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 4860 0 1 {name=l576 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1400 0 0 {name=MKON l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1370 0 1 {name=l601 sig_type=std_logic lab=CCB}
C {lab_pin.sym} 5580 1400 0 0 {name=l602 sig_type=std_logic lab=CFON}
C {lab_pin.sym} 5620 1430 0 1 {name=l603 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 5620 1400 0 1 {name=l604 sig_type=std_logic lab=VSS}
T {Puts the Miller capacitor on OUT while drive is high. Off in power-down, as MS2N.} 5750 1360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1570 0 0 {name=MKOP l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 1540 0 1 {name=l605 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 5580 1570 0 0 {name=l606 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 1600 0 1 {name=l607 sig_type=std_logic lab=CCB}
C {lab_pin.sym} 5620 1570 0 1 {name=l608 sig_type=std_logic lab=VDD}
T {Same as MKON, on in power-down.} 5750 1530 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1740 0 0 {name=MKJN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1710 0 1 {name=l609 sig_type=std_logic lab=CCB}
C {lab_pin.sym} 5580 1740 0 0 {name=l610 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 5620 1770 0 1 {name=l611 sig_type=std_logic lab=DN}
C {lab_pin.sym} 5620 1740 0 1 {name=l612 sig_type=std_logic lab=VSS}
T {Compensates the park loop on DN while drive is low. Without it X coupled 30 mV into OUT as the bias started.} 5750 1700 0 0 0.22 0.22 {}
