v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC loop: crest and trough samples shared onto CT, then dumped into VG} -400 -1200 0 0 0.6 0.6 {}
C {iopin.sym} -900 -1000 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -900 -940 0 0 {name=p_VG lab=VG}
C {iopin.sym} -900 -880 0 0 {name=p_VDACL lab=VDACL}
C {ipin.sym} -900 -820 0 0 {name=p_trk1 lab=trk1}
C {ipin.sym} -900 -760 0 0 {name=p_trk2 lab=trk2}
C {ipin.sym} -900 -700 0 0 {name=p_share lab=share}
C {ipin.sym} -900 -640 0 0 {name=p_trk1_late lab=trk1_late}
C {ipin.sym} -900 -580 0 0 {name=p_trk2_late lab=trk2_late}
C {ipin.sym} -900 -520 0 0 {name=p_share_late lab=share_late}
C {ipin.sym} -900 -490 0 0 {name=p_share_done lab=share_done}
C {ipin.sym} -900 -460 0 0 {name=p_pd lab=pd}
C {ipin.sym} -900 -400 0 0 {name=p_pdb lab=pdb}
C {iopin.sym} -900 -340 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -900 -280 0 0 {name=p_VSS lab=VSS}
T {Every switch is opened through pd. pdb only moves the CT switch's well} -900 -1100 0 0 0.25 0.25 {}
T {The sequencer moves trk1, trk2 and share on phi2, and trk1_late, trk2_late and share_late on the next phi1, half a clock later.
At the end of tracking the VDACL side opens at the phi2 edge, which takes the sample on the bottom plate, and the OUT side opens at phi1.
At the start of tracking the bottom plate returns to VDACL at phi2 and the top plate to OUT at phi1.
share puts the bottom plates on VDACL and takes CT off VG at phi2. The share itself lasts a whole clock, from the phi1 edge where share_late rises to the one where it falls.
share_done, share_late again on the next phi2 edge, holds the bottom plates on VDACL and CT off VG until the phi2 edge half a clock after the top plates leave.
CT returns to VG there, one gate after the bottom plates leave VDACL. Only the OUT-side track switches and the share switches move on phi1 edges, where the array steps,
and neither touches VG then. No delay is drawn in the cell} 400 -1150 0 0 0.25 0.25 {}
T {Sampling branch 1: CU1 tracks OUT while trk1 and trk1_late are high} -400 -900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -700 0 0 {name=MCLAMP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l1 lab=trk1}
C {lab_pin.sym} -420 -700 0 0 {name=l2 lab=pd}
C {lab_pin.sym} -380 -670 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -700 0 1 {name=l4 lab=VSS}
T {Holds trk1 low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage} -320 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=IFAST1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l5 lab=trk1_b}
C {lab_pin.sym} -420 -300 0 0 {name=l6 lab=trk1}
C {lab_pin.sym} -380 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -500 0 0 {name=IFAST1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 1 {name=l9 lab=trk1_b}
C {lab_pin.sym} -420 -500 0 0 {name=l10 lab=trk1}
C {lab_pin.sym} -380 -530 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -380 -500 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MCLAMPLATE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l265 lab=trk1_late}
C {lab_pin.sym} -20 -700 0 0 {name=l266 lab=pd}
C {lab_pin.sym} 20 -670 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 20 -700 0 1 {name=l268 lab=VSS}
T {Holds trk1_late low in power-down like MCLAMP1. Minimum size, it only sinks leakage} 80 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=ILATE1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l269 lab=trk1_late_b}
C {lab_pin.sym} -20 -300 0 0 {name=l270 lab=trk1_late}
C {lab_pin.sym} 20 -270 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=ILATE1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l273 lab=trk1_late_b}
C {lab_pin.sym} -20 -500 0 0 {name=l274 lab=trk1_late}
C {lab_pin.sym} 20 -530 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l276 lab=VDD}
T {Complement of trk1_late for MTRACK1P. Minimum size, PMOS twice as wide for even edges} 140 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 -700 0 0 {name=R1 w=0.5e-6 l=47.97e-6 model=rppd body=sub! spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 -730 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1200 -670 0 1 {name=l38 lab=tail1}
T {250 kOhm: 300 kHz sampled noise band, 0.5 us lag at crest and trough alike} 1280 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -700 0 0 {name=MTRACK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -730 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 1480 -700 0 0 {name=l40 lab=trk1_late}
C {lab_pin.sym} 1520 -670 0 1 {name=l41 lab=top1}
C {lab_pin.sym} 1520 -700 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -700 0 0 {name=MTRACK1P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -670 0 1 {name=l43 lab=tail1}
C {lab_pin.sym} 1640 -700 0 0 {name=l44 lab=trk1_late_b}
C {lab_pin.sym} 1680 -730 0 1 {name=l45 lab=top1}
C {lab_pin.sym} 1680 -700 0 1 {name=l46 lab=VDD}
T {OUT side on trk1_late: opens at the phi1 edge after the sample. Small against 250 kOhm at crest and trough. PMOS 0.75 um against NMOS 0.5 um balances
the two channel charges on the shared plate within 0.12 mV of mean over the corners (sim/dc_loop/period.py)} 1800 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=CU1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=l47 lab=top1}
C {lab_pin.sym} 2100 -670 0 1 {name=l48 lab=bottom1}
T {2 pF unit, top plate on the node that is shared. Its ratio to CT and CF sets alpha} 2180 -720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MBOTTOM1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l49 lab=VDACL}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 lab=trk1}
C {lab_pin.sym} 1520 -370 0 1 {name=l51 lab=bottom1}
C {lab_pin.sym} 1520 -400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -400 0 0 {name=MBOTTOM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -370 0 1 {name=l53 lab=VDACL}
C {lab_pin.sym} 1640 -400 0 0 {name=l54 lab=trk1_b}
C {lab_pin.sym} 1680 -430 0 1 {name=l55 lab=bottom1}
C {lab_pin.sym} 1680 -400 0 1 {name=l56 lab=VDACL}
T {VDACL side on trk1: opens at the phi2 edge, half a clock before the OUT side.
1u: 36 kOhm at ss_cold against CU's 2 pF, settled well within the half clock} 1800 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=MREST1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l57 lab=VDACL}
C {lab_pin.sym} 1480 -150 0 0 {name=l58 lab=rest_on}
C {lab_pin.sym} 1520 -120 0 1 {name=l59 lab=bottom1}
C {lab_pin.sym} 1520 -150 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -150 0 0 {name=MREST1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -120 0 1 {name=l61 lab=VDACL}
C {lab_pin.sym} 1640 -150 0 0 {name=l62 lab=rest_on_b}
C {lab_pin.sym} 1680 -180 0 1 {name=l63 lab=bottom1}
C {lab_pin.sym} 1680 -150 0 1 {name=l64 lab=VDACL}
T {Bottom plate on VDACL while sharing, and until the top plate has left.
2u: half the share switch's resistance, so VDACL holds the plate while the charge moves} 1800 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MSHARE1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l65 lab=top1}
C {lab_pin.sym} 2380 -400 0 0 {name=l66 lab=share_on}
C {lab_pin.sym} 2420 -370 0 1 {name=l67 lab=transfer}
C {lab_pin.sym} 2420 -400 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -400 0 0 {name=MSHARE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -370 0 1 {name=l69 lab=top1}
C {lab_pin.sym} 2540 -400 0 0 {name=l70 lab=share_on_b}
C {lab_pin.sym} 2580 -430 0 1 {name=l71 lab=transfer}
C {lab_pin.sym} 2580 -400 0 1 {name=l72 lab=VDACL}
T {1u, kept as drawn. About 100 ns against the plates at ss_cold, so the whole-clock share settles, where half a clock left them 11 mV apart} 2700 -420 0 0 0.25 0.25 {}
T {Sampling branch 2: CU2 tracks OUT while trk2 and trk2_late are high} -400 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=MCLAMP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 1 {name=l73 lab=trk2}
C {lab_pin.sym} -420 200 0 0 {name=l74 lab=pd}
C {lab_pin.sym} -380 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} -380 200 0 1 {name=l76 lab=VSS}
T {Holds trk2 low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage} -320 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=IFAST2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 1 {name=l77 lab=trk2_b}
C {lab_pin.sym} -420 600 0 0 {name=l78 lab=trk2}
C {lab_pin.sym} -380 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} -380 600 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=IFAST2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 430 0 1 {name=l81 lab=trk2_b}
C {lab_pin.sym} -420 400 0 0 {name=l82 lab=trk2}
C {lab_pin.sym} -380 370 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} -380 400 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MCLAMPLATE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l277 lab=trk2_late}
C {lab_pin.sym} -20 200 0 0 {name=l278 lab=pd}
C {lab_pin.sym} 20 230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l280 lab=VSS}
T {Holds trk2_late low in power-down like MCLAMP2. Minimum size, it only sinks leakage} 80 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=ILATE2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l281 lab=trk2_late_b}
C {lab_pin.sym} -20 600 0 0 {name=l282 lab=trk2_late}
C {lab_pin.sym} 20 630 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=ILATE2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l285 lab=trk2_late_b}
C {lab_pin.sym} -20 400 0 0 {name=l286 lab=trk2_late}
C {lab_pin.sym} 20 370 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l288 lab=VDD}
T {Complement of trk2_late for MTRACK2P. Minimum size, PMOS twice as wide for even edges} 140 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R2 w=0.5e-6 l=47.97e-6 model=rppd body=sub! spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 1200 230 0 1 {name=l110 lab=tail2}
T {250 kOhm: 300 kHz sampled noise band, 0.5 us lag at crest and trough alike} 1280 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MTRACK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l111 lab=tail2}
C {lab_pin.sym} 1480 200 0 0 {name=l112 lab=trk2_late}
C {lab_pin.sym} 1520 230 0 1 {name=l113 lab=top2}
C {lab_pin.sym} 1520 200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 200 0 0 {name=MTRACK2P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l115 lab=tail2}
C {lab_pin.sym} 1640 200 0 0 {name=l116 lab=trk2_late_b}
C {lab_pin.sym} 1680 170 0 1 {name=l117 lab=top2}
C {lab_pin.sym} 1680 200 0 1 {name=l118 lab=VDD}
T {OUT side on trk2_late: opens at the phi1 edge after the sample. Small against 250 kOhm at crest and trough.
Sized as MTRACK1N and MTRACK1P for the same charge balance} 1800 180 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 200 0 0 {name=CU2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l119 lab=top2}
C {lab_pin.sym} 2100 230 0 1 {name=l120 lab=bottom2}
T {2 pF unit, top plate on the node that is shared. Its ratio to CT and CF sets alpha} 2180 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MBOTTOM2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l121 lab=VDACL}
C {lab_pin.sym} 1480 500 0 0 {name=l122 lab=trk2}
C {lab_pin.sym} 1520 530 0 1 {name=l123 lab=bottom2}
C {lab_pin.sym} 1520 500 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 500 0 0 {name=MBOTTOM2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 530 0 1 {name=l125 lab=VDACL}
C {lab_pin.sym} 1640 500 0 0 {name=l126 lab=trk2_b}
C {lab_pin.sym} 1680 470 0 1 {name=l127 lab=bottom2}
C {lab_pin.sym} 1680 500 0 1 {name=l128 lab=VDACL}
T {VDACL side on trk2: opens at the phi2 edge, half a clock before the OUT side.
1u: 36 kOhm at ss_cold against CU's 2 pF, settled well within the half clock} 1800 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=MREST2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l129 lab=VDACL}
C {lab_pin.sym} 1480 750 0 0 {name=l130 lab=rest_on}
C {lab_pin.sym} 1520 780 0 1 {name=l131 lab=bottom2}
C {lab_pin.sym} 1520 750 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 750 0 0 {name=MREST2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 780 0 1 {name=l133 lab=VDACL}
C {lab_pin.sym} 1640 750 0 0 {name=l134 lab=rest_on_b}
C {lab_pin.sym} 1680 720 0 1 {name=l135 lab=bottom2}
C {lab_pin.sym} 1680 750 0 1 {name=l136 lab=VDACL}
T {Bottom plate on VDACL while sharing, and until the top plate has left.
2u: half the share switch's resistance, so VDACL holds the plate while the charge moves} 1800 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MSHARE2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l137 lab=top2}
C {lab_pin.sym} 2380 500 0 0 {name=l138 lab=share_on}
C {lab_pin.sym} 2420 530 0 1 {name=l139 lab=transfer}
C {lab_pin.sym} 2420 500 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 500 0 0 {name=MSHARE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 530 0 1 {name=l141 lab=top2}
C {lab_pin.sym} 2540 500 0 0 {name=l142 lab=share_on_b}
C {lab_pin.sym} 2580 470 0 1 {name=l143 lab=transfer}
C {lab_pin.sym} 2580 500 0 1 {name=l144 lab=VDACL}
T {1u, kept as drawn. About 100 ns against the plates at ss_cold, so the whole-clock share settles, where half a clock left them 11 mV apart} 2700 480 0 0 0.25 0.25 {}
T {Share and dump: CT leaves VG at the phi2 edge where share rises, before the CU plates arrive at phi1,
and returns at the phi2 edge where share_done falls, half a clock after the plates leave} -400 1100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=MCLAMP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l145 lab=share}
C {lab_pin.sym} -420 1300 0 0 {name=l146 lab=pd}
C {lab_pin.sym} -380 1330 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} -380 1300 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1700 0 0 {name=IFAST3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1670 0 1 {name=l149 lab=share_b}
C {lab_pin.sym} -420 1700 0 0 {name=l150 lab=share}
C {lab_pin.sym} -380 1730 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} -380 1700 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1500 0 0 {name=IFAST3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1530 0 1 {name=l153 lab=share_b}
C {lab_pin.sym} -420 1500 0 0 {name=l154 lab=share}
C {lab_pin.sym} -380 1470 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} -380 1500 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MCLAMPLATE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l289 lab=share_late}
C {lab_pin.sym} -20 1300 0 0 {name=l290 lab=pd}
C {lab_pin.sym} 20 1330 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l292 lab=VSS}
T {Holds share_late low in power-down like MCLAMP3. Minimum size, it only sinks leakage} 80 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=ILATE3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l293 lab=share_late_b}
C {lab_pin.sym} -20 1700 0 0 {name=l294 lab=share_late}
C {lab_pin.sym} 20 1730 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=ILATE3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l297 lab=share_late_b}
C {lab_pin.sym} -20 1500 0 0 {name=l298 lab=share_late}
C {lab_pin.sym} 20 1470 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=l300 lab=VDD}
T {Complement of share_late for ISHAREON and the NAND. Minimum size, PMOS twice as wide for even edges} 140 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1850 0 0 {name=MCLAMPDONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l309 lab=share_done}
C {lab_pin.sym} -20 1850 0 0 {name=l310 lab=pd}
C {lab_pin.sym} 20 1880 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 20 1850 0 1 {name=l312 lab=VSS}
T {Holds share_done low in power-down like MCLAMP3. Minimum size, it only sinks leakage} 80 1830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=IDONEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l313 lab=share_done_b}
C {lab_pin.sym} -20 2200 0 0 {name=l314 lab=share_done}
C {lab_pin.sym} 20 2230 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=IDONEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l317 lab=share_done_b}
C {lab_pin.sym} -20 2000 0 0 {name=l318 lab=share_done}
C {lab_pin.sym} 20 1970 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l320 lab=VDD}
T {Complement of share_done for the NAND. Minimum size, PMOS twice as wide for even edges} 140 2080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=ISHAREONN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l173 lab=share_on}
C {lab_pin.sym} 1180 1700 0 0 {name=l174 lab=share_late_b}
C {lab_pin.sym} 1220 1730 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1700 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=ISHAREONP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l177 lab=share_on}
C {lab_pin.sym} 1180 1500 0 0 {name=l178 lab=share_late_b}
C {lab_pin.sym} 1220 1470 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 1500 0 1 {name=l180 lab=VDD}
T {share_on = share_late: a whole clock from the phi1 edge after share rises.
Drives two 1u NMOS gates and ISHAREB. Sizes of the NOR it replaces, so the edges are no slower} 1480 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=ISHAREBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l189 lab=share_on_b}
C {lab_pin.sym} 1780 1700 0 0 {name=l190 lab=share_on}
C {lab_pin.sym} 1820 1730 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1820 1700 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=ISHAREBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l193 lab=share_on_b}
C {lab_pin.sym} 1780 1500 0 0 {name=l194 lab=share_on}
C {lab_pin.sym} 1820 1470 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1820 1500 0 1 {name=l196 lab=VDD}
T {Drives two 1u PMOS gates} 1940 1580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=INANDRESTN1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l197 lab=rest_on}
C {lab_pin.sym} 1180 2200 0 0 {name=l198 lab=share_b}
C {lab_pin.sym} 1220 2230 0 1 {name=l199 lab=INANDREST_stack1}
C {lab_pin.sym} 1220 2200 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=INANDRESTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=l201 lab=rest_on}
C {lab_pin.sym} 1180 2000 0 0 {name=l202 lab=share_b}
C {lab_pin.sym} 1220 1970 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1220 2000 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2270 0 0 {name=INANDRESTN2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2240 0 1 {name=l205 lab=INANDREST_stack1}
C {lab_pin.sym} 1320 2270 0 0 {name=l206 lab=share_late_b}
C {lab_pin.sym} 1360 2300 0 1 {name=l207 lab=INANDREST_stack2}
C {lab_pin.sym} 1360 2270 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2000 0 0 {name=INANDRESTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2030 0 1 {name=l209 lab=rest_on}
C {lab_pin.sym} 1320 2000 0 0 {name=l210 lab=share_late_b}
C {lab_pin.sym} 1360 1970 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1360 2000 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2340 0 0 {name=INANDRESTN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2310 0 1 {name=l301 lab=INANDREST_stack2}
C {lab_pin.sym} 1460 2340 0 0 {name=l302 lab=share_done_b}
C {lab_pin.sym} 1500 2370 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1500 2340 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2000 0 0 {name=INANDRESTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2030 0 1 {name=l305 lab=rest_on}
C {lab_pin.sym} 1460 2000 0 0 {name=l306 lab=share_done_b}
C {lab_pin.sym} 1500 1970 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1500 2000 0 1 {name=l308 lab=VDD}
T {rest_on = share or share_late or share_done: from the phi2 edge where share rises to the phi2 edge a clock after it falls,
so the top plates leave half a clock first. share_late overlaps share and share_done by half a clock each, so rest_on has no gap.
PMOS 0.5u as before. NMOS 0.75u in a stack of three pull down as the 0.5u stack of two did, so CT returns with the same edge.
Drives two 2u NMOS gates and IRESTB} 1480 2400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2200 0 0 {name=IRESTBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l213 lab=rest_on_b}
C {lab_pin.sym} 1780 2200 0 0 {name=l214 lab=rest_on}
C {lab_pin.sym} 1820 2230 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 2200 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=IRESTBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 1 {name=l217 lab=rest_on_b}
C {lab_pin.sym} 1780 2000 0 0 {name=l218 lab=rest_on}
C {lab_pin.sym} 1820 1970 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1820 2000 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=INORCTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l221 lab=ct_on}
C {lab_pin.sym} 1180 2700 0 0 {name=l222 lab=rest_on}
C {lab_pin.sym} 1220 2730 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1220 2700 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=INORCTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 1 {name=l225 lab=INORCT_stack1}
C {lab_pin.sym} 1180 2500 0 0 {name=l226 lab=rest_on}
C {lab_pin.sym} 1220 2470 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 1220 2500 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2700 0 0 {name=INORCTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2670 0 1 {name=l229 lab=ct_on}
C {lab_pin.sym} 1320 2700 0 0 {name=l230 lab=pd}
C {lab_pin.sym} 1360 2730 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1360 2700 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2430 0 0 {name=INORCTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2460 0 1 {name=l233 lab=ct_on}
C {lab_pin.sym} 1320 2430 0 0 {name=l234 lab=pd}
C {lab_pin.sym} 1360 2400 0 1 {name=l235 lab=INORCT_stack1}
C {lab_pin.sym} 1360 2430 0 1 {name=l236 lab=VDD}
T {ct_on = not (rest_on or pd): CT leaves VG as the bottom plates go to VDACL and returns after they leave. pd opens it.
0.3u drives MCTN and ICTB} 1480 2580 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2700 0 0 {name=ICTBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 1 {name=l237 lab=ct_on_b}
C {lab_pin.sym} 1780 2700 0 0 {name=l238 lab=ct_on}
C {lab_pin.sym} 1820 2730 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1820 2700 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2500 0 0 {name=ICTBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 1 {name=l241 lab=ct_on_b}
C {lab_pin.sym} 1780 2500 0 0 {name=l242 lab=ct_on}
C {lab_pin.sym} 1820 2470 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1820 2500 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MCTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 1 {name=l245 lab=VG}
C {lab_pin.sym} 2380 1600 0 0 {name=l246 lab=ct_on}
C {lab_pin.sym} 2420 1630 0 1 {name=l247 lab=transfer}
C {lab_pin.sym} 2420 1600 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1600 0 0 {name=MCTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1630 0 1 {name=l249 lab=VG}
C {lab_pin.sym} 2540 1600 0 0 {name=l250 lab=ct_on_b}
C {lab_pin.sym} 2580 1570 0 1 {name=l251 lab=transfer}
C {lab_pin.sym} 2580 1600 0 1 {name=l252 lab=ct_well}
T {CT to VG: NMOS and PMOS both 0.3 um, so their channel charges into VG nearly cancel. The switch is on while the index is held,
and its channel tunnelling current into VG goes with the gate area: 5 pA per device at 1 um, 1.5 pA at 0.3 um (ff, 85 C)} 2700 1580 0 0 0.25 0.25 {}
T {PMOS wells of the switches at VG and VDACL levels sit on VDACL: no junction leakage into the node that dumps into VG, and a lower threshold at 0.48 to 0.63 V.
MCTP's well sits on VDACL only while PD is low (ct_well below)} 2400 1350 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2100 0 0 {name=CT1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2070 0 1 {name=l253 lab=transfer}
C {lab_pin.sym} 2600 2130 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 2100 0 0 {name=CT2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 1 {name=l255 lab=transfer}
C {lab_pin.sym} 2800 2130 0 1 {name=l256 lab=VSS}
T {CT = 4 pF as two CU units, so alpha = 2 CU CT / ((2 CU + CT) CF) = 0.25 is a unit ratio} 2600 2200 0 0 0.25 0.25 {}
T {Complement of trk1 for MBOTTOM1P. Minimum size, PMOS twice as wide for even edges} -320 -420 0 0 0.25 0.25 {}
T {Complement of trk2 for MBOTTOM2P. Minimum size, PMOS twice as wide for even edges} -320 480 0 0 0.25 0.25 {}
T {Complement of share for the NAND. Minimum size, PMOS twice as wide for even edges} -320 1580 0 0 0.25 0.25 {}
T {Holds share low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage} -320 1280 0 0 0.25 0.25 {}
T {Drives two 2u PMOS gates} 1940 2080 0 0 0.25 0.25 {}
T {Drives MCTP's 0.3u gate} 1940 2580 0 0 0.25 0.25 {}
T {CT switch well: VDACL while running, VDD in power-down} -400 2400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2500 0 0 {name=MWELLP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2470 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 2380 2500 0 0 {name=l258 lab=pdb}
C {lab_pin.sym} 2420 2530 0 1 {name=l259 lab=ct_well}
C {lab_pin.sym} 2420 2500 0 1 {name=l260 lab=VDD}
T {Lifts the well to VDD in power-down. VDACL falls to 0 V there while the park switch holds VG at OUT, and a well on VDACL
forward biased MCTP's drain at VG (75 nA from OUT at 0.83 V, ff_hot). L = 1u keeps its off current into VDACL while running below 0.06 nA} 2500 2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2700 0 0 {name=MWELLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l261 lab=ct_well}
C {lab_pin.sym} 2380 2700 0 0 {name=l262 lab=pdb}
C {lab_pin.sym} 2420 2730 0 1 {name=l263 lab=VDACL}
C {lab_pin.sym} 2420 2700 0 1 {name=l264 lab=VSS}
T {Holds the well at VDACL while running, so MCTP's junctions at VG stay unbiased as before. 0.5u: 15 MOhm at ss_cold
with VDACL at 0.63 V, against a well that carries only junction leakage. Its off current into VDACL in power-down is 0.7 nA at ff_hot} 2500 2680 0 0 0.25 0.25 {}
