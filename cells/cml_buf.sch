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
C {opin.sym} 3040 -250 0 0 {name=p3 lab=outp}
N 2980 -250 3040 -250 {lab=outp}
C {opin.sym} 2600 -270 0 0 {name=p4 lab=outn}
N 2540 -270 2600 -270 {lab=outn}
C {ipin.sym} 1320 -20 0 1 {name=p5 lab=duty3}
C {ipin.sym} 1630 -20 0 1 {name=p6 lab=duty2}
C {ipin.sym} 1940 -20 0 1 {name=p7 lab=duty1}
C {ipin.sym} 2250 -20 0 1 {name=p8 lab=duty0}
C {ipin.sym} -120 20 0 0 {name=p9 lab=ibias}
N -120 20 -20 20 {lab=ibias}
C {iopin.sym} -160 -480 0 1 {name=p10 lab=vdd}
C {iopin.sym} -160 260 0 1 {name=p11 lab=vss}
N -160 -480 320 -480 {lab=vdd}
N 320 -480 560 -480 {lab=vdd}
N 560 -480 2540 -480 {lab=vdd}
N 2540 -480 2800 -480 {lab=vdd}
N -160 260 20 260 {lab=vss}
N 20 260 440 260 {lab=vss}
N 440 260 2670 260 {lab=vss}
N 2670 260 2980 260 {lab=vss}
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
N 280 190 1360 190 {lab=ibias}
N 1360 190 1670 190 {lab=ibias}
N 1670 190 1980 190 {lab=ibias}
N 1980 190 2290 190 {lab=ibias}
N 2290 190 2610 190 {lab=ibias}
N 2610 190 2610 80 {lab=ibias}
N 2610 80 2630 80 {lab=ibias}
N 20 110 20 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=M2 l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 80 2 0 {name=l2 lab=vss}
N 440 110 440 150 {lab=vss}
N 440 150 440 260 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 80 0 0 {name=M3 l=0.13u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 80 2 0 {name=l3 lab=vss}
N 2670 110 2670 260 {lab=vss}
T {bias mirror} -150 130 0 0 0.4 0.4 {}
T {M1 1u bias diode} -150 175 0 0 0.2 0.2 {}
T {20 uA from the bias block} -150 195 0 0 0.2 0.2 {}
T {M2 x50, 1 mA for the first stage} 460 205 0 0 0.2 0.2 {}
T {M3 x180, 3.6 mA for the output stage} 2690 205 0 0 0.2 0.2 {}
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
T {the inputs take the divider's DC through R1 and R2, so the pair's} -160 -310 0 0 0.2 0.2 {}
T {common mode is the divider's own, about 0.8 to 1.0 V, and needs} -160 -290 0 0 0.2 0.2 {}
T {no bias network in the buffer} -160 -270 0 0 0.2 0.2 {}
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
T {R1, R2 13 kohm across each capacitor pass the divider's DC,} -160 -160 0 0 0.2 0.2 {}
T {1.5 ns with C1 and the gate} -160 -140 0 0 0.2 0.2 {}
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
N 980 -140 1400 -140 {lab=midp}
N 1400 -140 1710 -140 {lab=midp}
N 1710 -140 2020 -140 {lab=midp}
N 2020 -140 2330 -140 {lab=midp}
N 2330 -140 2500 -140 {lab=midp}
C {lab_wire.sym} 720 -250 0 0 {name=w2 sig_type=std_logic lab=midp}
N 320 -300 700 -300 {lab=midn}
N 700 -300 1060 -300 {lab=midn}
N 1060 -300 1240 -300 {lab=midn}
N 1240 -300 1550 -300 {lab=midn}
N 1550 -300 1860 -300 {lab=midn}
N 1860 -300 2170 -300 {lab=midn}
N 2170 -300 2720 -300 {lab=midn}
N 2720 -300 2720 -140 {lab=midn}
N 2720 -140 2760 -140 {lab=midn}
C {lab_wire.sym} 700 -300 0 0 {name=w3 sig_type=std_logic lab=midn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 -140 0 0 {name=M6 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -140 2 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -140 0 0 {name=M7 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 -140 2 0 {name=l7 lab=vss}
N 2540 -110 2540 -60 {lab=tail2}
N 2540 -60 2600 -60 {lab=tail2}
N 2600 -60 2670 -60 {lab=tail2}
N 2670 -60 2800 -60 {lab=tail2}
N 2800 -60 2800 -110 {lab=tail2}
N 2670 -60 2670 50 {lab=tail2}
C {lab_wire.sym} 2600 -60 0 0 {name=w4 sig_type=std_logic lab=tail2}
T {output stage} 2690 -20 0 0 0.4 0.4 {}
T {M6, M7 32u wide so tail2 stays near 0.2 V} 2690 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 -380 0 0 {name=R5 w=4u l=1.9u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 -380 0 0 {name=R6 w=4u l=1.9u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 2540 -410 2540 -480 {lab=vdd}
N 2800 -410 2800 -480 {lab=vdd}
N 2540 -350 2540 -270 {lab=outn}
N 2540 -270 2540 -240 {lab=outn}
N 2540 -240 2540 -170 {lab=outn}
N 2800 -350 2800 -250 {lab=outp}
N 2800 -250 2800 -170 {lab=outp}
N 2800 -250 2980 -250 {lab=outp}
T {output loads} 2920 -460 0 0 0.4 0.4 {}
T {R5, R6 about 140 ohm, 0.5 V swing} 2920 -425 0 0 0.2 0.2 {}
T {with the mixer load this sets the edges} 2920 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 980 -90 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
N 980 -140 980 -120 {lab=midp}
N 980 -60 980 150 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -190 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
N 1060 -300 1060 -220 {lab=midn}
N 1060 -160 1060 150 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2980 -190 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 2980 -250 2980 -220 {lab=outp}
N 2980 -160 2980 260 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 -190 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
N 2540 -240 2420 -240 {lab=outn}
N 2420 -240 2420 -220 {lab=outn}
N 2420 -160 2420 150 {lab=vss}
N 440 150 980 150 {lab=vss}
N 980 150 1060 150 {lab=vss}
N 1060 150 1400 150 {lab=vss}
N 1400 150 1710 150 {lab=vss}
N 1710 150 2020 150 {lab=vss}
N 2020 150 2330 150 {lab=vss}
N 2330 150 2420 150 {lab=vss}
T {wire loads} 520 10 0 0 0.4 0.4 {}
T {C3, C4 5 fF, first-stage wire to the output stage} 520 45 0 0 0.2 0.2 {}
T {C5, C6 5 fF, output wire to the cell edge} 520 65 0 0 0.2 0.2 {}
T {duty legs} 1420 -472 0 0 0.4 0.4 {}
T {a high bit turns on the NMOS and steers its leg into midn, which raises outp and the duty} 1420 -445 0 0 0.2 0.2 {}
T {a low bit turns on the PMOS into midp instead, and no complement of the code is needed in the cell} 1420 -428 0 0 0.2 0.2 {}
T {the legs stay on at any code, so R3 and R4 carry one common-mode current} 1420 -411 0 0 0.2 0.2 {}
T {the steered difference spans 120 uA either way, about 45 mV on the 378 ohm loads} 1420 -394 0 0 0.2 0.2 {}
T {duty at the mixer load 44 to 55% at ss, 45 to 54% at tt, 46 to 53% at ff} 1420 -377 0 0 0.2 0.2 {}
T {the code of one buffer moves no other output} 1420 -360 0 0 0.2 0.2 {}
T {the trim is here, outside the divider's loop, because a leg inside the divide-by-two} 1420 -343 0 0 0.2 0.2 {}
T {moved the duty of the other phase more than its own at ss} 1420 -326 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 80 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 80 2 0 {name=l8 lab=vss}
N 2290 80 2290 190 {lab=ibias}
N 2330 110 2330 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 -70 0 1 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -70 0 0 {name=l9 lab=vss}
N 2170 -300 2170 -100 {lab=midn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2310 -70 2 1 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2330 -70 2 0 {name=l10 lab=vdd}
N 2330 -140 2330 -100 {lab=midp}
N 2210 -70 2250 -70 {lab=duty0}
N 2250 -70 2290 -70 {lab=duty0}
N 2250 -70 2250 -20 {lab=duty0}
N 2170 -40 2170 0 {lab=duty_leg0}
N 2170 0 2330 0 {lab=duty_leg0}
N 2330 -40 2330 0 {lab=duty_leg0}
N 2330 0 2330 50 {lab=duty_leg0}
C {lab_wire.sym} 2245 0 0 0 {name=w10 sig_type=std_logic lab=duty_leg0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 80 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 80 2 0 {name=l11 lab=vss}
N 1980 80 1980 190 {lab=ibias}
N 2020 110 2020 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -70 0 1 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -70 0 0 {name=l12 lab=vss}
N 1860 -300 1860 -100 {lab=midn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -70 2 1 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -70 2 0 {name=l13 lab=vdd}
N 2020 -140 2020 -100 {lab=midp}
N 1900 -70 1940 -70 {lab=duty1}
N 1940 -70 1980 -70 {lab=duty1}
N 1940 -70 1940 -20 {lab=duty1}
N 1860 -40 1860 0 {lab=duty_leg1}
N 1860 0 2020 0 {lab=duty_leg1}
N 2020 -40 2020 0 {lab=duty_leg1}
N 2020 0 2020 50 {lab=duty_leg1}
C {lab_wire.sym} 1935 0 0 0 {name=w9 sig_type=std_logic lab=duty_leg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 80 0 0 {name=M10 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 80 2 0 {name=l14 lab=vss}
N 1670 80 1670 190 {lab=ibias}
N 1710 110 1710 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1570 -70 0 1 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1550 -70 0 0 {name=l15 lab=vss}
N 1550 -300 1550 -100 {lab=midn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -70 2 1 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 -70 2 0 {name=l16 lab=vdd}
N 1710 -140 1710 -100 {lab=midp}
N 1590 -70 1630 -70 {lab=duty2}
N 1630 -70 1670 -70 {lab=duty2}
N 1630 -70 1630 -20 {lab=duty2}
N 1550 -40 1550 0 {lab=duty_leg2}
N 1550 0 1710 0 {lab=duty_leg2}
N 1710 -40 1710 0 {lab=duty_leg2}
N 1710 0 1710 50 {lab=duty_leg2}
C {lab_wire.sym} 1625 0 0 0 {name=w8 sig_type=std_logic lab=duty_leg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 80 0 0 {name=M11 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 80 2 0 {name=l17 lab=vss}
N 1360 80 1360 190 {lab=ibias}
N 1400 110 1400 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -70 0 1 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -70 0 0 {name=l18 lab=vss}
N 1240 -300 1240 -100 {lab=midn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -70 2 1 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -70 2 0 {name=l19 lab=vdd}
N 1400 -140 1400 -100 {lab=midp}
N 1280 -70 1320 -70 {lab=duty3}
N 1320 -70 1360 -70 {lab=duty3}
N 1320 -70 1320 -20 {lab=duty3}
N 1240 -40 1240 0 {lab=duty_leg3}
N 1240 0 1400 0 {lab=duty_leg3}
N 1400 -40 1400 0 {lab=duty_leg3}
N 1400 0 1400 50 {lab=duty_leg3}
C {lab_wire.sym} 1315 0 0 0 {name=w7 sig_type=std_logic lab=duty_leg3}
T {M8 to M11 0.4u to 3.2u against the 1u of M1, 8, 16, 32 and 64 uA} 1180 200 0 0 0.2 0.2 {}
T {M12, M14, M16, M18 NMOS 1u into midn, a cascode on its leg with the source near 0.6 V} 1180 216 0 0 0.2 0.2 {}
T {M13, M15, M17, M19 PMOS 1u into midp, with the source at midp near 0.9 to 1 V} 1180 232 0 0 0.2 0.2 {}
