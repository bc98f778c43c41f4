v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=en}
C {opin.sym} -600 -360 0 0 {name=p3 lab=vbias}
C {opin.sym} -600 -350 0 0 {name=p3a lab=pbias}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1.5u: vbias 558 mV at tt, 540 mV at ff while dividing, tails swing around it} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vbias}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=vbias}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 240 220 0 0 {name=l14 lab=en}
C {lab_pin.sym} 280 250 0 0 {name=l15 lab=en_b}
C {lab_pin.sym} 280 220 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l17 lab=en_b}
C {lab_pin.sym} 500 220 0 0 {name=l18 lab=en}
C {lab_pin.sym} 540 250 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l21 lab=vbias}
C {lab_pin.sym} 780 30 0 0 {name=l22 lab=vss}
T {soaks up clock feedthrough from the gate resistors} 820 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R1 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1100 -70 0 0 {name=l31 lab=pbias}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R2 w=0.5u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 1100 130 0 0 {name=l33 lab=pdiv}
T {two 30 kohm halves put the load gates at vdd/2 (604 mV at tt), 20 uA} 1140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 0 {name=l34 lab=pdiv}
C {lab_pin.sym} 1340 100 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1380 130 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1380 100 0 0 {name=l37 lab=vss}
T {opens the divider with en low, so pbias rises to vdd and the loads turn off} 1420 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1620 0 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1620 30 0 0 {name=l39 lab=vss}
