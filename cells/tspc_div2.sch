v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {opin.sym} -300 -280 0 0 {name=p2 lab=out}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=rstb}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=stack}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {two in series, pulls up against one N} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=stack}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {two in series, pulls up against one N} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {small, the P stack is the slow side} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=in}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {precharge within half a 1.92 GHz cycle} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=foot2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {evaluate within half a 1.92 GHz cycle} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=foot2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=in}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {evaluate within half a 1.92 GHz cycle} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vdd}
T {matches the three-stack pull-down} 30 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 240 200 0 0 {name=l30 lab=in}
C {lab_pin.sym} 280 230 0 1 {name=l31 lab=foot3}
C {lab_pin.sym} 280 200 0 1 {name=l32 lab=vss}
T {three in series, sized up} 290 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l33 lab=foot3}
C {lab_pin.sym} 500 200 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 540 230 0 1 {name=l35 lab=reset}
C {lab_pin.sym} 540 200 0 1 {name=l36 lab=vss}
T {three in series, sized up} 550 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l37 lab=reset}
C {lab_pin.sym} 760 200 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 800 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 200 0 1 {name=l40 lab=vss}
T {cuts the pull-down in reset} 810 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=qb}
C {lab_pin.sym} 1020 200 0 0 {name=l42 lab=rstb}
C {lab_pin.sym} 1060 170 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l44 lab=vdd}
T {small: holds qb high in reset only} 1070 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1280 200 0 0 {name=l46 lab=qb}
C {lab_pin.sym} 1320 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1320 200 0 1 {name=l48 lab=vdd}
T {buffers qb from the next clock pin} 1330 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vss}
T {buffers qb from the next clock pin} 30 440 0 0 0.15 0.15 {}
