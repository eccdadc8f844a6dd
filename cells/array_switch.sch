v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array_switch: one array cell, TOP to VA or to VB through CMOS transmission gates, break-before-make} -600 -460 0 0 0.5 0.5 {}
T {sel high puts TOP on VB, sel low puts it on VA. I1 makes x, I2 makes y = not x, and each gate net drives one device
of each transmission gate. Break-before-make comes from thresholds, not from delays. On x, MNA (source on VA) conducts only
above about VA + Vtn and MPB (source on VB) only below about VB - |Vtp|, so x crosses a dead band in which both are off.
I2 switches in the middle of that band, and its fast y edge against the slower x edge keeps MNB from closing before MNA
has opened, and MPA from closing before MPB has opened. In power-down pd is at VDD, so I1 cannot pull x low whatever sel
does, x stays high, y low, and every top plate rests on VA.} -600 -400 0 0 0.2 0.2 {}
T {I1: sel to x} -60 -260 0 0 0.3 0.3 {}
T {MP1: minimum size, so x is the
slow edge against the fast I2} 40 -220 0 0 0.15 0.15 {}
T {MN1: minimum size, as MP1.
Source on pd: off in power-down,
so x stays high} 40 170 0 0 0.15 0.15 {}
T {I2: x to y} 260 -260 0 0 0.3 0.3 {}
T {MP2: 1.5 um, ten times MP1,
so y moves before x leaves
the dead band} 340 -220 0 0 0.15 0.15 {}
T {MN2: 2 um against MP2's 1.5 um puts
the switching point at 0.52 to 0.60 V over
the corners. Its gate load slows x further} 340 170 0 0 0.15 0.15 {}
T {Gate A: TOP to VA (0.35 V)} 640 -260 0 0 0.3 0.3 {}
T {MPA: gate on y} 740 -220 0 0 0.15 0.15 {}
T {MNA: gate on x, carries most
of the current at 0.35 V} 740 170 0 0 0.15 0.15 {}
T {Gate B: TOP to VB (0.75 V)} 1040 -260 0 0 0.3 0.3 {}
T {MPB: gate on x, twice MPA, since
at 0.75 V the PMOS carries most of
the current on a 1.08 V supply} 1140 -220 0 0 0.15 0.15 {}
T {MNB: gate on y} 1140 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=pd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=sel}
N -100 0 -20 0 {lab=sel}
N -20 -100 -20 0 {lab=sel}
N -20 0 -20 100 {lab=sel}
N 20 -70 20 0 {lab=x}
N 20 0 20 70 {lab=x}
N 20 0 150 0 {lab=x}
N 150 0 280 0 {lab=x}
C {lab_wire.sym} 150 0 0 0 {name=l6 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l10 lab=VSS}
N 280 -100 280 0 {lab=x}
N 280 0 280 100 {lab=x}
N 320 -70 320 0 {lab=y}
N 320 0 320 70 {lab=y}
N 320 0 440 0 {lab=y}
N 440 0 560 0 {lab=y}
C {lab_wire.sym} 440 0 0 0 {name=l11 lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=y}
C {lab_pin.sym} 720 -130 0 1 {name=l13 lab=VA}
C {lab_pin.sym} 720 -100 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l15 lab=x}
C {lab_pin.sym} 720 130 0 1 {name=l16 lab=VA}
C {lab_pin.sym} 720 100 0 1 {name=l17 lab=VSS}
N 720 -70 720 0 {lab=TOP}
N 720 0 720 70 {lab=TOP}
N 720 0 870 0 {lab=TOP}
N 870 0 1020 0 {lab=TOP}
C {lab_wire.sym} 870 0 0 0 {name=l18 lab=TOP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1020 -130 0 1 {name=l20 lab=VB}
C {lab_pin.sym} 1020 -100 0 1 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l22 lab=y}
C {lab_pin.sym} 1020 130 0 1 {name=l23 lab=VB}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSS}
N 1020 -70 1020 0 {lab=TOP}
N 1020 0 1020 70 {lab=TOP}
C {lab_pin.sym} 560 0 0 1 {name=l25 lab=y}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=sel}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 -220 0 1 {name=p3 lab=VA}
C {iopin.sym} -300 -180 0 1 {name=p4 lab=VB}
C {iopin.sym} -300 -140 0 1 {name=p5 lab=TOP}
C {iopin.sym} -300 -100 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 -60 0 1 {name=p7 lab=VSS}
