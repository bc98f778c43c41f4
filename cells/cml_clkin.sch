v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=ckp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=ckn}
C {opin.sym} -300 -260 0 0 {name=p3 lab=cp}
C {opin.sym} -300 -240 0 0 {name=p4 lab=cn}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, its gate biases the clock pairs} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=ckp}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=cp}
T {6 um x 6 um, about 55 fF} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=ckn}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=cn}
T {6 um x 6 um, about 55 fF} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=R3 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=cp}
C {lab_pin.sym} 780 30 0 1 {name=l10 lab=ibias}
T {13 kohm, high-pass near 220 MHz} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R4 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 lab=cn}
C {lab_pin.sym} 1040 30 0 1 {name=l12 lab=ibias}
T {13 kohm, high-pass near 220 MHz} 1070 40 0 0 0.15 0.15 {}
