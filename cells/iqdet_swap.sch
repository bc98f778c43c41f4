v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=qp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=qn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=swap}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ap}
C {opin.sym} -400 -280 0 0 {name=p7 lab=an}
C {opin.sym} -400 -260 0 0 {name=p8 lab=bp}
C {opin.sym} -400 -240 0 0 {name=p9 lab=bn}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=swapb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=swap}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {W 1u: drives eight switch gates} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=swapb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=swap}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ip}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=swapb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=ip}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=ap}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {W 1.0u: the PMOS carries the 0.7 to 1.2 V signal, 7.5 fF per output in all} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=in}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=swapb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=an}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=in}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=an}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=qp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=bp}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=qp}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=bp}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=qn}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=swapb}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=bn}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=swap}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=bn}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=qn}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=swap}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=ap}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} 1520 170 0 0 {name=l47 lab=ap}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=qp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=swap}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=an}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l53 lab=qp}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=swapb}
C {lab_pin.sym} 320 370 0 0 {name=l55 lab=an}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=ip}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=swap}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=bp}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l61 lab=ip}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=swapb}
C {lab_pin.sym} 920 370 0 0 {name=l63 lab=bp}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=in}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=swap}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=bn}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M18 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l69 lab=in}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=swapb}
C {lab_pin.sym} 1520 370 0 0 {name=l71 lab=bn}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l73 lab=ap}
C {lab_pin.sym} 0 630 0 0 {name=l74 lab=vss}
T {wire to the sense buffer} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l75 lab=an}
C {lab_pin.sym} 300 630 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l77 lab=bp}
C {lab_pin.sym} 600 630 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l79 lab=bn}
C {lab_pin.sym} 900 630 0 0 {name=l80 lab=vss}
