v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -2500 -980 0 0 {name=p1 lab=d}
N -2500 -980 -2440 -980 {lab=d}
C {lab_pin.sym} -2440 -980 2 0 {name=l1 lab=d}
C {ipin.sym} -2500 -950 0 0 {name=p2 lab=db}
N -2500 -950 -2440 -950 {lab=db}
C {lab_pin.sym} -2440 -950 2 0 {name=l2 lab=db}
C {opin.sym} 1760 -320 0 0 {name=p3 lab=q}
C {opin.sym} -2000 -320 2 0 {name=p4 lab=qb}
C {ipin.sym} -2500 -860 0 0 {name=p5 lab=ck}
N -2500 -860 -2440 -860 {lab=ck}
C {lab_pin.sym} -2440 -860 2 0 {name=l3 lab=ck}
C {ipin.sym} -2500 -830 0 0 {name=p6 lab=ckb}
N -2500 -830 -2440 -830 {lab=ckb}
C {lab_pin.sym} -2440 -830 2 0 {name=l4 lab=ckb}
C {ipin.sym} -2500 -800 0 0 {name=p7 lab=vbias}
N -2500 -800 -2440 -800 {lab=vbias}
C {lab_pin.sym} -2440 -800 2 0 {name=l5 lab=vbias}
C {ipin.sym} -2500 -770 0 0 {name=p8 lab=pbias}
N -2500 -770 -2440 -770 {lab=pbias}
C {lab_pin.sym} -2440 -770 2 0 {name=l6 lab=pbias}
C {ipin.sym} -2500 -740 0 0 {name=p9 lab=trim5}
N -2500 -740 -2440 -740 {lab=trim5}
C {lab_pin.sym} -2440 -740 2 0 {name=l7 lab=trim5}
C {ipin.sym} -2500 -710 0 0 {name=p10 lab=trim4}
N -2500 -710 -2440 -710 {lab=trim4}
C {lab_pin.sym} -2440 -710 2 0 {name=l8 lab=trim4}
C {ipin.sym} -2500 -680 0 0 {name=p11 lab=trim3}
N -2500 -680 -2440 -680 {lab=trim3}
C {lab_pin.sym} -2440 -680 2 0 {name=l9 lab=trim3}
C {ipin.sym} -2500 -650 0 0 {name=p12 lab=trim2}
N -2500 -650 -2440 -650 {lab=trim2}
C {lab_pin.sym} -2440 -650 2 0 {name=l10 lab=trim2}
C {ipin.sym} -2500 -620 0 0 {name=p13 lab=trim1}
N -2500 -620 -2440 -620 {lab=trim1}
C {lab_pin.sym} -2440 -620 2 0 {name=l11 lab=trim1}
C {ipin.sym} -2500 -590 0 0 {name=p14 lab=trim0}
N -2500 -590 -2440 -590 {lab=trim0}
C {lab_pin.sym} -2440 -590 2 0 {name=l12 lab=trim0}
C {ipin.sym} -2500 -560 0 0 {name=p15 lab=trim_fix}
N -2500 -560 -2440 -560 {lab=trim_fix}
C {lab_pin.sym} -2440 -560 2 0 {name=l13 lab=trim_fix}
C {ipin.sym} -2500 -530 0 0 {name=p16 lab=load_q4}
N -2500 -530 -2440 -530 {lab=load_q4}
C {lab_pin.sym} -2440 -530 2 0 {name=l14 lab=load_q4}
C {ipin.sym} -2500 -500 0 0 {name=p17 lab=load_q3}
N -2500 -500 -2440 -500 {lab=load_q3}
C {lab_pin.sym} -2440 -500 2 0 {name=l15 lab=load_q3}
C {ipin.sym} -2500 -470 0 0 {name=p18 lab=load_q2}
N -2500 -470 -2440 -470 {lab=load_q2}
C {lab_pin.sym} -2440 -470 2 0 {name=l16 lab=load_q2}
C {ipin.sym} -2500 -440 0 0 {name=p19 lab=load_q1}
N -2500 -440 -2440 -440 {lab=load_q1}
C {lab_pin.sym} -2440 -440 2 0 {name=l17 lab=load_q1}
C {ipin.sym} -2500 -410 0 0 {name=p20 lab=load_q0}
N -2500 -410 -2440 -410 {lab=load_q0}
C {lab_pin.sym} -2440 -410 2 0 {name=l18 lab=load_q0}
C {ipin.sym} -2500 -380 0 0 {name=p21 lab=load_qb4}
N -2500 -380 -2440 -380 {lab=load_qb4}
C {lab_pin.sym} -2440 -380 2 0 {name=l19 lab=load_qb4}
C {ipin.sym} -2500 -350 0 0 {name=p22 lab=load_qb3}
N -2500 -350 -2440 -350 {lab=load_qb3}
C {lab_pin.sym} -2440 -350 2 0 {name=l20 lab=load_qb3}
C {ipin.sym} -2500 -320 0 0 {name=p23 lab=load_qb2}
N -2500 -320 -2440 -320 {lab=load_qb2}
C {lab_pin.sym} -2440 -320 2 0 {name=l21 lab=load_qb2}
C {ipin.sym} -2500 -290 0 0 {name=p24 lab=load_qb1}
N -2500 -290 -2440 -290 {lab=load_qb1}
C {lab_pin.sym} -2440 -290 2 0 {name=l22 lab=load_qb1}
C {ipin.sym} -2500 -260 0 0 {name=p25 lab=load_qb0}
N -2500 -260 -2440 -260 {lab=load_qb0}
C {lab_pin.sym} -2440 -260 2 0 {name=l23 lab=load_qb0}
C {iopin.sym} -2500 -230 0 0 {name=p26 lab=vdd}
N -2500 -230 -2440 -230 {lab=vdd}
C {lab_pin.sym} -2440 -230 2 0 {name=l24 lab=vdd}
C {iopin.sym} -2500 -200 0 0 {name=p27 lab=vss}
N -2500 -200 -2440 -200 {lab=vss}
C {lab_pin.sym} -2440 -200 2 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -400 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -400 0 0 {name=M1 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -400 0 1 {name=M4 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 1 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N -440 -400 -440 -430 {lab=vdd}
N -440 -430 -440 -450 {lab=vdd}
C {lab_pin.sym} -440 -450 0 0 {name=l26 lab=vdd}
N -200 -400 -200 -430 {lab=vdd}
N -200 -430 -200 -450 {lab=vdd}
C {lab_pin.sym} -200 -450 0 0 {name=l27 lab=vdd}
N 200 -400 200 -430 {lab=vdd}
N 200 -430 200 -450 {lab=vdd}
C {lab_pin.sym} 200 -450 2 0 {name=l28 lab=vdd}
N 440 -400 440 -430 {lab=vdd}
N 440 -430 440 -450 {lab=vdd}
C {lab_pin.sym} 440 -450 2 0 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -180 0 0 {name=M7 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -180 0 1 {name=M5 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -180 0 0 {name=M6 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -180 0 1 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 -180 -320 -180 {lab=vss}
N -320 -180 -200 -180 {lab=vss}
C {lab_pin.sym} -320 -180 0 0 {name=l30 lab=vss}
N 200 -180 320 -180 {lab=vss}
N 320 -180 440 -180 {lab=vss}
C {lab_pin.sym} 320 -180 2 0 {name=l31 lab=vss}
N -440 -370 -440 -320 {lab=qb}
N -440 -320 -440 -210 {lab=qb}
N -200 -370 -200 -320 {lab=qb}
N -200 -320 -200 -245 {lab=qb}
N -200 -245 -200 -210 {lab=qb}
N -440 -320 -200 -320 {lab=qb}
N 440 -370 440 -320 {lab=q}
N 440 -320 440 -210 {lab=q}
N 200 -370 200 -320 {lab=q}
N 200 -320 200 -265 {lab=q}
N 200 -265 200 -210 {lab=q}
N 200 -320 440 -320 {lab=q}
N -160 -180 -160 -265 {lab=q}
N -160 -265 200 -265 {lab=q}
N 160 -180 160 -245 {lab=qb}
N 160 -245 -200 -245 {lab=qb}
N -480 -180 -560 -180 {lab=d}
C {lab_pin.sym} -560 -180 0 0 {name=l32 lab=d}
N 480 -180 560 -180 {lab=db}
C {lab_pin.sym} 560 -180 2 0 {name=l33 lab=db}
N -440 -150 -440 -100 {lab=tail}
N -440 -100 0 -100 {lab=tail}
N 0 -100 440 -100 {lab=tail}
N 440 -100 440 -150 {lab=tail}
C {lab_wire.sym} -300 -100 0 0 {name=w34 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=M9 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -70 0 -40 {lab=vss}
N 0 -40 0 -20 {lab=vss}
C {lab_pin.sym} 0 -20 2 0 {name=l35 lab=vss}
N -40 -70 -40 0 {lab=gate_track}
N -40 0 -40 30 {lab=gate_track}
C {sg13g2_pr/cap_cmim.sym} -40 60 0 0 {name=C1 model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 90 0 0 {name=l36 lab=ck}
C {sg13g2_pr/rppd.sym} -160 60 0 1 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
N -160 30 -160 0 {lab=gate_track}
N -160 0 -40 0 {lab=gate_track}
C {lab_pin.sym} -160 90 0 0 {name=l37 lab=vbias}
C {lab_wire.sym} -100 0 0 0 {name=w38 sig_type=std_logic lab=gate_track}
N -200 -150 -200 -125 {lab=regen}
N -200 -125 200 -125 {lab=regen}
N 200 -125 200 -150 {lab=regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -70 0 0 {name=M10 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -70 640 -40 {lab=vss}
N 640 -40 640 -20 {lab=vss}
C {lab_pin.sym} 640 -20 2 0 {name=l39 lab=vss}
N 200 -125 640 -125 {lab=regen}
N 640 -125 840 -125 {lab=regen}
N 840 -125 1040 -125 {lab=regen}
N 1040 -125 1240 -125 {lab=regen}
N 1240 -125 1440 -125 {lab=regen}
N 1440 -125 1640 -125 {lab=regen}
N 1640 -125 1840 -125 {lab=regen}
N 1840 -125 2040 -125 {lab=regen}
N 640 -125 640 -100 {lab=regen}
C {lab_wire.sym} 300 -125 0 0 {name=w40 sig_type=std_logic lab=regen}
C {sg13g2_pr/cap_cmim.sym} 560 60 0 0 {name=C2 model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 90 0 0 {name=l41 lab=ckb}
N 560 0 560 30 {lab=gate_regen}
C {sg13g2_pr/rppd.sym} 2220 60 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 90 0 0 {name=l42 lab=vbias}
N 560 0 600 0 {lab=gate_regen}
N 600 0 800 0 {lab=gate_regen}
N 800 0 1000 0 {lab=gate_regen}
N 1000 0 1200 0 {lab=gate_regen}
N 1200 0 1400 0 {lab=gate_regen}
N 1400 0 1600 0 {lab=gate_regen}
N 1600 0 1800 0 {lab=gate_regen}
N 1800 0 2000 0 {lab=gate_regen}
N 2000 0 2220 0 {lab=gate_regen}
N 2220 0 2220 30 {lab=gate_regen}
N 600 -70 600 0 {lab=gate_regen}
C {lab_wire.sym} 580 0 0 0 {name=w43 sig_type=std_logic lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -70 0 0 {name=M20 l=1.0u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 50 0 0 {name=M21 l=0.13u w=9.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -100 840 -125 {lab=regen}
N 800 -70 800 0 {lab=gate_regen}
N 840 -40 840 20 {lab=leg5}
C {lab_wire.sym} 840 14 0 0 {name=w44 sig_type=std_logic lab=leg5}
N 840 -70 930 -70 {lab=vss}
C {lab_pin.sym} 930 -70 2 0 {name=l45 lab=vss}
N 840 50 840 80 {lab=vss}
N 840 80 840 100 {lab=vss}
C {lab_pin.sym} 840 100 2 0 {name=l46 lab=vss}
C {lab_pin.sym} 800 50 0 0 {name=l47 lab=trim5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -70 0 0 {name=M22 l=1.0u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 50 0 0 {name=M23 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1040 -100 1040 -125 {lab=regen}
N 1000 -70 1000 0 {lab=gate_regen}
N 1040 -40 1040 20 {lab=leg4}
C {lab_wire.sym} 1040 14 0 0 {name=w48 sig_type=std_logic lab=leg4}
N 1040 -70 1130 -70 {lab=vss}
C {lab_pin.sym} 1130 -70 2 0 {name=l49 lab=vss}
N 1040 50 1040 80 {lab=vss}
N 1040 80 1040 100 {lab=vss}
C {lab_pin.sym} 1040 100 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 1000 50 0 0 {name=l51 lab=trim4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -70 0 0 {name=M24 l=1.0u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 50 0 0 {name=M25 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -100 1240 -125 {lab=regen}
N 1200 -70 1200 0 {lab=gate_regen}
N 1240 -40 1240 20 {lab=leg3}
C {lab_wire.sym} 1240 14 0 0 {name=w52 sig_type=std_logic lab=leg3}
N 1240 -70 1330 -70 {lab=vss}
C {lab_pin.sym} 1330 -70 2 0 {name=l53 lab=vss}
N 1240 50 1240 80 {lab=vss}
N 1240 80 1240 100 {lab=vss}
C {lab_pin.sym} 1240 100 2 0 {name=l54 lab=vss}
C {lab_pin.sym} 1200 50 0 0 {name=l55 lab=trim3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -70 0 0 {name=M26 l=1.0u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 50 0 0 {name=M27 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1440 -100 1440 -125 {lab=regen}
N 1400 -70 1400 0 {lab=gate_regen}
N 1440 -40 1440 20 {lab=leg2}
C {lab_wire.sym} 1440 14 0 0 {name=w56 sig_type=std_logic lab=leg2}
N 1440 -70 1530 -70 {lab=vss}
C {lab_pin.sym} 1530 -70 2 0 {name=l57 lab=vss}
N 1440 50 1440 80 {lab=vss}
N 1440 80 1440 100 {lab=vss}
C {lab_pin.sym} 1440 100 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 1400 50 0 0 {name=l59 lab=trim2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -70 0 0 {name=M28 l=1.0u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 50 0 0 {name=M29 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 -100 1640 -125 {lab=regen}
N 1600 -70 1600 0 {lab=gate_regen}
N 1640 -40 1640 20 {lab=leg1}
C {lab_wire.sym} 1640 14 0 0 {name=w60 sig_type=std_logic lab=leg1}
N 1640 -70 1730 -70 {lab=vss}
C {lab_pin.sym} 1730 -70 2 0 {name=l61 lab=vss}
N 1640 50 1640 80 {lab=vss}
N 1640 80 1640 100 {lab=vss}
C {lab_pin.sym} 1640 100 2 0 {name=l62 lab=vss}
C {lab_pin.sym} 1600 50 0 0 {name=l63 lab=trim1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -70 0 0 {name=M30 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 50 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1840 -100 1840 -125 {lab=regen}
N 1800 -70 1800 0 {lab=gate_regen}
N 1840 -40 1840 20 {lab=leg0}
C {lab_wire.sym} 1840 14 0 0 {name=w64 sig_type=std_logic lab=leg0}
N 1840 -70 1930 -70 {lab=vss}
C {lab_pin.sym} 1930 -70 2 0 {name=l65 lab=vss}
N 1840 50 1840 80 {lab=vss}
N 1840 80 1840 100 {lab=vss}
C {lab_pin.sym} 1840 100 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 1800 50 0 0 {name=l67 lab=trim0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -70 0 0 {name=M32 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 50 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2040 -100 2040 -125 {lab=regen}
N 2000 -70 2000 0 {lab=gate_regen}
N 2040 -40 2040 20 {lab=leg_fix}
C {lab_wire.sym} 2040 14 0 0 {name=w68 sig_type=std_logic lab=leg_fix}
N 2040 -70 2130 -70 {lab=vss}
C {lab_pin.sym} 2130 -70 2 0 {name=l69 lab=vss}
N 2040 50 2040 80 {lab=vss}
N 2040 80 2040 100 {lab=vss}
C {lab_pin.sym} 2040 100 2 0 {name=l70 lab=vss}
C {lab_pin.sym} 2000 50 0 0 {name=l71 lab=trim_fix}
N -240 -400 -240 -500 {lab=phold}
N -240 -500 -140 -500 {lab=phold}
N -140 -500 60 -500 {lab=phold}
N 60 -500 240 -500 {lab=phold}
N 240 -500 240 -400 {lab=phold}
C {sg13g2_pr/cap_cmim.sym} -140 -560 2 1 {name=C4 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
N -140 -530 -140 -500 {lab=phold}
C {lab_pin.sym} -140 -590 0 0 {name=l72 lab=ckb}
C {sg13g2_pr/rppd.sym} 60 -560 2 1 {name=R4 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 -530 60 -500 {lab=phold}
C {lab_pin.sym} 60 -590 0 0 {name=l73 lab=pbias}
C {lab_wire.sym} 150 -500 0 0 {name=w74 sig_type=std_logic lab=phold}
N -480 -400 -480 -500 {lab=pckb}
N 480 -400 480 -500 {lab=pckb}
N -640 -500 -640 -700 {lab=pckb}
N -640 -700 -140 -700 {lab=pckb}
N -140 -700 60 -700 {lab=pckb}
N 60 -700 640 -700 {lab=pckb}
N 640 -700 640 -500 {lab=pckb}
C {sg13g2_pr/cap_cmim.sym} -140 -760 2 1 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N -140 -730 -140 -700 {lab=pckb}
C {lab_pin.sym} -140 -790 0 0 {name=l75 lab=ckb}
C {sg13g2_pr/rppd.sym} 60 -760 2 1 {name=R3 w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 60 -730 60 -700 {lab=pckb}
C {lab_pin.sym} 60 -790 0 0 {name=l76 lab=pbias}
C {lab_wire.sym} 300 -700 0 0 {name=w77 sig_type=std_logic lab=pckb}
N -480 -500 -640 -500 {lab=pckb}
N -640 -500 -860 -500 {lab=pckb}
N -860 -500 -1060 -500 {lab=pckb}
N -1060 -500 -1260 -500 {lab=pckb}
N -1260 -500 -1460 -500 {lab=pckb}
N -1460 -500 -1660 -500 {lab=pckb}
N -1660 -500 -1860 -500 {lab=pckb}
N -440 -320 -820 -320 {lab=qb}
N -820 -320 -1020 -320 {lab=qb}
N -1020 -320 -1220 -320 {lab=qb}
N -1220 -320 -1420 -320 {lab=qb}
N -1420 -320 -1620 -320 {lab=qb}
N -1620 -320 -1820 -320 {lab=qb}
N -1820 -320 -2000 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -640 0 0 {name=M50 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -540 0 0 {name=M51 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 -640 -820 -670 {lab=vdd}
N -820 -670 -820 -690 {lab=vdd}
C {lab_pin.sym} -820 -690 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} -860 -640 0 0 {name=l79 lab=load_qb4}
N -820 -610 -820 -570 {lab=pull_qb4}
C {lab_wire.sym} -820 -590 0 0 {name=w80 sig_type=std_logic lab=pull_qb4}
N -820 -540 -725 -540 {lab=vdd}
C {lab_pin.sym} -725 -540 2 0 {name=l81 lab=vdd}
N -860 -540 -860 -500 {lab=pckb}
N -820 -510 -820 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -640 0 0 {name=M52 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -540 0 0 {name=M53 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1020 -640 -1020 -670 {lab=vdd}
N -1020 -670 -1020 -690 {lab=vdd}
C {lab_pin.sym} -1020 -690 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -1060 -640 0 0 {name=l83 lab=load_qb3}
N -1020 -610 -1020 -570 {lab=pull_qb3}
C {lab_wire.sym} -1020 -590 0 0 {name=w84 sig_type=std_logic lab=pull_qb3}
N -1020 -540 -925 -540 {lab=vdd}
C {lab_pin.sym} -925 -540 2 0 {name=l85 lab=vdd}
N -1060 -540 -1060 -500 {lab=pckb}
N -1020 -510 -1020 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -640 0 0 {name=M54 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -540 0 0 {name=M55 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1220 -640 -1220 -670 {lab=vdd}
N -1220 -670 -1220 -690 {lab=vdd}
C {lab_pin.sym} -1220 -690 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} -1260 -640 0 0 {name=l87 lab=load_qb2}
N -1220 -610 -1220 -570 {lab=pull_qb2}
C {lab_wire.sym} -1220 -590 0 0 {name=w88 sig_type=std_logic lab=pull_qb2}
N -1220 -540 -1125 -540 {lab=vdd}
C {lab_pin.sym} -1125 -540 2 0 {name=l89 lab=vdd}
N -1260 -540 -1260 -500 {lab=pckb}
N -1220 -510 -1220 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -640 0 0 {name=M56 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 -540 0 0 {name=M57 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1420 -640 -1420 -670 {lab=vdd}
N -1420 -670 -1420 -690 {lab=vdd}
C {lab_pin.sym} -1420 -690 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -1460 -640 0 0 {name=l91 lab=load_qb1}
N -1420 -610 -1420 -570 {lab=pull_qb1}
C {lab_wire.sym} -1420 -590 0 0 {name=w92 sig_type=std_logic lab=pull_qb1}
N -1420 -540 -1325 -540 {lab=vdd}
C {lab_pin.sym} -1325 -540 2 0 {name=l93 lab=vdd}
N -1460 -540 -1460 -500 {lab=pckb}
N -1420 -510 -1420 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 -640 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 -540 0 0 {name=M59 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1620 -640 -1620 -670 {lab=vdd}
N -1620 -670 -1620 -690 {lab=vdd}
C {lab_pin.sym} -1620 -690 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -1660 -640 0 0 {name=l95 lab=load_qb0}
N -1620 -610 -1620 -570 {lab=pull_qb0}
C {lab_wire.sym} -1620 -590 0 0 {name=w96 sig_type=std_logic lab=pull_qb0}
N -1620 -540 -1525 -540 {lab=vdd}
C {lab_pin.sym} -1525 -540 2 0 {name=l97 lab=vdd}
N -1660 -540 -1660 -500 {lab=pckb}
N -1620 -510 -1620 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -640 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1840 -540 0 0 {name=M61 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1820 -640 -1820 -670 {lab=vdd}
N -1820 -670 -1820 -690 {lab=vdd}
C {lab_pin.sym} -1820 -690 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} -1860 -640 0 0 {name=l99 lab=vss}
N -1820 -610 -1820 -570 {lab=load_qb_fix}
C {lab_wire.sym} -1820 -590 0 0 {name=w100 sig_type=std_logic lab=load_qb_fix}
N -1820 -540 -1725 -540 {lab=vdd}
C {lab_pin.sym} -1725 -540 2 0 {name=l101 lab=vdd}
N -1860 -540 -1860 -500 {lab=pckb}
N -1820 -510 -1820 -320 {lab=qb}
N 480 -500 640 -500 {lab=pckb}
N 640 -500 880 -500 {lab=pckb}
N 880 -500 1080 -500 {lab=pckb}
N 1080 -500 1280 -500 {lab=pckb}
N 1280 -500 1480 -500 {lab=pckb}
N 1480 -500 1680 -500 {lab=pckb}
N 440 -320 840 -320 {lab=q}
N 840 -320 1040 -320 {lab=q}
N 1040 -320 1240 -320 {lab=q}
N 1240 -320 1440 -320 {lab=q}
N 1440 -320 1640 -320 {lab=q}
N 1640 -320 1760 -320 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -640 0 1 {name=M40 l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -540 0 1 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 840 -640 840 -670 {lab=vdd}
N 840 -670 840 -690 {lab=vdd}
C {lab_pin.sym} 840 -690 2 0 {name=l102 lab=vdd}
C {lab_pin.sym} 880 -640 2 0 {name=l103 lab=load_q4}
N 840 -610 840 -570 {lab=pull_q4}
C {lab_wire.sym} 840 -590 0 0 {name=w104 sig_type=std_logic lab=pull_q4}
N 840 -540 745 -540 {lab=vdd}
C {lab_pin.sym} 745 -540 0 0 {name=l105 lab=vdd}
N 880 -540 880 -500 {lab=pckb}
N 840 -510 840 -320 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -640 0 1 {name=M42 l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -540 0 1 {name=M43 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 -640 1040 -670 {lab=vdd}
N 1040 -670 1040 -690 {lab=vdd}
C {lab_pin.sym} 1040 -690 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1080 -640 2 0 {name=l107 lab=load_q3}
N 1040 -610 1040 -570 {lab=pull_q3}
C {lab_wire.sym} 1040 -590 0 0 {name=w108 sig_type=std_logic lab=pull_q3}
N 1040 -540 945 -540 {lab=vdd}
C {lab_pin.sym} 945 -540 0 0 {name=l109 lab=vdd}
N 1080 -540 1080 -500 {lab=pckb}
N 1040 -510 1040 -320 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -640 0 1 {name=M44 l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -540 0 1 {name=M45 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1240 -640 1240 -670 {lab=vdd}
N 1240 -670 1240 -690 {lab=vdd}
C {lab_pin.sym} 1240 -690 2 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1280 -640 2 0 {name=l111 lab=load_q2}
N 1240 -610 1240 -570 {lab=pull_q2}
C {lab_wire.sym} 1240 -590 0 0 {name=w112 sig_type=std_logic lab=pull_q2}
N 1240 -540 1145 -540 {lab=vdd}
C {lab_pin.sym} 1145 -540 0 0 {name=l113 lab=vdd}
N 1280 -540 1280 -500 {lab=pckb}
N 1240 -510 1240 -320 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -640 0 1 {name=M46 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -540 0 1 {name=M47 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1440 -640 1440 -670 {lab=vdd}
N 1440 -670 1440 -690 {lab=vdd}
C {lab_pin.sym} 1440 -690 2 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1480 -640 2 0 {name=l115 lab=load_q1}
N 1440 -610 1440 -570 {lab=pull_q1}
C {lab_wire.sym} 1440 -590 0 0 {name=w116 sig_type=std_logic lab=pull_q1}
N 1440 -540 1345 -540 {lab=vdd}
C {lab_pin.sym} 1345 -540 0 0 {name=l117 lab=vdd}
N 1480 -540 1480 -500 {lab=pckb}
N 1440 -510 1440 -320 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -640 0 1 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -540 0 1 {name=M49 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1640 -640 1640 -670 {lab=vdd}
N 1640 -670 1640 -690 {lab=vdd}
C {lab_pin.sym} 1640 -690 2 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1680 -640 2 0 {name=l119 lab=load_q0}
N 1640 -610 1640 -570 {lab=pull_q0}
C {lab_wire.sym} 1640 -590 0 0 {name=w120 sig_type=std_logic lab=pull_q0}
N 1640 -540 1545 -540 {lab=vdd}
C {lab_pin.sym} 1545 -540 0 0 {name=l121 lab=vdd}
N 1680 -540 1680 -500 {lab=pckb}
N 1640 -510 1640 -320 {lab=q}
T {regenerative pair} -95 -315 0 0 0.4 0.4 {}
T {M5, M6 2.6u: S56 20, the smallest} -140 -228 0 0 0.2 0.2 {}
T {input pair} -790 -250 0 0 0.4 0.4 {}
T {M7, M8 16u: S78 123, above S23} -790 -215 0 0 0.2 0.2 {}
T {with every duty leg on (117)} -790 -199 0 0 0.2 0.2 {}
T {tracking loads} -790 -470 0 0 0.4 0.4 {}
T {M2, M3 12u: R_on,23 under 1/(2 pi f0 C_L),} -790 -435 0 0 0.2 0.2 {}
T {f0 4.45 GHz; S23 92 to 117 with the legs} -790 -419 0 0 0.2 0.2 {}
T {holding loads} -100 -470 0 0 0.4 0.4 {}
T {M1, M4 5u: clocked, weakest while} -100 -440 0 0 0.2 0.2 {}
T {the latch holds, so g_m,56 R_on,14 > 1.2;} -100 -424 0 0 0.2 0.2 {}
T {strong enough to restore the high} -100 -408 0 0 0.2 0.2 {}
T {level at 8.9 GHz, slow-cold} -100 -392 0 0 0.2 0.2 {}
T {holding-gate coupling} -520 -640 0 0 0.4 0.4 {}
T {C4 14 fF puts half the clock on M1, M4} -520 -605 0 0 0.2 0.2 {}
T {R4 15.4 kohm to pbias} -520 -589 0 0 0.2 0.2 {}
T {load-gate coupling} -520 -840 0 0 0.4 0.4 {}
T {C3 603 fF: 0.93 to 0.95 of the clock on the load gates} -520 -805 0 0 0.2 0.2 {}
T {R3 5.98 kohm: the load gates follow the} -520 -789 0 0 0.2 0.2 {}
T {tank common-mode fall at wake-up in ns} -520 -773 0 0 0.2 0.2 {}
T {tracking tail} -420 130 0 0 0.4 0.4 {}
T {M9 18u: S9 138, the largest} -420 165 0 0 0.2 0.2 {}
T {C1 137 fF: tracking gain at 8.9 GHz, 125 C} -420 181 0 0 0.2 0.2 {}
T {R1 15.4 kohm: RC far above the clock period} -420 197 0 0 0.2 0.2 {}
T {regeneration tail} 340 130 0 0 0.4 0.4 {}
T {M10 2.8u: S10 21.5 at code 0, above S56,} 340 165 0 0 0.2 0.2 {}
T {30.5 at code 63, below S14 (38.5)} 340 181 0 0 0.2 0.2 {}
T {C2 183 fF: the legs take less of the clock} 340 197 0 0 0.2 0.2 {}
T {I/Q trim legs on the regeneration tail} 820 130 0 0 0.4 0.4 {}
T {unit 0.15u / 1.0u with a 0.3u switch, S 0.14 a unit} 820 165 0 0 0.2 0.2 {}
T {duty trim legs on qb, fixed unit last} -1760 -800 0 0 0.4 0.4 {}
T {duty trim legs on q} 860 -800 0 0 0.4 0.4 {}
T {unit 0.15u with a 0.3u switch, S 0.77 a unit} 860 -765 0 0 0.2 0.2 {}
