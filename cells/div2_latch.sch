v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=db}
C {opin.sym} -600 -360 0 0 {name=p3 lab=q}
C {opin.sym} -600 -340 0 0 {name=p4 lab=qb}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=ck}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=ckb}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=vbias}
C {ipin.sym} -600 -270 0 0 {name=p7a lab=pbias}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=trim5}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=trim4}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=trim3}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=trim2}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=trim1}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=trim0}
C {ipin.sym} -600 -140 0 0 {name=p14 lab=trim_fix}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=load_q4}
C {ipin.sym} -600 -100 0 0 {name=p16 lab=load_q3}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=load_q2}
C {ipin.sym} -600 -60 0 0 {name=p18 lab=load_q1}
C {ipin.sym} -600 -40 0 0 {name=p19 lab=load_q0}
C {ipin.sym} -600 -20 0 0 {name=p20 lab=load_qb4}
C {ipin.sym} -600 0 0 0 {name=p21 lab=load_qb3}
C {ipin.sym} -600 20 0 0 {name=p22 lab=load_qb2}
C {ipin.sym} -600 40 0 0 {name=p23 lab=load_qb1}
C {ipin.sym} -600 60 0 0 {name=p24 lab=load_qb0}
C {iopin.sym} -600 80 0 0 {name=p25 lab=vdd}
C {iopin.sym} -600 100 0 0 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l1 lab=qb}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=d}
C {lab_pin.sym} -180 -270 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -180 -300 0 0 {name=l4 lab=vss}
T {S78 123 > S23 111 for gain into the loads} -160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -300 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=l5 lab=q}
C {lab_pin.sym} 40 -300 0 0 {name=l6 lab=db}
C {lab_pin.sym} 80 -270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l8 lab=vss}
T {matches M7} 100 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=M9 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 300 -300 0 0 {name=l10 lab=gate_track}
C {lab_pin.sym} 340 -270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 340 -300 0 0 {name=l12 lab=vss}
T {S9 138 largest, divides 8.9 GHz at ss} 360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 -300 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 580 -270 0 0 {name=l14 lab=gate_track}
T {97 fF couples most of the clock onto M9} 620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 -300 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -330 0 0 {name=l15 lab=vbias}
C {lab_pin.sym} 840 -270 0 0 {name=l16 lab=gate_track}
T {about 16 kohm, R1 C1 = 1.5 ns >> input period} 880 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -80 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -110 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -220 -80 0 0 {name=l18 lab=pckb}
C {lab_pin.sym} -180 -50 0 0 {name=l19 lab=qb}
C {lab_pin.sym} -180 -80 0 0 {name=l20 lab=vdd}
T {R_on,23 377 ohm at ss < 1/(2 pi f0 C_L) = 685 ohm, C_L 52 fF} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -80 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -110 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 40 -80 0 0 {name=l22 lab=pckb}
C {lab_pin.sym} 80 -50 0 0 {name=l23 lab=q}
C {lab_pin.sym} 80 -80 0 0 {name=l24 lab=vdd}
T {matches M2} 100 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -80 0 0 {name=M1 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -110 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 300 -80 0 0 {name=l26 lab=pck}
C {lab_pin.sym} 340 -50 0 0 {name=l27 lab=qb}
C {lab_pin.sym} 340 -80 0 0 {name=l28 lab=vdd}
T {S14 28, gm56 R_on,14 = 1.26 mS x 1310 ohm = 1.65 > 1 at tt} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -80 0 0 {name=M4 l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -110 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 560 -80 0 0 {name=l30 lab=pck}
C {lab_pin.sym} 600 -50 0 0 {name=l31 lab=q}
C {lab_pin.sym} 600 -80 0 0 {name=l32 lab=vdd}
T {matches M1} 620 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -80 0 0 {name=M5 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -110 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 820 -80 0 0 {name=l34 lab=q}
C {lab_pin.sym} 860 -50 0 0 {name=l35 lab=regen}
C {lab_pin.sym} 860 -80 0 0 {name=l36 lab=vss}
T {S56 20 smallest, gm 1.26 mS at the balanced point} 880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -80 0 0 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -110 0 0 {name=l37 lab=q}
C {lab_pin.sym} 1080 -80 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1120 -50 0 0 {name=l39 lab=regen}
C {lab_pin.sym} 1120 -80 0 0 {name=l40 lab=vss}
T {matches M5} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M10 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l41 lab=regen}
C {lab_pin.sym} 1080 -300 0 0 {name=l42 lab=gate_regen}
C {lab_pin.sym} 1120 -270 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 -300 0 0 {name=l44 lab=vss}
T {S10 = 18.5 + 32 x 0.19 = 24.6, between S14 and S56} 1140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 -300 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 1360 -270 0 0 {name=l46 lab=gate_regen}
T {as C1} 1400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 -300 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -330 0 0 {name=l47 lab=vbias}
C {lab_pin.sym} 1620 -270 0 0 {name=l48 lab=gate_regen}
T {as R1} 1660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 140 0 0 {name=M20 l=0.78u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 110 0 0 {name=l49 lab=regen}
C {lab_pin.sym} -220 140 0 0 {name=l50 lab=gate_regen}
C {lab_pin.sym} -180 170 0 0 {name=l51 lab=leg5}
C {lab_pin.sym} -180 140 0 0 {name=l52 lab=vss}
T {unit 0.15u/0.78u, 0.24 deg a step} -160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 360 0 0 {name=M21 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l53 lab=leg5}
C {lab_pin.sym} -220 360 0 0 {name=l54 lab=trim5}
C {lab_pin.sym} -180 390 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -180 360 0 0 {name=l56 lab=vss}
T {switch 2x the leg} -160 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=M22 l=0.78u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 110 0 0 {name=l57 lab=regen}
C {lab_pin.sym} 40 140 0 0 {name=l58 lab=gate_regen}
C {lab_pin.sym} 80 170 0 0 {name=l59 lab=leg4}
C {lab_pin.sym} 80 140 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 360 0 0 {name=M23 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 330 0 0 {name=l61 lab=leg4}
C {lab_pin.sym} 40 360 0 0 {name=l62 lab=trim4}
C {lab_pin.sym} 80 390 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 80 360 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 140 0 0 {name=M24 l=0.78u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 110 0 0 {name=l65 lab=regen}
C {lab_pin.sym} 300 140 0 0 {name=l66 lab=gate_regen}
C {lab_pin.sym} 340 170 0 0 {name=l67 lab=leg3}
C {lab_pin.sym} 340 140 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=M25 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 0 {name=l69 lab=leg3}
C {lab_pin.sym} 300 360 0 0 {name=l70 lab=trim3}
C {lab_pin.sym} 340 390 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 340 360 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 140 0 0 {name=M26 l=0.78u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 110 0 0 {name=l73 lab=regen}
C {lab_pin.sym} 560 140 0 0 {name=l74 lab=gate_regen}
C {lab_pin.sym} 600 170 0 0 {name=l75 lab=leg2}
C {lab_pin.sym} 600 140 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 360 0 0 {name=M27 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l77 lab=leg2}
C {lab_pin.sym} 560 360 0 0 {name=l78 lab=trim2}
C {lab_pin.sym} 600 390 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 600 360 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 140 0 0 {name=M28 l=0.78u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 110 0 0 {name=l81 lab=regen}
C {lab_pin.sym} 820 140 0 0 {name=l82 lab=gate_regen}
C {lab_pin.sym} 860 170 0 0 {name=l83 lab=leg1}
C {lab_pin.sym} 860 140 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 360 0 0 {name=M29 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 330 0 0 {name=l85 lab=leg1}
C {lab_pin.sym} 820 360 0 0 {name=l86 lab=trim1}
C {lab_pin.sym} 860 390 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 860 360 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=M30 l=0.78u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 110 0 0 {name=l89 lab=regen}
C {lab_pin.sym} 1080 140 0 0 {name=l90 lab=gate_regen}
C {lab_pin.sym} 1120 170 0 0 {name=l91 lab=leg0}
C {lab_pin.sym} 1120 140 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l93 lab=leg0}
C {lab_pin.sym} 1080 360 0 0 {name=l94 lab=trim0}
C {lab_pin.sym} 1120 390 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1120 360 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 140 0 0 {name=M32 l=0.78u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 110 0 0 {name=l97 lab=regen}
C {lab_pin.sym} 1340 140 0 0 {name=l98 lab=gate_regen}
C {lab_pin.sym} 1380 170 0 0 {name=l99 lab=leg_fix}
C {lab_pin.sym} 1380 140 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 360 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 330 0 0 {name=l101 lab=leg_fix}
C {lab_pin.sym} 1340 360 0 0 {name=l102 lab=trim_fix}
C {lab_pin.sym} 1380 390 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1380 360 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 580 0 0 {name=M40 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 550 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -220 580 0 0 {name=l106 lab=load_q4}
C {lab_pin.sym} -180 610 0 0 {name=l107 lab=pull_q4}
C {lab_pin.sym} -180 580 0 0 {name=l108 lab=vdd}
T {switch 2x the leg} -160 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 0 {name=l109 lab=pull_q4}
C {lab_pin.sym} -220 800 0 0 {name=l110 lab=pckb}
C {lab_pin.sym} -180 830 0 0 {name=l111 lab=q}
C {lab_pin.sym} -180 800 0 0 {name=l112 lab=vdd}
T {unit 0.15u, full code moves I duty 45.5 to 54.2% at tt} -160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 580 0 0 {name=M42 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 550 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 40 580 0 0 {name=l114 lab=load_q3}
C {lab_pin.sym} 80 610 0 0 {name=l115 lab=pull_q3}
C {lab_pin.sym} 80 580 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 800 0 0 {name=M43 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 770 0 0 {name=l117 lab=pull_q3}
C {lab_pin.sym} 40 800 0 0 {name=l118 lab=pckb}
C {lab_pin.sym} 80 830 0 0 {name=l119 lab=q}
C {lab_pin.sym} 80 800 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 580 0 0 {name=M44 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 300 580 0 0 {name=l122 lab=load_q2}
C {lab_pin.sym} 340 610 0 0 {name=l123 lab=pull_q2}
C {lab_pin.sym} 340 580 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 800 0 0 {name=M45 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 770 0 0 {name=l125 lab=pull_q2}
C {lab_pin.sym} 300 800 0 0 {name=l126 lab=pckb}
C {lab_pin.sym} 340 830 0 0 {name=l127 lab=q}
C {lab_pin.sym} 340 800 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 580 0 0 {name=M46 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 550 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 560 580 0 0 {name=l130 lab=load_q1}
C {lab_pin.sym} 600 610 0 0 {name=l131 lab=pull_q1}
C {lab_pin.sym} 600 580 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 800 0 0 {name=M47 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l133 lab=pull_q1}
C {lab_pin.sym} 560 800 0 0 {name=l134 lab=pckb}
C {lab_pin.sym} 600 830 0 0 {name=l135 lab=q}
C {lab_pin.sym} 600 800 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 580 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 820 580 0 0 {name=l138 lab=load_q0}
C {lab_pin.sym} 860 610 0 0 {name=l139 lab=pull_q0}
C {lab_pin.sym} 860 580 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l141 lab=pull_q0}
C {lab_pin.sym} 820 800 0 0 {name=l142 lab=pckb}
C {lab_pin.sym} 860 830 0 0 {name=l143 lab=q}
C {lab_pin.sym} 860 800 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1020 0 0 {name=M50 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 990 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -220 1020 0 0 {name=l146 lab=load_qb4}
C {lab_pin.sym} -180 1050 0 0 {name=l147 lab=pull_qb4}
C {lab_pin.sym} -180 1020 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1240 0 0 {name=M51 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1210 0 0 {name=l149 lab=pull_qb4}
C {lab_pin.sym} -220 1240 0 0 {name=l150 lab=pckb}
C {lab_pin.sym} -180 1270 0 0 {name=l151 lab=qb}
C {lab_pin.sym} -180 1240 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1020 0 0 {name=M52 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 990 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 40 1020 0 0 {name=l154 lab=load_qb3}
C {lab_pin.sym} 80 1050 0 0 {name=l155 lab=pull_qb3}
C {lab_pin.sym} 80 1020 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1240 0 0 {name=M53 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1210 0 0 {name=l157 lab=pull_qb3}
C {lab_pin.sym} 40 1240 0 0 {name=l158 lab=pckb}
C {lab_pin.sym} 80 1270 0 0 {name=l159 lab=qb}
C {lab_pin.sym} 80 1240 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1020 0 0 {name=M54 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 990 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 300 1020 0 0 {name=l162 lab=load_qb2}
C {lab_pin.sym} 340 1050 0 0 {name=l163 lab=pull_qb2}
C {lab_pin.sym} 340 1020 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1240 0 0 {name=M55 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1210 0 0 {name=l165 lab=pull_qb2}
C {lab_pin.sym} 300 1240 0 0 {name=l166 lab=pckb}
C {lab_pin.sym} 340 1270 0 0 {name=l167 lab=qb}
C {lab_pin.sym} 340 1240 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1020 0 0 {name=M56 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 990 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 560 1020 0 0 {name=l170 lab=load_qb1}
C {lab_pin.sym} 600 1050 0 0 {name=l171 lab=pull_qb1}
C {lab_pin.sym} 600 1020 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1240 0 0 {name=M57 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1210 0 0 {name=l173 lab=pull_qb1}
C {lab_pin.sym} 560 1240 0 0 {name=l174 lab=pckb}
C {lab_pin.sym} 600 1270 0 0 {name=l175 lab=qb}
C {lab_pin.sym} 600 1240 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1020 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 990 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1020 0 0 {name=l178 lab=load_qb0}
C {lab_pin.sym} 860 1050 0 0 {name=l179 lab=pull_qb0}
C {lab_pin.sym} 860 1020 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1240 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1210 0 0 {name=l181 lab=pull_qb0}
C {lab_pin.sym} 820 1240 0 0 {name=l182 lab=pckb}
C {lab_pin.sym} 860 1270 0 0 {name=l183 lab=qb}
C {lab_pin.sym} 860 1240 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1020 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 990 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1080 1020 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1120 1050 0 0 {name=l187 lab=load_qb_fix}
C {lab_pin.sym} 1120 1020 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1240 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1210 0 0 {name=l189 lab=load_qb_fix}
C {lab_pin.sym} 1080 1240 0 0 {name=l190 lab=pckb}
C {lab_pin.sym} 1120 1270 0 0 {name=l191 lab=qb}
C {lab_pin.sym} 1120 1240 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 -300 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 0 {name=l900 lab=ckb}
C {lab_pin.sym} 2100 -270 0 0 {name=l901 lab=pckb}
T {about 600 fF against 85 fF of load gates, so 88% of the clock reaches them} 2140 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -100 0 0 {name=R3 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -130 0 0 {name=l902 lab=pbias}
C {lab_pin.sym} 2100 -70 0 0 {name=l903 lab=pckb}
T {16 kohm, 9 ns with C3, far below the clock} 2140 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -330 0 0 {name=l904 lab=ck}
C {lab_pin.sym} 2500 -270 0 0 {name=l905 lab=pck}
T {97 fF against 20 fF of M1/M4 gates} 2540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 -100 0 0 {name=R4 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -130 0 0 {name=l906 lab=pbias}
C {lab_pin.sym} 2500 -70 0 0 {name=l907 lab=pck}
T {load gates AC-coupled, so the oscillator's common mode never sets their on-resistance} 2100 -420 0 0 0.2 0.2 {}
