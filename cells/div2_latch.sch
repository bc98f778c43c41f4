v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=d}
C {ipin.sym} 560 -200 0 1 {name=p2 lab=db}
C {opin.sym} 2540 -320 0 0 {name=p3 lab=q}
C {opin.sym} -2540 -320 0 1 {name=p4 lab=qb}
C {ipin.sym} -2480 -1040 0 0 {name=p5 lab=ck}
C {ipin.sym} -2480 -1020 0 0 {name=p6 lab=ckb}
C {ipin.sym} -2480 -1000 0 0 {name=p7 lab=vbias}
C {ipin.sym} -2480 -980 0 0 {name=p8 lab=vregen}
C {ipin.sym} -2480 -960 0 0 {name=p9 lab=pbias}
C {ipin.sym} -2320 -1040 0 0 {name=p10 lab=trim3}
C {ipin.sym} -2320 -1020 0 0 {name=p11 lab=trim2}
C {ipin.sym} -2320 -1000 0 0 {name=p12 lab=trim1}
C {ipin.sym} -2320 -980 0 0 {name=p13 lab=trim0}
C {ipin.sym} -2320 -960 0 0 {name=p14 lab=trimb3}
C {ipin.sym} -2320 -940 0 0 {name=p15 lab=trimb2}
C {ipin.sym} -2320 -920 0 0 {name=p16 lab=trimb1}
C {ipin.sym} -2320 -900 0 0 {name=p17 lab=trimb0}
C {ipin.sym} -2480 -940 0 0 {name=p20 lab=itrack}
C {iopin.sym} -2180 -1040 0 0 {name=p18 lab=vdd}
C {iopin.sym} -2180 -1020 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -400 0 0 {name=M2 l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -400 0 1 {name=M1 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -440 -430 1 0 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -430 1 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 1 {name=M3 l=0.13u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -400 0 0 {name=M4 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -430 1 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -430 1 0 {name=l4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -60 -480 2 1 {name=C4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 -480 2 1 {name=R4 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -510 1 0 {name=l5 lab=ckb}
C {lab_pin.sym} 60 -510 1 0 {name=l6 lab=pbias}
C {lab_wire.sym} 0 -400 0 0 {name=w1 sig_type=std_logic lab=phold}
C {sg13g2_pr/cap_cmim.sym} -60 -690 2 1 {name=C3 model=cap_cmim w=17.1e-6 l=17.1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 60 -690 2 1 {name=R3 w=0.5u l=11.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -720 1 0 {name=l7 lab=ckb}
C {lab_pin.sym} 60 -720 1 0 {name=l8 lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 -200 0 0 {name=M7 l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -200 0 1 {name=M8 l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -440 -200 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 440 -200 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 1 {name=M5 l=0.13u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -200 0 0 {name=M6 l=0.13u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 200 -200 2 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M10 l=0.13u w=7.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -70 3 0 {name=l13 lab=vss}
C {lab_wire.sym} 100 -130 0 0 {name=w2 sig_type=std_logic lab=regen}
C {sg13g2_pr/cap_cmim.sym} -100 -40 0 0 {name=C2 model=cap_cmim w=8.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 -40 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -10 3 0 {name=l14 lab=ckb}
C {lab_pin.sym} -240 -10 3 0 {name=l15 lab=vregen}
C {lab_wire.sym} -170 -100 0 0 {name=w3 sig_type=std_logic lab=gate_regen}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 110 0 0 {name=M9 l=0.13u w=27u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 140 3 0 {name=l16 lab=vss}
C {lab_wire.sym} -300 80 0 0 {name=w4 sig_type=std_logic lab=tail}
C {sg13g2_pr/cap_cmim.sym} -100 170 0 0 {name=C1 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 170 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 200 3 0 {name=l17 lab=ck}
C {lab_pin.sym} -240 200 3 0 {name=l18 lab=vbias}
C {lab_wire.sym} -170 110 0 0 {name=w5 sig_type=std_logic lab=itrack}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -400 0 0 {name=Q3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -580 0 0 {name=TNQ3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -580 2 1 {name=TPQ3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -460 2 1 {name=UPQ3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -430 1 0 {name=l19 lab=vdd}
C {lab_pin.sym} 880 -430 3 0 {name=l20 lab=vdd}
C {lab_wire.sym} 660 -460 0 0 {name=w6 sig_type=std_logic lab=gleg3}
C {lab_pin.sym} 620 -580 0 0 {name=l21 lab=trim3}
C {lab_pin.sym} 660 -580 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 840 -580 0 0 {name=l23 lab=trimb3}
C {lab_pin.sym} 880 -580 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 840 -460 0 0 {name=l25 lab=trim3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=Q2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -580 0 0 {name=TNQ2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -580 2 1 {name=TPQ2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -460 2 1 {name=UPQ2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -430 1 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 -430 3 0 {name=l27 lab=vdd}
C {lab_wire.sym} 1100 -460 0 0 {name=w7 sig_type=std_logic lab=gleg2}
C {lab_pin.sym} 1060 -580 0 0 {name=l28 lab=trim2}
C {lab_pin.sym} 1100 -580 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 1280 -580 0 0 {name=l30 lab=trimb2}
C {lab_pin.sym} 1320 -580 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1280 -460 0 0 {name=l32 lab=trim2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -400 0 0 {name=Q1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -580 0 0 {name=TNQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -580 2 1 {name=TPQ1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -460 2 1 {name=UPQ1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -430 1 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1760 -430 3 0 {name=l34 lab=vdd}
C {lab_wire.sym} 1540 -460 0 0 {name=w8 sig_type=std_logic lab=gleg1}
C {lab_pin.sym} 1500 -580 0 0 {name=l35 lab=trim1}
C {lab_pin.sym} 1540 -580 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 1720 -580 0 0 {name=l37 lab=trimb1}
C {lab_pin.sym} 1760 -580 2 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1720 -460 0 0 {name=l39 lab=trim1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=Q0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -580 0 0 {name=TNQ0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -580 2 1 {name=TPQ0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -460 2 1 {name=UPQ0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 1 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2200 -430 3 0 {name=l41 lab=vdd}
C {lab_wire.sym} 1980 -460 0 0 {name=w9 sig_type=std_logic lab=gleg0}
C {lab_pin.sym} 1940 -580 0 0 {name=l42 lab=trim0}
C {lab_pin.sym} 1980 -580 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 2160 -580 0 0 {name=l44 lab=trimb0}
C {lab_pin.sym} 2200 -580 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 2160 -460 0 0 {name=l46 lab=trim0}
C {sg13g2_pr/sg13_lv_pmos.sym} -680 -400 0 1 {name=B3 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -700 -430 1 0 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -400 0 1 {name=B2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1140 -430 1 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -400 0 1 {name=B1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1580 -430 1 0 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -400 0 1 {name=B0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2020 -430 1 0 {name=l68 lab=vdd}
C {lab_wire.sym} 300 -640 0 0 {name=w14 sig_type=std_logic lab=pckb}
N -440 -400 -440 -430 {lab=vdd}
N -200 -400 -200 -430 {lab=vdd}
N -440 -370 -440 -320 {lab=qb}
N -440 -320 -440 -230 {lab=qb}
N -200 -370 -200 -320 {lab=qb}
N -200 -320 -440 -320 {lab=qb}
N -480 -400 -480 -640 {lab=pckb}
N 440 -400 440 -430 {lab=vdd}
N 200 -400 200 -430 {lab=vdd}
N 440 -370 440 -320 {lab=q}
N 440 -320 440 -230 {lab=q}
N 200 -370 200 -320 {lab=q}
N 200 -320 440 -320 {lab=q}
N 480 -400 480 -640 {lab=pckb}
N -160 -400 -60 -400 {lab=phold}
N -60 -400 0 -400 {lab=phold}
N 0 -400 60 -400 {lab=phold}
N 60 -400 160 -400 {lab=phold}
N -60 -450 -60 -400 {lab=phold}
N 60 -450 60 -400 {lab=phold}
N -60 -660 -60 -640 {lab=pckb}
N 60 -660 60 -640 {lab=pckb}
N -560 -200 -480 -200 {lab=d}
N 560 -200 480 -200 {lab=db}
N -160 -200 -160 -260 {lab=q}
N -160 -260 200 -260 {lab=q}
N 160 -200 160 -280 {lab=qb}
N 160 -280 -200 -280 {lab=qb}
N -200 -170 -200 -130 {lab=regen}
N -200 -130 0 -130 {lab=regen}
N 200 -130 200 -170 {lab=regen}
N 0 -100 0 -70 {lab=vss}
N -40 -100 -100 -100 {lab=gate_regen}
N -100 -100 -100 -70 {lab=gate_regen}
N -240 -100 -240 -70 {lab=gate_regen}
N -440 -170 -440 80 {lab=tail}
N 0 80 440 80 {lab=tail}
N 440 80 440 -170 {lab=tail}
N 0 110 0 140 {lab=vss}
N -40 110 -100 110 {lab=itrack}
N -100 110 -100 140 {lab=itrack}
N -240 110 -240 140 {lab=itrack}
N 700 -400 700 -430 {lab=vdd}
N 700 -370 700 -320 {lab=q}
N 880 -460 880 -430 {lab=vdd}
N 660 -520 660 -550 {lab=gleg3}
N 660 -520 740 -520 {lab=gleg3}
N 740 -520 880 -520 {lab=gleg3}
N 880 -550 880 -520 {lab=gleg3}
N 880 -520 880 -490 {lab=gleg3}
N 660 -610 660 -640 {lab=pckb}
N 880 -610 880 -640 {lab=pckb}
N 1140 -400 1140 -430 {lab=vdd}
N 1140 -370 1140 -320 {lab=q}
N 1320 -460 1320 -430 {lab=vdd}
N 1100 -520 1100 -550 {lab=gleg2}
N 1100 -520 1180 -520 {lab=gleg2}
N 1180 -520 1320 -520 {lab=gleg2}
N 1320 -550 1320 -520 {lab=gleg2}
N 1320 -520 1320 -490 {lab=gleg2}
N 1100 -610 1100 -640 {lab=pckb}
N 1320 -610 1320 -640 {lab=pckb}
N 1580 -400 1580 -430 {lab=vdd}
N 1580 -370 1580 -320 {lab=q}
N 1760 -460 1760 -430 {lab=vdd}
N 1540 -520 1540 -550 {lab=gleg1}
N 1540 -520 1620 -520 {lab=gleg1}
N 1620 -520 1760 -520 {lab=gleg1}
N 1760 -550 1760 -520 {lab=gleg1}
N 1760 -520 1760 -490 {lab=gleg1}
N 1540 -610 1540 -640 {lab=pckb}
N 1760 -610 1760 -640 {lab=pckb}
N 2020 -400 2020 -430 {lab=vdd}
N 2020 -370 2020 -320 {lab=q}
N 2200 -460 2200 -430 {lab=vdd}
N 1980 -520 1980 -550 {lab=gleg0}
N 1980 -520 2060 -520 {lab=gleg0}
N 2060 -520 2200 -520 {lab=gleg0}
N 2200 -550 2200 -520 {lab=gleg0}
N 2200 -520 2200 -490 {lab=gleg0}
N 1980 -610 1980 -640 {lab=pckb}
N 2200 -610 2200 -640 {lab=pckb}
N -700 -400 -700 -430 {lab=vdd}
N -700 -370 -700 -320 {lab=qb}
N -1140 -400 -1140 -430 {lab=vdd}
N -1140 -370 -1140 -320 {lab=qb}
N -1580 -400 -1580 -430 {lab=vdd}
N -1580 -370 -1580 -320 {lab=qb}
N -2020 -400 -2020 -430 {lab=vdd}
N -2020 -370 -2020 -320 {lab=qb}
N -200 -320 -200 -280 {lab=qb}
N -200 -280 -200 -230 {lab=qb}
N 200 -320 200 -260 {lab=q}
N 200 -260 200 -230 {lab=q}
N 0 -130 100 -130 {lab=regen}
N 100 -130 200 -130 {lab=regen}
N -100 -100 -170 -100 {lab=gate_regen}
N -170 -100 -240 -100 {lab=gate_regen}
N -440 80 -300 80 {lab=tail}
N -300 80 0 80 {lab=tail}
N -100 110 -170 110 {lab=itrack}
N -170 110 -240 110 {lab=itrack}
N 660 -400 660 -460 {lab=gleg3}
N 660 -460 660 -520 {lab=gleg3}
N 1100 -400 1100 -460 {lab=gleg2}
N 1100 -460 1100 -520 {lab=gleg2}
N 1540 -400 1540 -460 {lab=gleg1}
N 1540 -460 1540 -520 {lab=gleg1}
N 1980 -400 1980 -460 {lab=gleg0}
N 1980 -460 1980 -520 {lab=gleg0}
N 440 -320 700 -320 {lab=q}
N 700 -320 1140 -320 {lab=q}
N 2020 -320 2540 -320 {lab=q}
N -440 -320 -700 -320 {lab=qb}
N -700 -320 -1140 -320 {lab=qb}
N 1140 -320 1580 -320 {lab=q}
N 1580 -320 2020 -320 {lab=q}
N -1140 -320 -1580 -320 {lab=qb}
N -1580 -320 -2020 -320 {lab=qb}
N -2020 -320 -2540 -320 {lab=qb}
N 60 -640 300 -640 {lab=pckb}
N 300 -640 480 -640 {lab=pckb}
N 480 -640 660 -640 {lab=pckb}
N 660 -640 880 -640 {lab=pckb}
N 880 -640 1100 -640 {lab=pckb}
N 1100 -640 1320 -640 {lab=pckb}
N 1320 -640 1540 -640 {lab=pckb}
N 1980 -640 2200 -640 {lab=pckb}
N -480 -640 -60 -640 {lab=pckb}
N -60 -640 60 -640 {lab=pckb}
N 1540 -640 1760 -640 {lab=pckb}
N 1760 -640 1980 -640 {lab=pckb}
N 740 -520 740 -900 {lab=gleg3}
N 740 -900 -660 -900 {lab=gleg3}
N -660 -900 -660 -400 {lab=gleg3}
N 1180 -520 1180 -940 {lab=gleg2}
N 1180 -940 -1100 -940 {lab=gleg2}
N -1100 -940 -1100 -400 {lab=gleg2}
N 1620 -520 1620 -980 {lab=gleg1}
N 1620 -980 -1540 -980 {lab=gleg1}
N -1540 -980 -1540 -400 {lab=gleg1}
N 2060 -520 2060 -1020 {lab=gleg0}
N 2060 -1020 -1980 -1020 {lab=gleg0}
N -1980 -1020 -1980 -400 {lab=gleg0}
T {loads} -420 -610 0 0 0.4 0.4 {}
T {M2, M3 18u: S23 138 to 185 with} -420 -565 0 0 0.25 0.25 {}
T {the I/Q legs, 18u to 24u a side} -420 -545 0 0 0.25 0.25 {}
T {at code 32 the master has 2.8u} -420 -525 0 0 0.25 0.25 {}
T {of legs on and the slave 3.2u} -420 -505 0 0 0.25 0.25 {}
T {holding loads} 220 -610 0 0 0.4 0.4 {}
T {M1, M4 9.6u: S14 74, above S10} 220 -565 0 0 0.25 0.25 {}
T {C4 31 fF from ckb, R4 15.4 kohm to pbias} 220 -545 0 0 0.25 0.25 {}
T {load-gate coupling} -600 -840 0 0 0.4 0.4 {}
T {C3 441 fF from ckb, R3 5.98 kohm to pbias} -600 -795 0 0 0.25 0.25 {}
T {input pair} -900 -170 0 0 0.4 0.4 {}
T {M7, M8 26u: S78 200} -900 -125 0 0 0.25 0.25 {}
T {cross pair} -60 -250 0 0 0.4 0.4 {}
T {M5, M6 5.1u: S56 39,} -60 -210 0 0 0.25 0.25 {}
T {the smallest} -60 -190 0 0 0.25 0.25 {}
T {regeneration tail} 120 -110 0 0 0.4 0.4 {}
T {M10 7.8u: S10 60, 1.53 times its replica} 120 -70 0 0 0.25 0.25 {}
T {gate from vregen through R2, 15.4 kohm} 120 -50 0 0 0.25 0.25 {}
T {C2 110 fF from ckb} 120 -30 0 0 0.25 0.25 {}
T {tracking tail} 120 95 0 0 0.4 0.4 {}
T {M9 27u: S9 208, the largest} 120 135 0 0 0.25 0.25 {}
T {C1 204 fF from ck, R1 15.4 kohm to vbias} 120 155 0 0 0.25 0.25 {}
T {itrack takes a trim current from div2_bias, ±17 to ±36 mV across R1 at the end codes} 120 175 0 0 0.25 0.25 {}
T {S9 > S78 > S23 > S14 > S10 > S56 at every trim code} -240 250 0 0 0.25 0.25 {}
T {I/Q load legs} -600 -1220 0 0 0.4 0.4 {}
T {Q3 to Q0 on q and B3 to B0 on qb, 3.2u, 1.6u, 0.8u, 0.4u, on when trimK is high} -600 -1175 0 0 0.25 0.25 {}
T {one pass gate and one pull-up serve both legs of a bit because the two switch together} -600 -1155 0 0 0.25 0.25 {}
T {TNQ, TPQ at the leg width pass pckb to gleg, UPQ holds it at vdd; at twice it they loaded the tank through C3} -600 -1135 0 0 0.25 0.25 {}
T {an on leg follows the load gate, an off leg adds only its drain to each output} -600 -1115 0 0 0.25 0.25 {}
T {q and qb carry the same load at every code} -600 -1095 0 0 0.25 0.25 {}
T {the master takes the complement bits because a stronger master load raises the I/Q error} -600 -1075 0 0 0.25 0.25 {}
