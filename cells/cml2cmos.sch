v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -260 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, 20 uA} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {x5: 100 uA tail} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {full switching at 0.4 V input swing} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=amp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {full switching at 0.4 V input swing} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1060 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vdd}
T {small mirror for a fast rising edge} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=amp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {small mirror for a fast rising edge} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=amp}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=trip}
T {5 um x 5 um, about 38 fF} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=R1 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l27 lab=first}
C {lab_pin.sym} 260 230 0 1 {name=l28 lab=trip}
T {65 kohm holds trip at the inverter threshold} 290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=first}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=trip}
C {lab_pin.sym} 540 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vdd}
T {self-biased at its own threshold} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l33 lab=first}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=trip}
C {lab_pin.sym} 800 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l36 lab=vss}
T {self-biased at its own threshold} 810 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1020 200 0 0 {name=l38 lab=first}
C {lab_pin.sym} 1060 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l40 lab=vdd}
T {drives one TSPC clock input} 1070 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=first}
C {lab_pin.sym} 1320 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l44 lab=vss}
T {drives one TSPC clock input} 1330 240 0 0 0.15 0.15 {}
