v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 -20 0 0 {name=p1 lab=inp}
N -60 -20 80 -20 {lab=inp}
C {ipin.sym} 920 -20 0 1 {name=p2 lab=inn}
N 800 -20 920 -20 {lab=inn}
C {opin.sym} 1780 -250 0 0 {name=p3 lab=outp}
N 1720 -250 1780 -250 {lab=outp}
C {opin.sym} 1340 -270 0 0 {name=p4 lab=outn}
N 1280 -270 1340 -270 {lab=outn}
C {ipin.sym} -120 20 0 0 {name=p5 lab=ibias}
N -120 20 -20 20 {lab=ibias}
C {iopin.sym} -160 -480 0 1 {name=p6 lab=vdd}
C {iopin.sym} -160 260 0 1 {name=p7 lab=vss}
N -160 -480 320 -480 {lab=vdd}
N 320 -480 560 -480 {lab=vdd}
N 560 -480 1280 -480 {lab=vdd}
N 1280 -480 1540 -480 {lab=vdd}
N -160 260 20 260 {lab=vss}
N 20 260 440 260 {lab=vss}
N 440 260 1410 260 {lab=vss}
N 1410 260 1720 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 80 2 0 {name=l1 lab=vss}
N -20 20 -20 80 {lab=ibias}
N -20 20 20 20 {lab=ibias}
N 20 20 20 50 {lab=ibias}
N 20 20 140 20 {lab=ibias}
N 140 20 140 80 {lab=ibias}
N 140 80 280 80 {lab=ibias}
N 280 80 400 80 {lab=ibias}
N 280 80 280 190 {lab=ibias}
N 280 190 1350 190 {lab=ibias}
N 1350 190 1350 80 {lab=ibias}
N 1350 80 1370 80 {lab=ibias}
N 20 110 20 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 80 2 0 {name=l2 lab=vss}
N 440 110 440 150 {lab=vss}
N 440 150 440 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1390 80 0 0 {name=M3 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1410 80 2 0 {name=l3 lab=vss}
N 1410 110 1410 260 {lab=vss}
T {bias mirror} -150 130 0 0 0.4 0.4 {}
T {M1 1u bias diode} -150 175 0 0 0.2 0.2 {}
T {20 uA from the bias block} -150 195 0 0 0.2 0.2 {}
T {M2 x50, 1 mA for the first stage} 460 205 0 0 0.2 0.2 {}
T {M3 x180, 3.6 mA for the output stage} 1430 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -140 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -140 2 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -140 0 1 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -140 0 0 {name=l5 lab=vss}
N 320 -110 320 -60 {lab=tail1}
N 320 -60 380 -60 {lab=tail1}
N 380 -60 440 -60 {lab=tail1}
N 440 -60 560 -60 {lab=tail1}
N 560 -60 560 -110 {lab=tail1}
N 440 -60 440 50 {lab=tail1}
C {lab_wire.sym} 380 -60 0 0 {name=w1 sig_type=std_logic lab=tail1}
T {input pair} -160 -370 0 0 0.4 0.4 {}
T {M4, M5 8u switch fully with the divider's 0.3 to 0.5 V swing} -160 -335 0 0 0.2 0.2 {}
T {the inputs take the divider's DC through R1 and R2 because a} -160 -310 0 0 0.2 0.2 {}
T {capacitor alone removed the divider's differential mean and with} -160 -290 0 0 0.2 0.2 {}
T {it the duty trim, and the pair's common mode is therefore the} -160 -270 0 0 0.2 0.2 {}
T {divider's own, about 0.8 to 1.0 V} -160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -80 0 1 {name=R1 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 140 -80 2 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 20 -110 140 -110 {lab=gp}
N 140 -110 200 -110 {lab=gp}
N 200 -110 260 -110 {lab=gp}
N 260 -110 260 -140 {lab=gp}
N 260 -140 280 -140 {lab=gp}
C {lab_wire.sym} 200 -110 0 0 {name=w5 sig_type=std_logic lab=gp}
N 20 -50 80 -50 {lab=inp}
N 80 -50 140 -50 {lab=inp}
N 80 -50 80 -20 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 740 -80 2 1 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 860 -80 0 0 {name=R2 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 600 -140 620 -140 {lab=gn}
N 620 -140 620 -110 {lab=gn}
N 620 -110 680 -110 {lab=gn}
N 680 -110 740 -110 {lab=gn}
N 740 -110 860 -110 {lab=gn}
C {lab_wire.sym} 680 -110 0 0 {name=w6 sig_type=std_logic lab=gn}
N 740 -50 800 -50 {lab=inn}
N 800 -50 860 -50 {lab=inn}
N 800 -50 800 -20 {lab=inn}
T {input coupling} -160 -215 0 0 0.4 0.4 {}
T {C1, C2 8u x 8u, about 100 fF, so the gate sees 0.85 of the divider's swing} -160 -180 0 0 0.2 0.2 {}
T {R1, R2 13 kohm across each capacitor pass the divider's DC and its} -160 -160 0 0 0.2 0.2 {}
T {duty, 1.5 ns with C1 and the gate} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -380 0 0 {name=R3 w=1u l=1.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 560 -380 0 0 {name=R4 w=1u l=1.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 320 -410 320 -480 {lab=vdd}
N 560 -410 560 -480 {lab=vdd}
N 320 -350 320 -300 {lab=midn}
N 320 -300 320 -170 {lab=midn}
N 560 -350 560 -250 {lab=midp}
N 560 -250 560 -170 {lab=midp}
T {first-stage loads} -160 -450 0 0 0.4 0.4 {}
T {R3, R4 about 380 ohm, 0.38 V at 1 mA} -160 -415 0 0 0.2 0.2 {}
N 560 -250 720 -250 {lab=midp}
N 720 -250 800 -250 {lab=midp}
N 800 -250 800 -140 {lab=midp}
N 800 -140 980 -140 {lab=midp}
N 980 -140 1240 -140 {lab=midp}
C {lab_wire.sym} 720 -250 0 0 {name=w2 sig_type=std_logic lab=midp}
N 320 -300 700 -300 {lab=midn}
N 700 -300 1060 -300 {lab=midn}
N 1060 -300 1460 -300 {lab=midn}
N 1460 -300 1460 -140 {lab=midn}
N 1460 -140 1500 -140 {lab=midn}
C {lab_wire.sym} 700 -300 0 0 {name=w3 sig_type=std_logic lab=midn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -140 0 0 {name=M6 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -140 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -140 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -140 2 0 {name=l7 lab=vss}
N 1280 -110 1280 -60 {lab=tail2}
N 1280 -60 1340 -60 {lab=tail2}
N 1340 -60 1410 -60 {lab=tail2}
N 1410 -60 1540 -60 {lab=tail2}
N 1540 -60 1540 -110 {lab=tail2}
N 1410 -60 1410 50 {lab=tail2}
C {lab_wire.sym} 1340 -60 0 0 {name=w4 sig_type=std_logic lab=tail2}
T {output stage} 1430 -20 0 0 0.4 0.4 {}
T {M6, M7 32u wide so tail2 stays near 0.2 V} 1430 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 -380 0 0 {name=R5 w=4u l=1.9u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1540 -380 0 0 {name=R6 w=4u l=1.9u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 1280 -410 1280 -480 {lab=vdd}
N 1540 -410 1540 -480 {lab=vdd}
N 1280 -350 1280 -270 {lab=outn}
N 1280 -270 1280 -240 {lab=outn}
N 1280 -240 1280 -170 {lab=outn}
N 1540 -350 1540 -250 {lab=outp}
N 1540 -250 1540 -170 {lab=outp}
N 1540 -250 1720 -250 {lab=outp}
T {output loads} 1660 -460 0 0 0.4 0.4 {}
T {R5, R6 about 140 ohm, 0.5 V swing} 1660 -425 0 0 0.2 0.2 {}
T {with the mixer load this sets the edges} 1660 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 -90 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 980 -140 980 -120 {lab=midp}
N 980 -60 980 150 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -190 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 1060 -300 1060 -220 {lab=midn}
N 1060 -160 1060 150 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 -190 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 1720 -250 1720 -220 {lab=outp}
N 1720 -160 1720 260 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 -190 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 1280 -240 1160 -240 {lab=outn}
N 1160 -240 1160 -220 {lab=outn}
N 1160 -160 1160 150 {lab=vss}
N 440 150 980 150 {lab=vss}
N 980 150 1060 150 {lab=vss}
N 1060 150 1160 150 {lab=vss}
T {wire loads} 520 10 0 0 0.4 0.4 {}
T {C3, C4 5 fF, first-stage wire to the output stage} 520 45 0 0 0.2 0.2 {}
T {C5, C6 5 fF, output wire to the cell edge} 520 65 0 0 0.2 0.2 {}
