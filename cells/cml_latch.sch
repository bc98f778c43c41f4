v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=dp}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ckp}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=ckn}
C {opin.sym} -300 -220 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -200 0 0 {name=p6 lab=qn}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=rst}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=track}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ckp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {x8 of the bias diode, also the tail} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ckn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {x8 of the bias diode, also the tail} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=qn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=track}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {switches fully at 0.45 V swing} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=qp}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=track}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {switches fully at 0.45 V swing} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=qn}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=qp}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {same as the input pair} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=qp}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=hold}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {same as the input pair} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1u l=2.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=qp}
T {820 ohm: 0.45 V swing at 0.55 mA} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R2 w=1u l=2.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 260 230 0 1 {name=l28 lab=qn}
T {820 ohm: 0.45 V swing at 0.55 mA} 290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=qp}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=rst}
C {lab_pin.sym} 540 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vss}
T {sinks more than the clock pair so qp stays low} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l33 lab=qn}
C {lab_pin.sym} 760 200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l36 lab=vss}
T {off, matches the load of M8 on qn} 810 240 0 0 0.15 0.15 {}
