v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vtune}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=band4}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=band0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=ibias}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=en}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=outn}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {96u: about 3.3 mA through the pairs with 0.24 V left across the tail} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=256u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {256u: 2.7x NMOS width, equal drive up and down} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=256u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MB1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {1u/0.26u: 20 uA at about 0.53 V} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MB2 l=0.26u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=vss}
T {150x MB1: about 3.3 mA in oscillation at tt} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1420 30 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=vss}
T {pass gate of the mirror, en low pulls the tail gate down} 1440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1780 0 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1820 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=en}
C {lab_pin.sym} 2020 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MB7 l=10u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2180 0 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 2220 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l44 lab=vss}
T {2.3 pF at 0.53 V: the tail gate rides out the start-up of the swing} 2240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CV1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 2400 30 0 0 {name=l46 lab=varp}
T {600 fF, 3x the varactor: keeps most of its C swing} 2440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=CV2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 2600 30 0 0 {name=l48 lab=varn}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 0 0 0 {name=MV1 l=0.2u w=1u ng=1 m=46 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l49 lab=vtune}
C {lab_pin.sym} 2780 0 0 0 {name=l50 lab=varp}
C {lab_pin.sym} 2820 30 0 0 {name=l51 lab=vtune}
C {lab_pin.sym} 2820 0 0 0 {name=l52 lab=vss}
T {46 small devices: rfmode adds 40 ohm gate resistance per device, m puts them in parallel} 2840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 3000 0 0 0 {name=MV2 l=0.2u w=1u ng=1 m=46 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l53 lab=vtune}
C {lab_pin.sym} 2980 0 0 0 {name=l54 lab=varn}
C {lab_pin.sym} 3020 30 0 0 {name=l55 lab=vtune}
C {lab_pin.sym} 3020 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RV1 w=0.5u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l57 lab=varp}
C {lab_pin.sym} 3200 30 0 0 {name=l58 lab=vref}
T {2.2 kohm: bias settles in ns, far above 1/(w C) of the varactor} 3240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=RV2 w=0.5u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -30 0 0 {name=l59 lab=varn}
C {lab_pin.sym} 3400 30 0 0 {name=l60 lab=vref}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RV3 w=2u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 3600 30 0 0 {name=l62 lab=vref}
T {vref = 0.9 vdd: C-V midpoint at vtune = vdd/2} 3640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=RV4 w=2u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 0 0 {name=l63 lab=vref}
C {lab_pin.sym} 3800 30 0 0 {name=l64 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MB8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l65 lab=foot}
C {lab_pin.sym} 3980 0 0 0 {name=l66 lab=en}
C {lab_pin.sym} 4020 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 4020 0 0 0 {name=l68 lab=vss}
T {en low stops the 20 uA of the divider} 4040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CV3 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l69 lab=vref}
C {lab_pin.sym} 4200 30 0 0 {name=l70 lab=vss}
T {decouples vref} 4240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C01 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 200 430 0 0 {name=l72 lab=bankp0}
T {unit 22 fF, 6u switch: 0.59 % a step, swing held at band 31} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C02 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l74 lab=bankn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M01 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l75 lab=bankp0}
C {lab_pin.sym} 580 400 0 0 {name=l76 lab=band0}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=bankn0}
C {lab_pin.sym} 620 400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R01 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l79 lab=bankp0}
C {lab_pin.sym} 800 430 0 0 {name=l80 lab=off0}
T {10 kohm: an open switch sits at vdd} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R02 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l81 lab=bankn0}
C {lab_pin.sym} 1000 430 0 0 {name=l82 lab=off0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M02 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l83 lab=off0}
C {lab_pin.sym} 1180 400 0 0 {name=l84 lab=band0}
C {lab_pin.sym} 1220 370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l86 lab=vdd}
T {static, minimum size} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M03 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l87 lab=off0}
C {lab_pin.sym} 1380 400 0 0 {name=l88 lab=band0}
C {lab_pin.sym} 1420 430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C11 model=cap_cmim w=3.8u l=3.8u m=2 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 1600 830 0 0 {name=l92 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C12 model=cap_cmim w=3.8u l=3.8u m=2 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1800 830 0 0 {name=l94 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M11 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l95 lab=bankp1}
C {lab_pin.sym} 1980 800 0 0 {name=l96 lab=band1}
C {lab_pin.sym} 2020 830 0 0 {name=l97 lab=bankn1}
C {lab_pin.sym} 2020 800 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 800 0 0 {name=R11 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 770 0 0 {name=l99 lab=bankp1}
C {lab_pin.sym} 2200 830 0 0 {name=l100 lab=off1}
C {sg13g2_pr/rppd.sym} 2400 800 0 0 {name=R12 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l101 lab=bankn1}
C {lab_pin.sym} 2400 830 0 0 {name=l102 lab=off1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 830 0 0 {name=l103 lab=off1}
C {lab_pin.sym} 2580 800 0 0 {name=l104 lab=band1}
C {lab_pin.sym} 2620 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l107 lab=off1}
C {lab_pin.sym} 2780 800 0 0 {name=l108 lab=band1}
C {lab_pin.sym} 2820 830 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=C21 model=cap_cmim w=3.8u l=3.8u m=4 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 3000 1230 0 0 {name=l112 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 3200 1200 0 0 {name=C22 model=cap_cmim w=3.8u l=3.8u m=4 spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 3200 1230 0 0 {name=l114 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=M21 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l115 lab=bankp2}
C {lab_pin.sym} 3380 1200 0 0 {name=l116 lab=band2}
C {lab_pin.sym} 3420 1230 0 0 {name=l117 lab=bankn2}
C {lab_pin.sym} 3420 1200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=R21 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1170 0 0 {name=l119 lab=bankp2}
C {lab_pin.sym} 3600 1230 0 0 {name=l120 lab=off2}
C {sg13g2_pr/rppd.sym} 3800 1200 0 0 {name=R22 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1170 0 0 {name=l121 lab=bankn2}
C {lab_pin.sym} 3800 1230 0 0 {name=l122 lab=off2}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1230 0 0 {name=l123 lab=off2}
C {lab_pin.sym} 3980 1200 0 0 {name=l124 lab=band2}
C {lab_pin.sym} 4020 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 4020 1200 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 0 {name=l127 lab=off2}
C {lab_pin.sym} 4180 1200 0 0 {name=l128 lab=band2}
C {lab_pin.sym} 4220 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 4220 1200 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4400 1600 0 0 {name=C31 model=cap_cmim w=3.8u l=3.8u m=8 spiceprefix=X}
C {lab_pin.sym} 4400 1570 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 4400 1630 0 0 {name=l132 lab=bankp3}
C {sg13g2_pr/cap_cmim.sym} 4600 1600 0 0 {name=C32 model=cap_cmim w=3.8u l=3.8u m=8 spiceprefix=X}
C {lab_pin.sym} 4600 1570 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 4600 1630 0 0 {name=l134 lab=bankn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 1600 0 0 {name=M31 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 1570 0 0 {name=l135 lab=bankp3}
C {lab_pin.sym} 4780 1600 0 0 {name=l136 lab=band3}
C {lab_pin.sym} 4820 1630 0 0 {name=l137 lab=bankn3}
C {lab_pin.sym} 4820 1600 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 5000 1600 0 0 {name=R31 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 1570 0 0 {name=l139 lab=bankp3}
C {lab_pin.sym} 5000 1630 0 0 {name=l140 lab=off3}
C {sg13g2_pr/rppd.sym} 5200 1600 0 0 {name=R32 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5200 1570 0 0 {name=l141 lab=bankn3}
C {lab_pin.sym} 5200 1630 0 0 {name=l142 lab=off3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1600 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 1630 0 0 {name=l143 lab=off3}
C {lab_pin.sym} 5380 1600 0 0 {name=l144 lab=band3}
C {lab_pin.sym} 5420 1570 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 5420 1600 0 0 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1600 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 1570 0 0 {name=l147 lab=off3}
C {lab_pin.sym} 5580 1600 0 0 {name=l148 lab=band3}
C {lab_pin.sym} 5620 1630 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 5620 1600 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5800 2000 0 0 {name=C41 model=cap_cmim w=3.8u l=3.8u m=16 spiceprefix=X}
C {lab_pin.sym} 5800 1970 0 0 {name=l151 lab=outp}
C {lab_pin.sym} 5800 2030 0 0 {name=l152 lab=bankp4}
C {sg13g2_pr/cap_cmim.sym} 6000 2000 0 0 {name=C42 model=cap_cmim w=3.8u l=3.8u m=16 spiceprefix=X}
C {lab_pin.sym} 6000 1970 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 6000 2030 0 0 {name=l154 lab=bankn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 2000 0 0 {name=M41 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 1970 0 0 {name=l155 lab=bankp4}
C {lab_pin.sym} 6180 2000 0 0 {name=l156 lab=band4}
C {lab_pin.sym} 6220 2030 0 0 {name=l157 lab=bankn4}
C {lab_pin.sym} 6220 2000 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 6400 2000 0 0 {name=R41 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6400 1970 0 0 {name=l159 lab=bankp4}
C {lab_pin.sym} 6400 2030 0 0 {name=l160 lab=off4}
C {sg13g2_pr/rppd.sym} 6600 2000 0 0 {name=R42 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6600 1970 0 0 {name=l161 lab=bankn4}
C {lab_pin.sym} 6600 2030 0 0 {name=l162 lab=off4}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 2000 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 2030 0 0 {name=l163 lab=off4}
C {lab_pin.sym} 6780 2000 0 0 {name=l164 lab=band4}
C {lab_pin.sym} 6820 1970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 6820 2000 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 2000 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 1970 0 0 {name=l167 lab=off4}
C {lab_pin.sym} 6980 2000 0 0 {name=l168 lab=band4}
C {lab_pin.sym} 7020 2030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 7020 2000 0 0 {name=l170 lab=vss}
