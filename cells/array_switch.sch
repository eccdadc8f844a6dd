v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array_switch: one array cell, TOP to VA or to VB through CMOS transmission gates, break-before-make} -600 -420 0 0 0.5 0.5 {}
T {sel high puts TOP on VB. Only this cell's own sel moves its gates. Fast edges open a gate, long channels close one late.
In power-down MCLAMP holds sel low, MN1 with its source on pd and MP2 with its source on pdb cannot turn gate B on,
and MN3 and MP4 hold gate A on, so every top plate rests on VA. The sequencer wakes at index 0 and walks the
array to index 32 in park, one cell a clock, so no plate moves while OUT is undriven. Budget: a few nA a cell at ff_hot} -600 -360 0 0 0.2 0.2 {}
T {MP1: fast rise of b_pgate
opens B at once when sel falls} -60 -240 0 0 0.15 0.15 {}
T {MN1: L 3u slows the fall of b_pgate,
so A opens before PMOS B conducts.
Source on pd: off in power-down} -60 170 0 0 0.15 0.15 {}
T {MP2: L 1u, NMOS B closes late.
Source on pdb: off in power-down} 340 -240 0 0 0.15 0.15 {}
T {MN2: opens NMOS B at once} 340 170 0 0 0.15 0.15 {}
T {MP3: 1u, opens PMOS A as soon
as b_pgate starts to fall} 740 -240 0 0 0.15 0.15 {}
T {MN3: L 2u, PMOS A closes late.
In power-down it holds PMOS A on} 740 170 0 0 0.15 0.15 {}
T {MP4: L 1u, NMOS A closes late.
In power-down it holds NMOS A on} 1140 -240 0 0 0.15 0.15 {}
T {MN4: opens NMOS A at once} 1140 170 0 0 0.15 0.15 {}
T {MPA: gate A to VA (0.35 V)} 1640 -240 0 0 0.15 0.15 {}
T {MNA: gate A, the NMOS carries
most of the current at 0.35 V} 1640 170 0 0 0.15 0.15 {}
T {MPB: twice PMOS A, because at
VB (0.75 V) the PMOS carries most
of the current on a 1.08 V supply} 2040 -240 0 0 0.15 0.15 {}
T {MNB: gate B to VB (0.75 V)} 2040 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=b_pgate}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=b_pgate}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=pd}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=pdb}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=b_pgate}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=b_ngate}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=b_ngate}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=b_pgate}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=b_pgate}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=a_pgate}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l21 lab=a_pgate}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=b_pgate}
C {lab_pin.sym} 820 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l26 lab=a_pgate}
C {lab_pin.sym} 1220 -70 0 1 {name=l27 lab=a_ngate}
C {lab_pin.sym} 1220 -100 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l29 lab=a_ngate}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=a_pgate}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l33 lab=TOP}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=a_ngate}
C {lab_pin.sym} 1720 130 0 1 {name=l35 lab=VA}
C {lab_pin.sym} 1720 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l37 lab=VA}
C {lab_pin.sym} 1680 -100 0 0 {name=l38 lab=a_pgate}
C {lab_pin.sym} 1720 -70 0 1 {name=l39 lab=TOP}
C {lab_pin.sym} 1720 -100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l41 lab=TOP}
C {lab_pin.sym} 2080 100 0 0 {name=l42 lab=b_ngate}
C {lab_pin.sym} 2120 130 0 1 {name=l43 lab=VB}
C {lab_pin.sym} 2120 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l45 lab=VB}
C {lab_pin.sym} 2080 -100 0 0 {name=l46 lab=b_pgate}
C {lab_pin.sym} 2120 -70 0 1 {name=l47 lab=TOP}
C {lab_pin.sym} 2120 -100 0 1 {name=l48 lab=VDD}
T {MCLAMP: holds sel low in power-down,
when the sequencer's supply is off} 2440 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MCLAMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l49 lab=sel}
C {lab_pin.sym} 2480 100 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 2520 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=l52 lab=VSS}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=sel}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=pd}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=pdb}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VA}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=VB}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=TOP}
C {iopin.sym} -300 -60 0 1 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 1 {name=p8 lab=VSS}
