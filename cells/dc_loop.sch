v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DC loop: crest and trough samples shared onto CT, then dumped into VG} -400 -600 0 0 0.6 0.6 {}
T {Every switch is opened through pd. pdb only moves the CT switch's well
The sequencer moves trk1, trk2 and share on phi2, and trk1_late, trk2_late and share_late on the next phi1, half a clock later. At the end of tracking the VDACL side
opens at the phi2 edge, which takes the sample on the bottom plate, and the OUT side opens at phi1. At the start of tracking the bottom plate returns to VDACL at phi2 and
the top plate to OUT at phi1. share puts the bottom plates on VDACL and takes CT off VG at phi2. The share itself lasts a whole clock, from the phi1 edge where share_late
rises to the one where it falls. share_done, share_late again on the next phi2 edge, holds the bottom plates on VDACL and CT off VG until the phi2 edge half a clock after
the top plates leave. CT returns to VG there, one gate after the bottom plates leave VDACL. Only the OUT-side track switches and the share switches move on phi1 edges,
where the array steps, and neither touches VG then. No delay is drawn in the cell} -400 -520 0 0 0.25 0.25 {}
T {Sampling branch 1: CU1 tracks OUT while trk1 and trk1_late are high} -200 -20 0 0 0.4 0.4 {}
T {MCLAMP1: Holds trk1 low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage
MCLAMPLATE1: Holds trk1_late low in power-down like MCLAMP1. Minimum size, it only sinks leakage
ILATE1P1, ILATE1N1: Complement of trk1_late for MTRACK1P. Minimum size, PMOS twice as wide for even edges
R1, R2: 250 kOhm: 300 kHz sampled noise band, 0.5 us lag at crest and trough alike
MTRACK1P, MTRACK1N: OUT side on trk1_late: opens at the phi1 edge after the sample. Small against 250 kOhm at crest and trough. PMOS 0.75 um against
NMOS 0.5 um balances the two channel charges on the shared plate within 0.12 mV of mean over the corners (sim/dc_loop/period.py)
CU1, CU2: 2 pF unit, top plate on the node that is shared. Its ratio to CT and CF sets alpha
MBOTTOM1P, MBOTTOM1N: VDACL side on trk1: opens at the phi2 edge, half a clock before the OUT side. 1u: 36 kOhm at ss_cold against CU's 2 pF, settled
well within the half clock
MREST1P, MREST1N, MREST2P, MREST2N: Bottom plate on VDACL while sharing, and until the top plate has left. 2u: half the share switch's resistance, so
VDACL holds the plate while the charge moves
MSHARE1P, MSHARE1N, MSHARE2P, MSHARE2N: 1u, kept as drawn. About 100 ns against the plates at ss_cold, so the whole-clock share settles, where half a
clock left them 11 mV apart
IFAST1P1, IFAST1N1: Complement of trk1 for MBOTTOM1P. Minimum size, PMOS twice as wide for even edges} -200 590 0 0 0.25 0.25 {}
T {Sampling branch 2: CU2 tracks OUT while trk2 and trk2_late are high} -200 1180 0 0 0.4 0.4 {}
T {MCLAMP2: Holds trk2 low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage
MCLAMPLATE2: Holds trk2_late low in power-down like MCLAMP2. Minimum size, it only sinks leakage
ILATE2P1, ILATE2N1: Complement of trk2_late for MTRACK2P. Minimum size, PMOS twice as wide for even edges
MTRACK2P, MTRACK2N: OUT side on trk2_late: opens at the phi1 edge after the sample. Small against 250 kOhm at crest and trough. Sized as MTRACK1N and
MTRACK1P for the same charge balance
MBOTTOM2P, MBOTTOM2N: VDACL side on trk2: opens at the phi2 edge, half a clock before the OUT side. 1u: 36 kOhm at ss_cold against CU's 2 pF, settled
well within the half clock
IFAST2P1, IFAST2N1: Complement of trk2 for MBOTTOM2P. Minimum size, PMOS twice as wide for even edges} -200 1790 0 0 0.25 0.25 {}
T {Share and dump: CT leaves VG at the phi2 edge where share rises, before the CU plates arrive at phi1,
and returns at the phi2 edge where share_done falls, half a clock after the plates leave} -200 2240 0 0 0.4 0.4 {}
T {MCLAMPLATE3: Holds share_late low in power-down like MCLAMP3. Minimum size, it only sinks leakage
ILATE3P1, ILATE3N1: Complement of share_late for ISHAREON and the NAND. Minimum size, PMOS twice as wide for even edges
MCLAMPDONE: Holds share_done low in power-down like MCLAMP3. Minimum size, it only sinks leakage
IDONEP1, IDONEN1: Complement of share_done for the NAND. Minimum size, PMOS twice as wide for even edges
ISHAREONP1, ISHAREONN1: share_on = share_late: a whole clock from the phi1 edge after share rises. Drives two 1u NMOS gates and ISHAREB. Sizes of the
NOR it replaces, so the edges are no slower
ISHAREBP1, ISHAREBN1: Drives two 1u PMOS gates
INORCTP2, INORCTN2: rest_on = share or share_late or share_done: from the phi2 edge where share rises to the phi2 edge a clock after it falls, so the
top plates leave half a clock first. share_late overlaps share and share_done by half a clock each, so rest_on has no gap. PMOS 0.5u as before. NMOS
0.75u in a stack of three pull down as the 0.5u stack of two did, so CT returns with the same edge. Drives two 2u NMOS gates and IRESTB
INORCTP2, INORCTN2: ct_on = not (rest_on or pd): CT leaves VG as the bottom plates go to VDACL and returns after they leave. pd opens it. 0.3u drives
MCTN and ICTB
MCTP, MCTN: CT to VG: NMOS and PMOS both 0.3 um, so their channel charges into VG nearly cancel. The switch is on while the index is held, and its
channel tunnelling current into VG goes with the gate area: 5 pA per device at 1 um, 1.5 pA at 0.3 um (ff, 85 C)
MCTP, MCTN: PMOS wells of the switches at VG and VDACL levels sit on VDACL: no junction leakage into the node that dumps into VG, and a lower
threshold at 0.48 to 0.63 V. MCTP's well sits on VDACL only while PD is low (ct_well below)
CT1: CT = 4 pF as two CU units, so alpha = 2 CU CT / ((2 CU + CT) CF) = 0.25 is a unit ratio
IFAST3P1, IFAST3N1: Complement of share for the NAND. Minimum size, PMOS twice as wide for even edges
MCLAMP3: Holds share low in power-down, so a floating input draws no current. Minimum size, it only sinks leakage
IRESTBP1, IRESTBN1: Drives two 2u PMOS gates
ICTBP1, ICTBN1: Drives MCTP's 0.3u gate} -200 2850 0 0 0.25 0.25 {}
T {CT switch well: VDACL while running, VDD in power-down} -200 3600 0 0 0.4 0.4 {}
T {MWELLP, MWELLN: Lifts the well to VDD in power-down. VDACL falls to 0 V there while the park switch holds VG at OUT, and a well on VDACL forward
biased MCTP's drain at VG (75 nA from OUT at 0.83 V, ff_hot). L = 1u keeps its off current into VDACL while running below 0.06 nA
MWELLP, MWELLN: Holds the well at VDACL while running, so MCTP's junctions at VG stay unbiased as before. 0.5u: 15 MOhm at ss_cold with VDACL at 0.63
V, against a well that carries only junction leakage. Its off current into VDACL in power-down is 0.7 nA at ff_hot} -200 4210 0 0 0.25 0.25 {}
C {iopin.sym} 980 410 0 1 {name=p_OUT lab=OUT}
C {iopin.sym} 3980 2650 0 0 {name=p_VG lab=VG}
C {iopin.sym} 1740 410 0 1 {name=p_VDACL lab=VDACL}
C {ipin.sym} -40 410 0 0 {name=p_trk1 lab=trk1}
C {ipin.sym} -40 1610 0 0 {name=p_trk2 lab=trk2}
C {ipin.sym} -40 2670 0 0 {name=p_share lab=share}
C {ipin.sym} 480 410 0 0 {name=p_trk1_late lab=trk1_late}
C {ipin.sym} 480 1610 0 0 {name=p_trk2_late lab=trk2_late}
C {ipin.sym} 480 2670 0 0 {name=p_share_late lab=share_late}
C {ipin.sym} 1000 2670 0 0 {name=p_share_done lab=share_done}
C {ipin.sym} -400 -420 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -380 0 0 {name=p_pdb lab=pdb}
C {iopin.sym} -400 -340 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -300 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MCLAMP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=IFAST1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=IFAST1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MCLAMPLATE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=ILATE1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=ILATE1P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 440 0 0 {name=R1 w=0.5e-6 l=47.97e-6 model=rppd body=sub! spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MTRACK1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MTRACK1P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 440 0 0 {name=CU1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 440 0 0 {name=MBOTTOM1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MBOTTOM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 440 0 0 {name=MREST1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MREST1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 440 0 0 {name=MSHARE1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 200 0 0 {name=MSHARE1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1640 0 0 {name=MCLAMP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1640 0 0 {name=IFAST2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1400 0 0 {name=IFAST2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1640 0 0 {name=MCLAMPLATE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1640 0 0 {name=ILATE2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=ILATE2P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1040 1640 0 0 {name=R2 w=0.5e-6 l=47.97e-6 model=rppd body=sub! spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1640 0 0 {name=MTRACK2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=MTRACK2P l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1560 1640 0 0 {name=CU2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1640 0 0 {name=MBOTTOM2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1400 0 0 {name=MBOTTOM2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1640 0 0 {name=MREST2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1400 0 0 {name=MREST2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1640 0 0 {name=MSHARE2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1400 0 0 {name=MSHARE2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MCLAMP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=IFAST3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2460 0 0 {name=IFAST3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MCLAMPLATE3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2700 0 0 {name=ILATE3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2460 0 0 {name=ILATE3P1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=MCLAMPDONE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=IDONEN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2460 0 0 {name=IDONEP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2700 0 0 {name=ISHAREONN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2460 0 0 {name=ISHAREONP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2700 0 0 {name=ISHAREBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 2460 0 0 {name=ISHAREBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2700 0 0 {name=INANDRESTN1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2460 0 0 {name=INANDRESTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2700 0 0 {name=INANDRESTN2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 2460 0 0 {name=INANDRESTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2700 0 0 {name=INANDRESTN3 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2460 0 0 {name=INANDRESTP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 2700 0 0 {name=IRESTBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 2460 0 0 {name=IRESTBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2700 0 0 {name=INORCTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2460 0 0 {name=INORCTP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 2700 0 0 {name=INORCTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 2460 0 0 {name=INORCTP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 2700 0 0 {name=ICTBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2460 0 0 {name=ICTBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 2700 0 0 {name=MCTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 2460 0 0 {name=MCTP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4160 2700 0 0 {name=CT1 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4420 2700 0 0 {name=CT2 model=cap_cmim w=36.46e-6 l=36.46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3820 0 0 {name=MWELLP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4060 0 0 {name=MWELLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 440 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 280 440 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 540 440 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1320 440 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 1840 440 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1840 200 0 1 {name=l10 lab=VDACL}
C {lab_pin.sym} 2100 440 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 2100 200 0 1 {name=l12 lab=VDACL}
C {lab_pin.sym} 2360 440 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 2360 200 0 1 {name=l14 lab=VDACL}
C {lab_pin.sym} 20 1640 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 1640 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 540 1640 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 800 1640 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1320 1640 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1840 1640 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1840 1400 0 1 {name=l24 lab=VDACL}
C {lab_pin.sym} 2100 1640 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 2100 1400 0 1 {name=l26 lab=VDACL}
C {lab_pin.sym} 2360 1640 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 2360 1400 0 1 {name=l28 lab=VDACL}
C {lab_pin.sym} 20 2700 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 280 2700 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 280 2460 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 540 2700 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 800 2700 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 800 2460 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1060 2700 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1320 2700 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1320 2460 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1580 2700 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1580 2460 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1840 2700 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1840 2460 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2100 2700 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2100 2460 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2360 2700 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2360 2460 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2620 2700 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2620 2460 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2880 2700 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2880 2460 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 3140 2700 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3140 2460 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 3400 2700 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 3400 2460 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 3660 2700 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 3660 2460 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 3920 2700 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 3920 2460 0 1 {name=l57 lab=ct_well}
C {lab_pin.sym} 20 3820 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 20 4060 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -40 440 0 0 {name=l60 lab=pd}
C {lab_pin.sym} 20 490 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 280 490 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 280 150 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 480 440 0 0 {name=l64 lab=pd}
C {lab_pin.sym} 540 490 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 800 490 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 800 150 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -40 1640 0 0 {name=l68 lab=pd}
C {lab_pin.sym} 20 1690 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 280 1690 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 280 1350 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 480 1640 0 0 {name=l72 lab=pd}
C {lab_pin.sym} 540 1690 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 800 1690 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 800 1350 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} -40 2700 0 0 {name=l76 lab=pd}
C {lab_pin.sym} 20 2750 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 280 2750 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 280 2410 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 480 2700 0 0 {name=l80 lab=pd}
C {lab_pin.sym} 540 2750 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 800 2750 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 800 2410 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1000 2700 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 1060 2750 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1320 2750 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1320 2410 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1580 2750 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1580 2410 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1840 2750 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1840 2410 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2100 2410 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2360 2410 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2620 2750 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2620 2410 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2880 2750 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2880 2410 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 3140 2750 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 3140 2410 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3340 2700 0 0 {name=l100 lab=pd}
C {lab_pin.sym} 3400 2750 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3340 2460 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 3660 2750 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3660 2410 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 4160 2750 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 4420 2750 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} -40 3820 0 0 {name=l107 lab=pdb}
C {lab_pin.sym} 20 3770 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} -40 4060 0 0 {name=l109 lab=pdb}
C {lab_pin.sym} 2000 440 0 0 {name=l110 lab=rest_on}
C {lab_pin.sym} 2000 200 0 0 {name=l111 lab=rest_on_b}
C {lab_pin.sym} 2260 440 0 0 {name=l112 lab=share_on}
C {lab_pin.sym} 2420 490 0 1 {name=l113 lab=transfer}
C {lab_pin.sym} 2260 200 0 0 {name=l114 lab=share_on_b}
C {lab_wire.sym} 1250 410 0 0 {name=l115 lab=tail1}
C {lab_wire.sym} 1040 240 0 0 {name=l116 lab=trk1_late_b}
C {lab_wire.sym} 1700 490 0 0 {name=l117 lab=bottom1}
C {lab_wire.sym} 1960 380 0 0 {name=l118 lab=top1}
C {lab_wire.sym} 1040 250 0 0 {name=l119 lab=trk1_b}
C {lab_pin.sym} 980 1610 0 0 {name=l120 lab=OUT}
C {lab_pin.sym} 2000 1640 0 0 {name=l121 lab=rest_on}
C {lab_pin.sym} 2000 1400 0 0 {name=l122 lab=rest_on_b}
C {lab_pin.sym} 2260 1640 0 0 {name=l123 lab=share_on}
C {lab_pin.sym} 2420 1690 0 1 {name=l124 lab=transfer}
C {lab_pin.sym} 2260 1400 0 0 {name=l125 lab=share_on_b}
C {lab_pin.sym} 1740 1610 0 0 {name=l126 lab=VDACL}
C {lab_wire.sym} 1250 1610 0 0 {name=l127 lab=tail2}
C {lab_wire.sym} 1040 1440 0 0 {name=l128 lab=trk2_late_b}
C {lab_wire.sym} 1700 1690 0 0 {name=l129 lab=bottom2}
C {lab_wire.sym} 1960 1580 0 0 {name=l130 lab=top2}
C {lab_wire.sym} 1040 1450 0 0 {name=l131 lab=trk2_b}
C {lab_pin.sym} 1900 2650 0 1 {name=l132 lab=share_on_b}
C {lab_pin.sym} 2940 2650 0 1 {name=l133 lab=rest_on_b}
C {lab_pin.sym} 1860 2660 0 1 {name=l134 lab=share_on}
C {lab_pin.sym} 4480 2650 0 1 {name=l135 lab=transfer}
C {lab_pin.sym} 3160 2740 0 1 {name=l136 lab=rest_on}
C {lab_wire.sym} 3770 2500 0 0 {name=l137 lab=ct_on_b}
C {lab_wire.sym} 2280 2670 0 0 {name=l138 lab=INANDREST_stack1}
C {lab_wire.sym} 2540 2670 0 0 {name=l139 lab=INANDREST_stack2}
C {lab_wire.sym} 3320 2430 0 0 {name=l140 lab=INORCT_stack1}
C {lab_wire.sym} 3750 2760 0 0 {name=l141 lab=ct_on}
C {lab_wire.sym} 1890 2640 0 0 {name=l142 lab=share_done_b}
C {lab_wire.sym} 1930 2760 0 0 {name=l143 lab=share_late_b}
C {lab_wire.sym} 1220 2770 0 0 {name=l144 lab=share_b}
C {lab_pin.sym} -40 4090 0 0 {name=l145 lab=VDACL}
C {lab_pin.sym} 20 3850 0 1 {name=l146 lab=ct_well}
N -20 440 -40 440 {lab=pd}
N 20 470 20 490 {lab=VSS}
N 280 470 280 490 {lab=VSS}
N 280 170 280 150 {lab=VDD}
N 500 440 480 440 {lab=pd}
N 540 470 540 490 {lab=VSS}
N 800 470 800 490 {lab=VSS}
N 800 170 800 150 {lab=VDD}
N -20 1640 -40 1640 {lab=pd}
N 20 1670 20 1690 {lab=VSS}
N 280 1670 280 1690 {lab=VSS}
N 280 1370 280 1350 {lab=VDD}
N 500 1640 480 1640 {lab=pd}
N 540 1670 540 1690 {lab=VSS}
N 800 1670 800 1690 {lab=VSS}
N 800 1370 800 1350 {lab=VDD}
N -20 2700 -40 2700 {lab=pd}
N 20 2730 20 2750 {lab=VSS}
N 280 2730 280 2750 {lab=VSS}
N 280 2430 280 2410 {lab=VDD}
N 500 2700 480 2700 {lab=pd}
N 540 2730 540 2750 {lab=VSS}
N 800 2730 800 2750 {lab=VSS}
N 800 2430 800 2410 {lab=VDD}
N 1020 2700 1000 2700 {lab=pd}
N 1060 2730 1060 2750 {lab=VSS}
N 1320 2730 1320 2750 {lab=VSS}
N 1320 2430 1320 2410 {lab=VDD}
N 1580 2730 1580 2750 {lab=VSS}
N 1580 2430 1580 2410 {lab=VDD}
N 1840 2730 1840 2750 {lab=VSS}
N 1840 2430 1840 2410 {lab=VDD}
N 2100 2430 2100 2410 {lab=VDD}
N 2360 2430 2360 2410 {lab=VDD}
N 2620 2730 2620 2750 {lab=VSS}
N 2620 2430 2620 2410 {lab=VDD}
N 2880 2730 2880 2750 {lab=VSS}
N 2880 2430 2880 2410 {lab=VDD}
N 3140 2730 3140 2750 {lab=VSS}
N 3140 2430 3140 2410 {lab=VDD}
N 3360 2700 3340 2700 {lab=pd}
N 3400 2730 3400 2750 {lab=VSS}
N 3360 2460 3340 2460 {lab=pd}
N 3660 2730 3660 2750 {lab=VSS}
N 3660 2430 3660 2410 {lab=VDD}
N 4160 2730 4160 2750 {lab=VSS}
N 4420 2730 4420 2750 {lab=VSS}
N -20 3820 -40 3820 {lab=pdb}
N 20 3790 20 3770 {lab=VDD}
N -20 4060 -40 4060 {lab=pdb}
N 1320 410 1180 410 {lab=tail1}
N 1180 410 1180 490 {lab=tail1}
N 1180 490 1040 490 {lab=tail1}
N 1040 490 1040 470 {lab=tail1}
N 1320 230 1320 410 {lab=tail1}
N 800 230 800 410 {lab=trk1_late_b}
N 1280 200 1280 240 {lab=trk1_late_b}
N 1280 240 800 240 {lab=trk1_late_b}
N 1840 470 1840 490 {lab=bottom1}
N 1840 490 1560 490 {lab=bottom1}
N 1560 490 1560 470 {lab=bottom1}
N 2100 470 2100 480 {lab=bottom1}
N 2100 480 1840 480 {lab=bottom1}
N 1840 170 1750 170 {lab=bottom1}
N 1750 170 1750 490 {lab=bottom1}
N 2100 170 1940 170 {lab=bottom1}
N 1940 170 1940 160 {lab=bottom1}
N 1940 160 1840 160 {lab=bottom1}
N 1840 160 1840 170 {lab=bottom1}
N 1320 170 1230 170 {lab=top1}
N 1230 170 1230 470 {lab=top1}
N 1230 470 1320 470 {lab=top1}
N 1560 410 1420 410 {lab=top1}
N 1420 410 1420 480 {lab=top1}
N 1420 480 1320 480 {lab=top1}
N 1320 480 1320 470 {lab=top1}
N 2360 410 2360 380 {lab=top1}
N 2360 380 1560 380 {lab=top1}
N 1560 380 1560 410 {lab=top1}
N 2360 230 2360 380 {lab=top1}
N 280 230 280 410 {lab=trk1_b}
N 1800 200 1800 250 {lab=trk1_b}
N 1800 250 280 250 {lab=trk1_b}
N 1040 410 980 410 {lab=OUT}
N 2060 440 2000 440 {lab=rest_on}
N 2060 200 2000 200 {lab=rest_on_b}
N 2320 440 2260 440 {lab=share_on}
N 2360 470 2360 490 {lab=transfer}
N 2360 490 2420 490 {lab=transfer}
N 2360 170 2360 160 {lab=transfer}
N 2360 160 2460 160 {lab=transfer}
N 2460 160 2460 480 {lab=transfer}
N 2460 480 2420 480 {lab=transfer}
N 2420 480 2420 490 {lab=transfer}
N 2320 200 2260 200 {lab=share_on_b}
N 1840 410 1740 410 {lab=VDACL}
N 1840 230 1840 410 {lab=VDACL}
N 2100 410 1940 410 {lab=VDACL}
N 1940 410 1940 400 {lab=VDACL}
N 1940 400 1840 400 {lab=VDACL}
N 2100 230 2100 410 {lab=VDACL}
N 540 410 480 410 {lab=trk1_late}
N 760 440 640 440 {lab=trk1_late}
N 640 440 640 400 {lab=trk1_late}
N 640 400 540 400 {lab=trk1_late}
N 540 400 540 410 {lab=trk1_late}
N 760 200 710 200 {lab=trk1_late}
N 710 200 710 440 {lab=trk1_late}
N 1280 440 1280 500 {lab=trk1_late}
N 1280 500 760 500 {lab=trk1_late}
N 760 500 760 440 {lab=trk1_late}
N 20 410 -40 410 {lab=trk1}
N 240 440 120 440 {lab=trk1}
N 120 440 120 400 {lab=trk1}
N 120 400 20 400 {lab=trk1}
N 20 400 20 410 {lab=trk1}
N 240 200 190 200 {lab=trk1}
N 190 200 190 440 {lab=trk1}
N 1800 440 1800 510 {lab=trk1}
N 1800 510 240 510 {lab=trk1}
N 240 510 240 440 {lab=trk1}
N 1320 1610 1180 1610 {lab=tail2}
N 1180 1610 1180 1690 {lab=tail2}
N 1180 1690 1040 1690 {lab=tail2}
N 1040 1690 1040 1670 {lab=tail2}
N 1320 1430 1320 1610 {lab=tail2}
N 800 1430 800 1610 {lab=trk2_late_b}
N 1280 1400 1280 1440 {lab=trk2_late_b}
N 1280 1440 800 1440 {lab=trk2_late_b}
N 1840 1670 1840 1690 {lab=bottom2}
N 1840 1690 1560 1690 {lab=bottom2}
N 1560 1690 1560 1670 {lab=bottom2}
N 2100 1670 2100 1680 {lab=bottom2}
N 2100 1680 1840 1680 {lab=bottom2}
N 1840 1370 1750 1370 {lab=bottom2}
N 1750 1370 1750 1690 {lab=bottom2}
N 2100 1370 1940 1370 {lab=bottom2}
N 1940 1370 1940 1360 {lab=bottom2}
N 1940 1360 1840 1360 {lab=bottom2}
N 1840 1360 1840 1370 {lab=bottom2}
N 1320 1370 1230 1370 {lab=top2}
N 1230 1370 1230 1670 {lab=top2}
N 1230 1670 1320 1670 {lab=top2}
N 1560 1610 1420 1610 {lab=top2}
N 1420 1610 1420 1680 {lab=top2}
N 1420 1680 1320 1680 {lab=top2}
N 1320 1680 1320 1670 {lab=top2}
N 2360 1610 2360 1580 {lab=top2}
N 2360 1580 1560 1580 {lab=top2}
N 1560 1580 1560 1610 {lab=top2}
N 2360 1430 2360 1580 {lab=top2}
N 280 1430 280 1610 {lab=trk2_b}
N 1800 1400 1800 1450 {lab=trk2_b}
N 1800 1450 280 1450 {lab=trk2_b}
N 1040 1610 980 1610 {lab=OUT}
N 2060 1640 2000 1640 {lab=rest_on}
N 2060 1400 2000 1400 {lab=rest_on_b}
N 2320 1640 2260 1640 {lab=share_on}
N 2360 1670 2360 1690 {lab=transfer}
N 2360 1690 2420 1690 {lab=transfer}
N 2360 1370 2360 1360 {lab=transfer}
N 2360 1360 2460 1360 {lab=transfer}
N 2460 1360 2460 1680 {lab=transfer}
N 2460 1680 2420 1680 {lab=transfer}
N 2420 1680 2420 1690 {lab=transfer}
N 2320 1400 2260 1400 {lab=share_on_b}
N 1840 1610 1740 1610 {lab=VDACL}
N 1840 1430 1840 1610 {lab=VDACL}
N 2100 1610 1940 1610 {lab=VDACL}
N 1940 1610 1940 1600 {lab=VDACL}
N 1940 1600 1840 1600 {lab=VDACL}
N 2100 1430 2100 1610 {lab=VDACL}
N 540 1610 480 1610 {lab=trk2_late}
N 760 1640 640 1640 {lab=trk2_late}
N 640 1640 640 1600 {lab=trk2_late}
N 640 1600 540 1600 {lab=trk2_late}
N 540 1600 540 1610 {lab=trk2_late}
N 760 1400 710 1400 {lab=trk2_late}
N 710 1400 710 1640 {lab=trk2_late}
N 1280 1640 1280 1700 {lab=trk2_late}
N 1280 1700 760 1700 {lab=trk2_late}
N 760 1700 760 1640 {lab=trk2_late}
N 20 1610 -40 1610 {lab=trk2}
N 240 1640 120 1640 {lab=trk2}
N 120 1640 120 1600 {lab=trk2}
N 120 1600 20 1600 {lab=trk2}
N 20 1600 20 1610 {lab=trk2}
N 240 1400 190 1400 {lab=trk2}
N 190 1400 190 1640 {lab=trk2}
N 1800 1640 1800 1710 {lab=trk2}
N 1800 1710 240 1710 {lab=trk2}
N 240 1710 240 1640 {lab=trk2}
N 3660 2490 3660 2670 {lab=ct_on_b}
N 3880 2460 3880 2500 {lab=ct_on_b}
N 3880 2500 3660 2500 {lab=ct_on_b}
N 2360 2670 2200 2670 {lab=INANDREST_stack1}
N 2200 2670 2200 2740 {lab=INANDREST_stack1}
N 2200 2740 2100 2740 {lab=INANDREST_stack1}
N 2100 2740 2100 2730 {lab=INANDREST_stack1}
N 2620 2670 2460 2670 {lab=INANDREST_stack2}
N 2460 2670 2460 2740 {lab=INANDREST_stack2}
N 2460 2740 2360 2740 {lab=INANDREST_stack2}
N 2360 2740 2360 2730 {lab=INANDREST_stack2}
N 3400 2430 3240 2430 {lab=INORCT_stack1}
N 3240 2430 3240 2500 {lab=INORCT_stack1}
N 3240 2500 3140 2500 {lab=INORCT_stack1}
N 3140 2500 3140 2490 {lab=INORCT_stack1}
N 3400 2670 3240 2670 {lab=ct_on}
N 3240 2670 3240 2660 {lab=ct_on}
N 3240 2660 3140 2660 {lab=ct_on}
N 3140 2660 3140 2670 {lab=ct_on}
N 3400 2490 3400 2670 {lab=ct_on}
N 3620 2700 3500 2700 {lab=ct_on}
N 3500 2700 3500 2660 {lab=ct_on}
N 3500 2660 3400 2660 {lab=ct_on}
N 3620 2460 3620 2500 {lab=ct_on}
N 3620 2500 3400 2500 {lab=ct_on}
N 3880 2700 3880 2760 {lab=ct_on}
N 3880 2760 3620 2760 {lab=ct_on}
N 3620 2760 3620 2700 {lab=ct_on}
N 1320 2490 1320 2670 {lab=share_done_b}
N 2580 2700 2470 2700 {lab=share_done_b}
N 2470 2700 2470 2640 {lab=share_done_b}
N 2470 2640 1320 2640 {lab=share_done_b}
N 2580 2460 2580 2640 {lab=share_done_b}
N 2580 2640 2470 2640 {lab=share_done_b}
N 800 2490 800 2670 {lab=share_late_b}
N 1540 2700 1420 2700 {lab=share_late_b}
N 1420 2700 1420 2630 {lab=share_late_b}
N 1420 2630 800 2630 {lab=share_late_b}
N 1540 2460 1540 2630 {lab=share_late_b}
N 1540 2630 1420 2630 {lab=share_late_b}
N 2320 2700 2320 2760 {lab=share_late_b}
N 2320 2760 1540 2760 {lab=share_late_b}
N 1540 2760 1540 2700 {lab=share_late_b}
N 2320 2460 2320 2700 {lab=share_late_b}
N 280 2490 280 2670 {lab=share_b}
N 2060 2700 2060 2770 {lab=share_b}
N 2060 2770 380 2770 {lab=share_b}
N 380 2770 380 2660 {lab=share_b}
N 380 2660 280 2660 {lab=share_b}
N 2060 2460 2060 2700 {lab=share_b}
N 1840 2670 1840 2650 {lab=share_on_b}
N 1840 2650 1900 2650 {lab=share_on_b}
N 1840 2490 1840 2650 {lab=share_on_b}
N 2880 2670 2880 2650 {lab=rest_on_b}
N 2880 2650 2940 2650 {lab=rest_on_b}
N 2880 2490 2880 2650 {lab=rest_on_b}
N 3920 2670 3920 2650 {lab=VG}
N 3920 2650 3980 2650 {lab=VG}
N 3920 2490 3920 2650 {lab=VG}
N 20 2670 -40 2670 {lab=share}
N 240 2700 120 2700 {lab=share}
N 120 2700 120 2660 {lab=share}
N 120 2660 20 2660 {lab=share}
N 20 2660 20 2670 {lab=share}
N 240 2460 190 2460 {lab=share}
N 190 2460 190 2700 {lab=share}
N 540 2670 480 2670 {lab=share_late}
N 760 2700 640 2700 {lab=share_late}
N 640 2700 640 2660 {lab=share_late}
N 640 2660 540 2660 {lab=share_late}
N 540 2660 540 2670 {lab=share_late}
N 760 2460 710 2460 {lab=share_late}
N 710 2460 710 2700 {lab=share_late}
N 1060 2670 1000 2670 {lab=share_done}
N 1280 2700 1160 2700 {lab=share_done}
N 1160 2700 1160 2660 {lab=share_done}
N 1160 2660 1060 2660 {lab=share_done}
N 1060 2660 1060 2670 {lab=share_done}
N 1280 2460 1230 2460 {lab=share_done}
N 1230 2460 1230 2700 {lab=share_done}
N 1800 2700 1800 2670 {lab=share_on}
N 1800 2670 1830 2670 {lab=share_on}
N 1830 2670 1830 2660 {lab=share_on}
N 1830 2660 1860 2660 {lab=share_on}
N 1800 2460 1800 2670 {lab=share_on}
N 1580 2670 1580 2630 {lab=share_on}
N 1580 2630 1800 2630 {lab=share_on}
N 1580 2490 1580 2630 {lab=share_on}
N 4420 2670 4420 2650 {lab=transfer}
N 4420 2650 4480 2650 {lab=transfer}
N 4160 2670 4160 2650 {lab=transfer}
N 4160 2650 4420 2650 {lab=transfer}
N 3920 2730 3920 2740 {lab=transfer}
N 3920 2740 4140 2740 {lab=transfer}
N 4140 2740 4140 2670 {lab=transfer}
N 4140 2670 4160 2670 {lab=transfer}
N 3920 2430 3920 2420 {lab=transfer}
N 3920 2420 4020 2420 {lab=transfer}
N 4020 2420 4020 2740 {lab=transfer}
N 3100 2700 3100 2740 {lab=rest_on}
N 3100 2740 3160 2740 {lab=rest_on}
N 3100 2460 3100 2700 {lab=rest_on}
N 2840 2700 2840 2740 {lab=rest_on}
N 2840 2740 3100 2740 {lab=rest_on}
N 2840 2460 2840 2700 {lab=rest_on}
N 2620 2490 2620 2500 {lab=rest_on}
N 2620 2500 2840 2500 {lab=rest_on}
N 2360 2490 2360 2500 {lab=rest_on}
N 2360 2500 2620 2500 {lab=rest_on}
N 2100 2490 2100 2500 {lab=rest_on}
N 2100 2500 2360 2500 {lab=rest_on}
N 2100 2670 2100 2500 {lab=rest_on}
N 20 4030 20 3850 {lab=ct_well}
N 20 4090 -40 4090 {lab=VDACL}
