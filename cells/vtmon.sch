v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vtune}
C {ipin.sym} -400 -580 0 0 {name=p2 lab=vmid}
C {opin.sym} -400 -560 0 0 {name=p3 lab=hi}
C {opin.sym} -400 -540 0 0 {name=p4 lab=lo}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {unit diode, 2u/1u} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {pass switch} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {switch, disabled state only} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {W/L 1/10 of M3, 2 uA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {diode for the pmos tail} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {switch, disabled state only} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=top}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {wide, drop small beside 400k} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l37 lab=top}
C {lab_pin.sym} 300 330 0 0 {name=l38 lab=ref_hi}
T {3 x 50k, 3 uA through the ladder} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R2 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l39 lab=ref_hi}
C {lab_pin.sym} 600 330 0 0 {name=l40 lab=mid}
T {50k} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R3 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 0 {name=l41 lab=mid}
C {lab_pin.sym} 900 330 0 0 {name=l42 lab=ref_lo}
T {50k} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R4 w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l43 lab=ref_lo}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=vss}
T {3 x 50k} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M10 l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=tail_hi}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {W/L 1/10 of M3, 2 uA tail} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M11 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l49 lab=ha}
C {lab_pin.sym} 1780 300 0 0 {name=l50 lab=vtune}
C {lab_pin.sym} 1820 330 0 0 {name=l51 lab=tail_hi}
C {lab_pin.sym} 1820 300 0 0 {name=l52 lab=vss}
T {4u/1u: weak inversion, low offset} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M12 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l53 lab=hb}
C {lab_pin.sym} 2080 300 0 0 {name=l54 lab=ref_hi}
C {lab_pin.sym} 2120 330 0 0 {name=l55 lab=tail_hi}
C {lab_pin.sym} 2120 300 0 0 {name=l56 lab=vss}
T {same as M11} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=ha}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=ha}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
T {4u: loads in weak inversion} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M14 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=hb}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=hb}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=vdd}
T {same as M13} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M15 l=1u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=hb}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=ha}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=vdd}
T {1.43 x M13 sets the hysteresis} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M16 l=1u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=ha}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=hb}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=vdd}
T {same as M15} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M17 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=ha}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=hc}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=vdd}
T {copies M13 current} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M18 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=hb}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=hd}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vdd}
T {copies M14 current} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M19 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l81 lab=hd}
C {lab_pin.sym} 1780 600 0 0 {name=l82 lab=hd}
C {lab_pin.sym} 1820 630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l84 lab=vss}
T {output mirror} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l85 lab=hc}
C {lab_pin.sym} 2080 600 0 0 {name=l86 lab=hd}
C {lab_pin.sym} 2120 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l88 lab=vss}
T {output mirror} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=hc}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=vss}
T {holds hc low when disabled} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M22 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=l94 lab=hc}
C {lab_pin.sym} 320 930 0 0 {name=l95 lab=hcb}
C {lab_pin.sym} 320 900 0 0 {name=l96 lab=vdd}
T {small, first gate on a slow node} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M23 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l97 lab=hcb}
C {lab_pin.sym} 580 900 0 0 {name=l98 lab=hc}
C {lab_pin.sym} 620 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l100 lab=vss}
T {small, first gate on a slow node} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M24 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 880 900 0 0 {name=l102 lab=hcb}
C {lab_pin.sym} 920 930 0 0 {name=l103 lab=hi}
C {lab_pin.sym} 920 900 0 0 {name=l104 lab=vdd}
T {kit inv_1 size} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M25 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l105 lab=hi}
C {lab_pin.sym} 1180 900 0 0 {name=l106 lab=hcb}
C {lab_pin.sym} 1220 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l108 lab=vss}
T {kit inv_1 size} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 1520 930 0 0 {name=l111 lab=tail_lo}
C {lab_pin.sym} 1520 900 0 0 {name=l112 lab=vdd}
T {2 uA tail} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M27 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l113 lab=tail_lo}
C {lab_pin.sym} 1780 900 0 0 {name=l114 lab=vtune}
C {lab_pin.sym} 1820 930 0 0 {name=l115 lab=la}
C {lab_pin.sym} 1820 900 0 0 {name=l116 lab=vdd}
T {same as M11} 1840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=M28 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l117 lab=tail_lo}
C {lab_pin.sym} 2080 900 0 0 {name=l118 lab=ref_lo}
C {lab_pin.sym} 2120 930 0 0 {name=l119 lab=lb}
C {lab_pin.sym} 2120 900 0 0 {name=l120 lab=vdd}
T {same as M11} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M29 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=la}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=la}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {1u/1u: loads in weak inversion} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l125 lab=lb}
C {lab_pin.sym} 280 1200 0 0 {name=l126 lab=lb}
C {lab_pin.sym} 320 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l128 lab=vss}
T {same as M29} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M31 l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l129 lab=la}
C {lab_pin.sym} 580 1200 0 0 {name=l130 lab=lb}
C {lab_pin.sym} 620 1230 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l132 lab=vss}
T {1.3 x M29 sets the hysteresis} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M32 l=1u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l133 lab=lb}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=la}
C {lab_pin.sym} 920 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l136 lab=vss}
T {same as M31} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l137 lab=lc}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=la}
C {lab_pin.sym} 1220 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l140 lab=vss}
T {copies M29 current} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l141 lab=ld}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 lab=lb}
C {lab_pin.sym} 1520 1230 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l144 lab=vss}
T {copies M30 current} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1780 1200 0 0 {name=l146 lab=ld}
C {lab_pin.sym} 1820 1230 0 0 {name=l147 lab=ld}
C {lab_pin.sym} 1820 1200 0 0 {name=l148 lab=vdd}
T {output mirror} 1840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2080 1200 0 0 {name=l150 lab=ld}
C {lab_pin.sym} 2120 1230 0 0 {name=l151 lab=lc}
C {lab_pin.sym} 2120 1200 0 0 {name=l152 lab=vdd}
T {output mirror} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=en}
C {lab_pin.sym} 20 1530 0 0 {name=l155 lab=lc}
C {lab_pin.sym} 20 1500 0 0 {name=l156 lab=vdd}
T {holds lc high when disabled} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=M38 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 280 1500 0 0 {name=l158 lab=lc}
C {lab_pin.sym} 320 1530 0 0 {name=l159 lab=lo}
C {lab_pin.sym} 320 1500 0 0 {name=l160 lab=vdd}
T {kit inv_1 size} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M39 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l161 lab=lo}
C {lab_pin.sym} 580 1500 0 0 {name=l162 lab=lc}
C {lab_pin.sym} 620 1530 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l164 lab=vss}
T {kit inv_1 size} 640 1540 0 0 0.2 0.2 {}
