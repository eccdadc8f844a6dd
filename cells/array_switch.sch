v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {array_switch: one array cell, TOP to VA or to VB through CMOS transmission gates, break-before-make} -400 -600 0 0 0.6 0.6 {}
T {sel high puts TOP on VB, sel low puts it on VA. I1 makes x, I2 makes y = not x, and each gate net drives one device of each transmission gate. Break-before-make comes
from thresholds, not from delays. On x, MNA (source on VA) conducts only above about VA + Vtn and MPB (source on VB) only below about VB - |Vtp|, so x crosses a dead band
in which both are off. I2 switches in the middle of that band, and its fast y edge against the slower x edge keeps MNB from closing before MNA has opened, and MPA from
closing before MPB has opened. In power-down pd is at VDD, so I1 cannot pull x low whatever sel does, x stays high, y low, and every top plate rests on VA.} -400 -520 0 0 0.25 0.25 {}
T {I1: sel to x} -60 70 0 0 0.3 0.3 {}
T {I2: x to y} 200 70 0 0 0.3 0.3 {}
T {Gate A: TOP to VA (0.35 V)} 460 70 0 0 0.3 0.3 {}
T {Gate B: TOP to VB (0.75 V)} 720 70 0 0 0.3 0.3 {}
T {Signal path: sel to x, x to y, then the two gates onto TOP} -200 -20 0 0 0.4 0.4 {}
T {MP1: minimum size, so x is the slow edge against the fast I2
MN1: minimum size, as MP1. Source on pd: off in power-down, so x stays high
MP2: 1.5 um, ten times MP1, so y moves before x leaves the dead band
MN2: 2 um against MP2's 1.5 um puts the switching point at 0.52 to 0.60 V over the corners. Its gate load slows x further
MPA: gate on y
MNA: gate on x, carries most of the current at 0.35 V
MPB: gate on x, twice MPA, since at 0.75 V the PMOS carries most of the current on a 1.08 V supply
MNB: gate on y} -200 590 0 0 0.25 0.25 {}
C {ipin.sym} -80 200 0 0 {name=p1 lab=sel}
C {ipin.sym} -40 470 0 0 {name=p2 lab=pd}
C {iopin.sym} 480 170 0 1 {name=p3 lab=VA}
C {iopin.sym} 740 170 0 1 {name=p4 lab=VB}
C {iopin.sym} 860 250 0 0 {name=p5 lab=TOP}
C {iopin.sym} -400 -420 0 1 {name=p6 lab=VDD}
C {iopin.sym} -400 -380 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 440 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 280 440 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 540 440 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 800 200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 800 440 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 280 490 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 390 240 0 0 {name=l12 lab=y}
C {lab_wire.sym} 370 500 0 0 {name=l13 lab=x}
N 20 170 20 150 {lab=VDD}
N 280 170 280 150 {lab=VDD}
N 280 470 280 490 {lab=VSS}
N 280 410 280 230 {lab=y}
N 500 200 500 240 {lab=y}
N 500 240 280 240 {lab=y}
N 760 440 640 440 {lab=y}
N 640 440 640 240 {lab=y}
N 640 240 500 240 {lab=y}
N 20 410 20 230 {lab=x}
N 240 200 240 240 {lab=x}
N 240 240 20 240 {lab=x}
N 240 440 190 440 {lab=x}
N 190 440 190 240 {lab=x}
N 500 440 500 500 {lab=x}
N 500 500 240 500 {lab=x}
N 240 500 240 440 {lab=x}
N 760 200 650 200 {lab=x}
N 650 200 650 480 {lab=x}
N 650 480 500 480 {lab=x}
N -20 200 -80 200 {lab=sel}
N -20 440 -70 440 {lab=sel}
N -70 440 -70 200 {lab=sel}
N 20 470 -40 470 {lab=pd}
N 540 170 480 170 {lab=VA}
N 540 470 490 470 {lab=VA}
N 490 470 490 170 {lab=VA}
N 800 170 740 170 {lab=VB}
N 800 470 750 470 {lab=VB}
N 750 470 750 170 {lab=VB}
N 800 230 800 250 {lab=TOP}
N 800 250 860 250 {lab=TOP}
N 800 410 800 250 {lab=TOP}
N 540 230 540 250 {lab=TOP}
N 540 250 800 250 {lab=TOP}
N 540 410 540 250 {lab=TOP}
