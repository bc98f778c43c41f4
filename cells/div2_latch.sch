v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1900 -700 0 0 {name=p1 lab=d}
N -1900 -700 -1840 -700 {lab=d}
C {lab_pin.sym} -1840 -700 2 0 {name=l2 lab=d}
C {ipin.sym} -1900 -670 0 0 {name=p3 lab=db}
N -1900 -670 -1840 -670 {lab=db}
C {lab_pin.sym} -1840 -670 2 0 {name=l4 lab=db}
C {opin.sym} 640 -220 0 0 {name=p5 lab=q}
C {opin.sym} -240 -220 2 0 {name=p6 lab=qb}
C {ipin.sym} -1900 -580 0 0 {name=p7 lab=ck}
N -1900 -580 -1840 -580 {lab=ck}
C {lab_pin.sym} -1840 -580 2 0 {name=l8 lab=ck}
C {ipin.sym} -1900 -550 0 0 {name=p9 lab=ckb}
N -1900 -550 -1840 -550 {lab=ckb}
C {lab_pin.sym} -1840 -550 2 0 {name=l10 lab=ckb}
C {ipin.sym} -1900 -520 0 0 {name=p11 lab=vbias}
N -1900 -520 -1840 -520 {lab=vbias}
C {lab_pin.sym} -1840 -520 2 0 {name=l12 lab=vbias}
C {ipin.sym} -1900 -490 0 0 {name=p13 lab=pbias}
N -1900 -490 -1840 -490 {lab=pbias}
C {lab_pin.sym} -1840 -490 2 0 {name=l14 lab=pbias}
C {ipin.sym} -1900 -460 0 0 {name=p15 lab=trim5}
N -1900 -460 -1840 -460 {lab=trim5}
C {lab_pin.sym} -1840 -460 2 0 {name=l16 lab=trim5}
C {ipin.sym} -1900 -430 0 0 {name=p17 lab=trim4}
N -1900 -430 -1840 -430 {lab=trim4}
C {lab_pin.sym} -1840 -430 2 0 {name=l18 lab=trim4}
C {ipin.sym} -1900 -400 0 0 {name=p19 lab=trim3}
N -1900 -400 -1840 -400 {lab=trim3}
C {lab_pin.sym} -1840 -400 2 0 {name=l20 lab=trim3}
C {ipin.sym} -1900 -370 0 0 {name=p21 lab=trim2}
N -1900 -370 -1840 -370 {lab=trim2}
C {lab_pin.sym} -1840 -370 2 0 {name=l22 lab=trim2}
C {ipin.sym} -1900 -340 0 0 {name=p23 lab=trim1}
N -1900 -340 -1840 -340 {lab=trim1}
C {lab_pin.sym} -1840 -340 2 0 {name=l24 lab=trim1}
C {ipin.sym} -1900 -310 0 0 {name=p25 lab=trim0}
N -1900 -310 -1840 -310 {lab=trim0}
C {lab_pin.sym} -1840 -310 2 0 {name=l26 lab=trim0}
C {ipin.sym} -1900 -280 0 0 {name=p27 lab=trim_fix}
N -1900 -280 -1840 -280 {lab=trim_fix}
C {lab_pin.sym} -1840 -280 2 0 {name=l28 lab=trim_fix}
C {ipin.sym} -1900 -250 0 0 {name=p29 lab=load_q4}
N -1900 -250 -1840 -250 {lab=load_q4}
C {lab_pin.sym} -1840 -250 2 0 {name=l30 lab=load_q4}
C {ipin.sym} -1900 -220 0 0 {name=p31 lab=load_q3}
N -1900 -220 -1840 -220 {lab=load_q3}
C {lab_pin.sym} -1840 -220 2 0 {name=l32 lab=load_q3}
C {ipin.sym} -1900 -190 0 0 {name=p33 lab=load_q2}
N -1900 -190 -1840 -190 {lab=load_q2}
C {lab_pin.sym} -1840 -190 2 0 {name=l34 lab=load_q2}
C {ipin.sym} -1900 -160 0 0 {name=p35 lab=load_q1}
N -1900 -160 -1840 -160 {lab=load_q1}
C {lab_pin.sym} -1840 -160 2 0 {name=l36 lab=load_q1}
C {ipin.sym} -1900 -130 0 0 {name=p37 lab=load_q0}
N -1900 -130 -1840 -130 {lab=load_q0}
C {lab_pin.sym} -1840 -130 2 0 {name=l38 lab=load_q0}
C {ipin.sym} -1900 -100 0 0 {name=p39 lab=load_qb4}
N -1900 -100 -1840 -100 {lab=load_qb4}
C {lab_pin.sym} -1840 -100 2 0 {name=l40 lab=load_qb4}
C {ipin.sym} -1900 -70 0 0 {name=p41 lab=load_qb3}
N -1900 -70 -1840 -70 {lab=load_qb3}
C {lab_pin.sym} -1840 -70 2 0 {name=l42 lab=load_qb3}
C {ipin.sym} -1900 -40 0 0 {name=p43 lab=load_qb2}
N -1900 -40 -1840 -40 {lab=load_qb2}
C {lab_pin.sym} -1840 -40 2 0 {name=l44 lab=load_qb2}
C {ipin.sym} -1900 -10 0 0 {name=p45 lab=load_qb1}
N -1900 -10 -1840 -10 {lab=load_qb1}
C {lab_pin.sym} -1840 -10 2 0 {name=l46 lab=load_qb1}
C {ipin.sym} -1900 20 0 0 {name=p47 lab=load_qb0}
N -1900 20 -1840 20 {lab=load_qb0}
C {lab_pin.sym} -1840 20 2 0 {name=l48 lab=load_qb0}
C {iopin.sym} -1900 50 0 0 {name=p49 lab=vdd}
N -1900 50 -1840 50 {lab=vdd}
C {lab_pin.sym} -1840 50 2 0 {name=l50 lab=vdd}
C {iopin.sym} -1900 80 0 0 {name=p51 lab=vss}
N -1900 80 -1840 80 {lab=vss}
C {lab_pin.sym} -1840 80 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -300 0 0 {name=M1 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 1 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 1 {name=M4 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -120 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 1 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -120 0 0 {name=M5 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -120 0 1 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M9 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=M10 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -120 -300 2 0 {name=l54 lab=vdd}
C {lab_pin.sym} 0 -330 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 0 -300 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 400 -330 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 400 -300 2 0 {name=l58 lab=vdd}
C {lab_pin.sym} 520 -330 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 520 -300 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 80 -120 2 0 {name=l61 lab=vss}
C {lab_pin.sym} 320 -120 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 0 -120 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 400 -120 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 200 0 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 300 60 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 200 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 300 90 0 0 {name=l68 lab=vss}
N 0 -270 0 -220 {lab=qb}
N 0 -220 0 -210 {lab=qb}
N 0 -210 0 -200 {lab=qb}
N 0 -200 0 -150 {lab=qb}
N -120 -270 -120 -220 {lab=qb}
N -120 -220 0 -220 {lab=qb}
N -240 -220 -120 -220 {lab=qb}
N 400 -270 400 -220 {lab=q}
N 400 -220 400 -200 {lab=q}
N 400 -200 400 -180 {lab=q}
N 400 -180 400 -150 {lab=q}
N 520 -270 520 -220 {lab=q}
N 520 -220 400 -220 {lab=q}
N 640 -220 520 -220 {lab=q}
N 0 -200 80 -200 {lab=qb}
N 80 -200 80 -150 {lab=qb}
N 40 -120 40 -180 {lab=q}
N 40 -180 400 -180 {lab=q}
N 360 -120 360 -210 {lab=qb}
N 360 -210 0 -210 {lab=qb}
N 320 -150 320 -200 {lab=q}
N 320 -200 400 -200 {lab=q}
N -40 -120 -100 -120 {}
C {lab_pin.sym} -100 -120 2 0 {name=l69 lab=d}
N 440 -120 500 -120 {}
C {lab_pin.sym} 500 -120 0 0 {name=l70 lab=db}
N 0 -90 0 -60 {lab=tail}
N 0 -60 200 -60 {lab=tail}
N 400 -90 400 -60 {lab=tail}
N 400 -60 200 -60 {lab=tail}
N 200 -60 200 -30 {lab=tail}
N 80 -90 80 -75 {lab=regen}
N 80 -75 300 -75 {lab=regen}
N 320 -90 320 -75 {lab=regen}
N 320 -75 300 -75 {lab=regen}
N 300 -75 300 0 {lab=regen}
N 300 0 300 30 {lab=regen}
N 160 0 120 0 {lab=gate_track}
N 120 0 120 120 {lab=gate_track}
C {sg13g2_pr/cap_cmim.sym} 120 150 0 0 {name=C1 model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 40 150 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 120 40 120 {lab=gate_track}
C {lab_pin.sym} 120 180 0 0 {name=l71 lab=ck}
C {lab_pin.sym} 40 180 0 0 {name=l72 lab=vbias}
N 260 60 240 60 {lab=gate_regen}
N 240 60 240 120 {lab=gate_regen}
C {sg13g2_pr/cap_cmim.sym} 240 150 0 0 {name=C2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 150 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
N 240 120 340 120 {lab=gate_regen}
C {lab_pin.sym} 240 180 0 0 {name=l73 lab=ckb}
C {lab_pin.sym} 340 180 0 0 {name=l74 lab=vbias}
N -40 -300 -40 -400 {lab=pckb}
N 440 -300 440 -400 {lab=pckb}
N -160 -300 -160 -440 {lab=pbias}
N 560 -300 560 -440 {lab=pbias}
C {sg13g2_pr/cap_cmim.sym} -300 -370 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -380 -370 0 0 {name=R3 w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -340 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} -380 -340 0 0 {name=l76 lab=pbias}
N -380 -400 -300 -400 {lab=pckb}
N -300 -400 -40 -400 {lab=pckb}
N -40 -400 440 -400 {lab=pckb}
N -300 -440 -160 -440 {lab=pbias}
C {lab_pin.sym} -300 -440 0 0 {name=l77 lab=pbias}
N -160 -440 560 -440 {lab=pbias}
N 300 0 600 0 {lab=regen}
N 340 120 560 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=M20 l=1.0u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 160 0 0 {name=M21 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 0 600 30 {lab=regen}
N 600 90 600 130 {lab=leg5}
C {lab_wire.sym} 600 90 0 0 {name=w79 sig_type=std_logic lab=leg5}
N 560 60 560 120 {lab=gate_regen}
C {lab_pin.sym} 560 160 2 0 {name=l80 lab=trim5}
C {lab_pin.sym} 600 190 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 600 60 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 600 160 2 0 {name=l83 lab=vss}
N 600 0 740 0 {lab=regen}
N 560 120 700 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=M22 l=1.0u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=M23 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 740 0 740 30 {lab=regen}
N 740 90 740 130 {lab=leg4}
C {lab_wire.sym} 740 90 0 0 {name=w84 sig_type=std_logic lab=leg4}
N 700 60 700 120 {lab=gate_regen}
C {lab_pin.sym} 700 160 2 0 {name=l85 lab=trim4}
C {lab_pin.sym} 740 190 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 740 60 2 0 {name=l87 lab=vss}
C {lab_pin.sym} 740 160 2 0 {name=l88 lab=vss}
N 740 0 880 0 {lab=regen}
N 700 120 840 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 60 0 0 {name=M24 l=1.0u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 160 0 0 {name=M25 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 0 880 30 {lab=regen}
N 880 90 880 130 {lab=leg3}
C {lab_wire.sym} 880 90 0 0 {name=w89 sig_type=std_logic lab=leg3}
N 840 60 840 120 {lab=gate_regen}
C {lab_pin.sym} 840 160 2 0 {name=l90 lab=trim3}
C {lab_pin.sym} 880 190 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 880 60 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 880 160 2 0 {name=l93 lab=vss}
N 880 0 1020 0 {lab=regen}
N 840 120 980 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M26 l=1.0u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M27 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 0 1020 30 {lab=regen}
N 1020 90 1020 130 {lab=leg2}
C {lab_wire.sym} 1020 90 0 0 {name=w94 sig_type=std_logic lab=leg2}
N 980 60 980 120 {lab=gate_regen}
C {lab_pin.sym} 980 160 2 0 {name=l95 lab=trim2}
C {lab_pin.sym} 1020 190 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1020 60 2 0 {name=l97 lab=vss}
C {lab_pin.sym} 1020 160 2 0 {name=l98 lab=vss}
N 1020 0 1160 0 {lab=regen}
N 980 120 1120 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 60 0 0 {name=M28 l=1.0u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 160 0 0 {name=M29 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 0 1160 30 {lab=regen}
N 1160 90 1160 130 {lab=leg1}
C {lab_wire.sym} 1160 90 0 0 {name=w99 sig_type=std_logic lab=leg1}
N 1120 60 1120 120 {lab=gate_regen}
C {lab_pin.sym} 1120 160 2 0 {name=l100 lab=trim1}
C {lab_pin.sym} 1160 190 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1160 60 2 0 {name=l102 lab=vss}
C {lab_pin.sym} 1160 160 2 0 {name=l103 lab=vss}
N 1160 0 1300 0 {lab=regen}
N 1120 120 1260 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=M30 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 160 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 0 1300 30 {lab=regen}
N 1300 90 1300 130 {lab=leg0}
C {lab_wire.sym} 1300 90 0 0 {name=w104 sig_type=std_logic lab=leg0}
N 1260 60 1260 120 {lab=gate_regen}
C {lab_pin.sym} 1260 160 2 0 {name=l105 lab=trim0}
C {lab_pin.sym} 1300 190 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1300 60 2 0 {name=l107 lab=vss}
C {lab_pin.sym} 1300 160 2 0 {name=l108 lab=vss}
N 1300 0 1440 0 {lab=regen}
N 1260 120 1400 120 {lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 60 0 0 {name=M32 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 160 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 0 1440 30 {lab=regen}
N 1440 90 1440 130 {lab=leg_fix}
C {lab_wire.sym} 1440 90 0 0 {name=w109 sig_type=std_logic lab=leg_fix}
N 1400 60 1400 120 {lab=gate_regen}
C {lab_pin.sym} 1400 160 2 0 {name=l110 lab=trim_fix}
C {lab_pin.sym} 1440 190 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1440 60 2 0 {name=l112 lab=vss}
C {lab_pin.sym} 1440 160 2 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 0 {name=M40 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -490 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 720 -460 2 0 {name=l115 lab=vdd}
C {lab_pin.sym} 720 -360 2 0 {name=l116 lab=vdd}
C {lab_pin.sym} 680 -460 2 0 {name=l117 lab=load_q4}
N 720 -430 720 -390 {lab=pull_q4}
C {lab_wire.sym} 720 -430 0 0 {name=w118 sig_type=std_logic lab=pull_q4}
N 720 -330 720 -220 {lab=q}
N 640 -220 720 -220 {lab=q}
N 680 -360 680 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -460 0 0 {name=M42 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -360 0 0 {name=M43 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -490 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 860 -460 2 0 {name=l120 lab=vdd}
C {lab_pin.sym} 860 -360 2 0 {name=l121 lab=vdd}
C {lab_pin.sym} 820 -460 2 0 {name=l122 lab=load_q3}
N 860 -430 860 -390 {lab=pull_q3}
C {lab_wire.sym} 860 -430 0 0 {name=w123 sig_type=std_logic lab=pull_q3}
N 860 -330 860 -220 {lab=q}
N 720 -220 860 -220 {lab=q}
N 820 -360 820 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=M44 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -360 0 0 {name=M45 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -490 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 1000 -460 2 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1000 -360 2 0 {name=l126 lab=vdd}
C {lab_pin.sym} 960 -460 2 0 {name=l127 lab=load_q2}
N 1000 -430 1000 -390 {lab=pull_q2}
C {lab_wire.sym} 1000 -430 0 0 {name=w128 sig_type=std_logic lab=pull_q2}
N 1000 -330 1000 -220 {lab=q}
N 860 -220 1000 -220 {lab=q}
N 960 -360 960 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -460 0 0 {name=M46 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -360 0 0 {name=M47 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -490 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1140 -460 2 0 {name=l130 lab=vdd}
C {lab_pin.sym} 1140 -360 2 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1100 -460 2 0 {name=l132 lab=load_q1}
N 1140 -430 1140 -390 {lab=pull_q1}
C {lab_wire.sym} 1140 -430 0 0 {name=w133 sig_type=std_logic lab=pull_q1}
N 1140 -330 1140 -220 {lab=q}
N 1000 -220 1140 -220 {lab=q}
N 1100 -360 1100 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -460 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -360 0 0 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -490 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1280 -460 2 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1280 -360 2 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1240 -460 2 0 {name=l137 lab=load_q0}
N 1280 -430 1280 -390 {lab=pull_q0}
C {lab_wire.sym} 1280 -430 0 0 {name=w138 sig_type=std_logic lab=pull_q0}
N 1280 -330 1280 -220 {lab=q}
N 1140 -220 1280 -220 {lab=q}
N 1240 -360 1240 -400 {lab=pckb}
N 440 -400 680 -400 {lab=pckb}
N 680 -400 820 -400 {lab=pckb}
N 820 -400 960 -400 {lab=pckb}
N 960 -400 1100 -400 {lab=pckb}
N 1100 -400 1240 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -460 0 0 {name=M50 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -360 0 0 {name=M51 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -490 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} -560 -460 2 0 {name=l140 lab=vdd}
C {lab_pin.sym} -560 -360 2 0 {name=l141 lab=vdd}
C {lab_pin.sym} -600 -460 2 0 {name=l142 lab=load_qb4}
N -560 -430 -560 -390 {lab=pull_qb4}
C {lab_wire.sym} -560 -430 0 0 {name=w143 sig_type=std_logic lab=pull_qb4}
N -560 -330 -560 -220 {lab=qb}
N -240 -220 -560 -220 {lab=qb}
N -600 -360 -600 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -460 0 0 {name=M52 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -360 0 0 {name=M53 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 -490 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} -700 -460 2 0 {name=l145 lab=vdd}
C {lab_pin.sym} -700 -360 2 0 {name=l146 lab=vdd}
C {lab_pin.sym} -740 -460 2 0 {name=l147 lab=load_qb3}
N -700 -430 -700 -390 {lab=pull_qb3}
C {lab_wire.sym} -700 -430 0 0 {name=w148 sig_type=std_logic lab=pull_qb3}
N -700 -330 -700 -220 {lab=qb}
N -560 -220 -700 -220 {lab=qb}
N -740 -360 -740 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -460 0 0 {name=M54 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -360 0 0 {name=M55 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -840 -490 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -840 -460 2 0 {name=l150 lab=vdd}
C {lab_pin.sym} -840 -360 2 0 {name=l151 lab=vdd}
C {lab_pin.sym} -880 -460 2 0 {name=l152 lab=load_qb2}
N -840 -430 -840 -390 {lab=pull_qb2}
C {lab_wire.sym} -840 -430 0 0 {name=w153 sig_type=std_logic lab=pull_qb2}
N -840 -330 -840 -220 {lab=qb}
N -700 -220 -840 -220 {lab=qb}
N -880 -360 -880 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -460 0 0 {name=M56 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -360 0 0 {name=M57 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -490 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -980 -460 2 0 {name=l155 lab=vdd}
C {lab_pin.sym} -980 -360 2 0 {name=l156 lab=vdd}
C {lab_pin.sym} -1020 -460 2 0 {name=l157 lab=load_qb1}
N -980 -430 -980 -390 {lab=pull_qb1}
C {lab_wire.sym} -980 -430 0 0 {name=w158 sig_type=std_logic lab=pull_qb1}
N -980 -330 -980 -220 {lab=qb}
N -840 -220 -980 -220 {lab=qb}
N -1020 -360 -1020 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -460 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1140 -360 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -490 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -1120 -460 2 0 {name=l160 lab=vdd}
C {lab_pin.sym} -1120 -360 2 0 {name=l161 lab=vdd}
C {lab_pin.sym} -1160 -460 2 0 {name=l162 lab=load_qb0}
N -1120 -430 -1120 -390 {lab=pull_qb0}
C {lab_wire.sym} -1120 -430 0 0 {name=w163 sig_type=std_logic lab=pull_qb0}
N -1120 -330 -1120 -220 {lab=qb}
N -980 -220 -1120 -220 {lab=qb}
N -1160 -360 -1160 -400 {lab=pckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -460 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1280 -360 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1260 -490 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} -1260 -460 2 0 {name=l165 lab=vdd}
C {lab_pin.sym} -1260 -360 2 0 {name=l166 lab=vdd}
C {lab_pin.sym} -1300 -460 2 0 {name=l167 lab=vss}
N -1260 -430 -1260 -390 {lab=load_qb_fix}
C {lab_wire.sym} -1260 -430 0 0 {name=w168 sig_type=std_logic lab=load_qb_fix}
N -1260 -330 -1260 -220 {lab=qb}
N -1120 -220 -1260 -220 {lab=qb}
N -1300 -360 -1300 -400 {lab=pckb}
N -380 -400 -600 -400 {lab=pckb}
N -600 -400 -740 -400 {lab=pckb}
N -740 -400 -880 -400 {lab=pckb}
N -880 -400 -1020 -400 {lab=pckb}
N -1020 -400 -1160 -400 {lab=pckb}
N -1160 -400 -1300 -400 {lab=pckb}
C {lab_wire.sym} 200 -60 0 0 {name=w169 sig_type=std_logic lab=tail}
C {lab_wire.sym} 300 -75 0 0 {name=w170 sig_type=std_logic lab=regen}
C {lab_wire.sym} 120 120 0 0 {name=w171 sig_type=std_logic lab=gate_track}
C {lab_wire.sym} 240 120 0 0 {name=w172 sig_type=std_logic lab=gate_regen}
C {lab_wire.sym} -40 -400 0 0 {name=w173 sig_type=std_logic lab=pckb}
T {M7, M8 16u: S78 123 above S23} -260 -80 0 0 0.18 0.18 {}
T {with every duty leg on (117)} -260 -64 0 0 0.18 0.18 {}
T {M9 18u: S9 138, the largest} -60 20 0 0 0.18 0.18 {}
T {tracking tail} -60 36 0 0 0.18 0.18 {}
T {M2, M3 12u: R_on,23 under 1/(2 pi f0 C_L)} -20 -350 0 0 0.18 0.18 {}
T {M1, M4 6u on pbias, no clock:} -330 -200 0 0 0.18 0.18 {}
T {R_on,14 high while latching,} -330 -184 0 0 0.18 0.18 {}
T {S14 46 above S10 at code 63 (30.5),} -330 -168 0 0 0.18 0.18 {}
T {high level restored at slow-cold 8.9 GHz} -330 -152 0 0 0.18 0.18 {}
T {M5, M6 2.6u: S56 20, the smallest} 100 -160 0 0 0.18 0.18 {}
T {M10 2.8u: S10 21.5 at code 0, above S56} 320 90 0 0 0.18 0.18 {}
T {C1 137 fF: tracking gain at 8.9 GHz, 125 C} 140 190 0 0 0.18 0.18 {}
T {C2 180 fF: the legs' gates take less of the clock} 260 200 0 0 0.18 0.18 {}
T {C3 600 fF against 85 fF of load gates} -300 -300 0 0 0.18 0.18 {}
T {R1, R2 16 kohm: RC far above the clock period} -430 -280 0 0 0.18 0.18 {}
T {R3 3 kohm: the load gates recover in a few ns from} -430 -264 0 0 0.18 0.18 {}
T {the tank's common-mode fall at wake-up; 2 kohm} -430 -248 0 0 0.18 0.18 {}
T {loaded the tank too much at fast-hot-low} -430 -232 0 0 0.18 0.18 {}
T {unit 0.15u/1.0u with a 0.3u switch, S 0.14 a unit} 560 260 0 0 0.18 0.18 {}
T {unit 0.15u with a 0.3u switch, S 0.77 a unit} 700 -600 0 0 0.18 0.18 {}
T {input pair} -200 -30 0 0 0.4 0.4 {}
T {coupling of the load gates} -470 -530 0 0 0.4 0.4 {}
T {tracking loads M2, M3} 130 -305 0 0 0.3 0.3 {}
T {holding loads M1, M4} -300 -470 0 0 0.3 0.3 {}
T {regenerative pair} 60 -260 0 0 0.4 0.4 {}
T {tail coupling} 20 220 0 0 0.4 0.4 {}
T {I/Q trim legs on the regeneration tail} 560 240 0 0 0.4 0.4 {}
T {duty trim legs on q} 700 -620 0 0 0.4 0.4 {}
T {duty trim legs on qb, fixed unit last} -1300 -620 0 0 0.4 0.4 {}
