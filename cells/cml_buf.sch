v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -260 0 0 {name=p3 lab=outp}
C {opin.sym} -300 -240 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode, 20 uA} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=tail1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {x50: 1 mA first stage} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=tail2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {x180: 3.6 mA output stage} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=R1 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 780 30 0 1 {name=l14 lab=vcm}
T {input bias near 0.9 V at 18 uA} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R2 w=0.5u l=15u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 1040 30 0 1 {name=l16 lab=vss}
T {input bias near 0.9 V at 18 uA} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=inp}
C {lab_pin.sym} 1300 30 0 1 {name=l18 lab=gp}
T {about 100 fF, 10x the pair gate} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=gn}
T {about 100 fF, 10x the pair gate} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 200 0 0 {name=R3 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l21 lab=gp}
C {lab_pin.sym} 260 230 0 1 {name=l22 lab=vcm}
T {13 kohm, high-pass near 120 MHz} 290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=R4 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 170 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 520 230 0 1 {name=l24 lab=vcm}
T {13 kohm, high-pass near 120 MHz} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=midn}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=tail1}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=vss}
T {full switching at 0.4 V input swing} 810 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l29 lab=midp}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 1060 200 0 1 {name=l32 lab=vss}
T {full switching at 0.4 V input swing} 1070 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R5 w=1u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1300 230 0 1 {name=l34 lab=midn}
T {380 ohm: 0.38 V swing at 1 mA} 1330 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=1u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l36 lab=midp}
T {380 ohm: 0.38 V swing at 1 mA} 30 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=M6 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=midp}
C {lab_pin.sym} 280 430 0 1 {name=l39 lab=tail2}
C {lab_pin.sym} 280 400 0 1 {name=l40 lab=vss}
T {wide to keep the tail above 0.2 V} 290 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 500 400 0 0 {name=l42 lab=midn}
C {lab_pin.sym} 540 430 0 1 {name=l43 lab=tail2}
C {lab_pin.sym} 540 400 0 1 {name=l44 lab=vss}
T {wide to keep the tail above 0.2 V} 550 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 400 0 0 {name=R7 w=4u l=1.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 780 430 0 1 {name=l46 lab=outn}
T {140 ohm: 0.5 V swing, RC with the load sets the edges} 810 440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R8 w=4u l=1.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1040 430 0 1 {name=l48 lab=outp}
T {140 ohm: 0.5 V swing, RC with the load sets the edges} 1070 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l49 lab=midp}
C {lab_pin.sym} 1300 430 0 1 {name=l50 lab=vss}
T {wire to output stage} 1330 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l51 lab=midn}
C {lab_pin.sym} 0 630 0 1 {name=l52 lab=vss}
T {wire to output stage} 30 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 260 630 0 1 {name=l54 lab=vss}
T {wire to cell edge} 290 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 600 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 520 630 0 1 {name=l56 lab=vss}
T {wire to cell edge} 550 640 0 0 0.15 0.15 {}
