v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 2u: decides within 1 ns} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {W 4.0u: input pair} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=xn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=a}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=xn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {W 1u: regeneration} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l29 lab=xn}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 320 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
T {W 0.5u: precharge within half a clock period} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l37 lab=a}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l41 lab=b}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1220 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vdd}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 200 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 180 0 0 {name=l45 lab=xn}
C {lab_pin.sym} 1440 220 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1560 200 0 0 {name=l47 lab=set}
T {equal loads on both sides whatever the latch holds, both high clear the latch while disabled} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l48 lab=xp}
C {lab_pin.sym} -60 420 0 0 {name=l49 lab=en}
C {lab_pin.sym} 60 400 0 0 {name=l50 lab=reset}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 380 0 0 {name=l51 lab=reset}
C {lab_pin.sym} 240 420 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 360 400 0 0 {name=l53 lab=q}
T {holds the decision for a whole clock period} 340 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 400 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 380 0 0 {name=l54 lab=set}
C {lab_pin.sym} 540 420 0 0 {name=l55 lab=q}
C {lab_pin.sym} 660 400 0 0 {name=l56 lab=qb}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 400 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l57 lab=q}
C {lab_pin.sym} 940 400 0 0 {name=l58 lab=out}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 400 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 400 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1240 400 0 0 {name=l60 lab=qbdummy}
T {balances the latch load} 1240 440 0 0 0.2 0.2 {}
