v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {opin.sym} -400 -580 0 0 {name=p2 lab=ibias_cp}
C {opin.sym} -400 -560 0 0 {name=p3 lab=ibias_vtmon}
C {opin.sym} -400 -540 0 0 {name=p4 lab=ibias_vco}
C {opin.sym} -400 -520 0 0 {name=p5 lab=ibias_div2}
C {opin.sym} -400 -500 0 0 {name=p6 lab=ibias_bufi}
C {opin.sym} -400 -480 0 0 {name=p7 lab=ibias_bufq}
C {opin.sym} -400 -460 0 0 {name=p8 lab=ibias_cmldiv}
C {opin.sym} -400 -440 0 0 {name=p9 lab=ibias_cmldum}
C {opin.sym} -400 -420 0 0 {name=p10 lab=ibias_c2c}
C {opin.sym} -400 -400 0 0 {name=p11 lab=ibias_iqdet}
C {opin.sym} -400 -380 0 0 {name=p12 lab=vmid}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {kit inv_1 size} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {kit inv_1 size} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {1.4u/0.5u: smallest Vgs spread over corners} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R1 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
T {91u: Icp times R_lpf centred over corners} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {wide, keeps b clear of x} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M5 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=b}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=vdd}
T {same as M6, feeds M3} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M6 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=b}
C {lab_pin.sym} 1820 30 0 0 {name=l25 lab=b}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=vdd}
T {L 2u for output resistance} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M7 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=b}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=ibias_cp}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {same as M6, 20 uA out} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=b}
C {lab_pin.sym} 20 330 0 0 {name=l33 lab=ibias_vtmon}
C {lab_pin.sym} 20 300 0 0 {name=l34 lab=vdd}
T {same as M6, 20 uA out} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M9 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l36 lab=b}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=ibias_vco}
C {lab_pin.sym} 320 300 0 0 {name=l38 lab=vdd}
T {same as M6, 20 uA out} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M10 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l40 lab=b}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=ibias_div2}
C {lab_pin.sym} 620 300 0 0 {name=l42 lab=vdd}
T {same as M6, 20 uA out} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M11 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 880 300 0 0 {name=l44 lab=b}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=ibias_bufi}
C {lab_pin.sym} 920 300 0 0 {name=l46 lab=vdd}
T {same as M6, 20 uA out} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M12 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l48 lab=b}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=ibias_bufq}
C {lab_pin.sym} 1220 300 0 0 {name=l50 lab=vdd}
T {same as M6, 20 uA out} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=M13 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=b}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=ibias_cmldiv}
C {lab_pin.sym} 1520 300 0 0 {name=l54 lab=vdd}
T {same as M6, 20 uA out} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M14 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1780 300 0 0 {name=l56 lab=b}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=ibias_cmldum}
C {lab_pin.sym} 1820 300 0 0 {name=l58 lab=vdd}
T {same as M6, 20 uA out} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=M15 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2080 300 0 0 {name=l60 lab=b}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=ibias_c2c}
C {lab_pin.sym} 2120 300 0 0 {name=l62 lab=vdd}
T {same as M6, 20 uA out} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M16 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=b}
C {lab_pin.sym} 20 630 0 0 {name=l65 lab=ibias_iqdet}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vdd}
T {same as M6, 20 uA out} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M17 l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l68 lab=b}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l70 lab=vdd}
T {MOS capacitor, holds b against load steps} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M18 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l71 lab=b}
C {lab_pin.sym} 580 600 0 0 {name=l72 lab=start}
C {lab_pin.sym} 620 630 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l74 lab=vss}
T {weak: only nudges b, a strong one held x low} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M19 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l76 lab=enb}
C {lab_pin.sym} 920 630 0 0 {name=l77 lab=start}
C {lab_pin.sym} 920 600 0 0 {name=l78 lab=vdd}
T {long, weak pull-up} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=start}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=x}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=vss}
T {outpulls M19 once x is up} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l83 lab=start}
C {lab_pin.sym} 1480 600 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1520 630 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l86 lab=vss}
T {switch, disabled state only} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l88 lab=en}
C {lab_pin.sym} 1820 630 0 0 {name=l89 lab=b}
C {lab_pin.sym} 1820 600 0 0 {name=l90 lab=vdd}
T {switch, disabled state only} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l91 lab=a}
C {lab_pin.sym} 2080 600 0 0 {name=l92 lab=enb}
C {lab_pin.sym} 2120 630 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l94 lab=vss}
T {switch, disabled state only} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R2 w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l96 lab=vmid}
T {300u each, about 4 uA} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R3 w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l97 lab=vmid}
C {lab_pin.sym} 300 930 0 0 {name=l98 lab=vss}
T {same as R2} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l99 lab=vmid}
C {lab_pin.sym} 600 930 0 0 {name=l100 lab=vss}
T {decouples vmid} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l101 lab=b}
C {lab_pin.sym} 900 930 0 0 {name=l102 lab=vss}
T {wire along the mirror gates} 940 940 0 0 0.2 0.2 {}
