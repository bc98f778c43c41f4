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
T {cross-coupled pairs} 160 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=0.13u w=256u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP2 l=0.13u w=256u ng=128 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN1 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN2 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -330 520 -330 {lab=vdd}
C {lab_pin.sym} 220 -330 2 1 {name=l1 lab=vdd}
N 220 -300 240 -300 {lab=vdd}
C {lab_pin.sym} 240 -300 0 0 {name=l2 lab=vdd}
N 520 -300 540 -300 {lab=vdd}
C {lab_pin.sym} 540 -300 0 0 {name=l3 lab=vdd}
N 220 -100 240 -100 {lab=vss}
C {lab_pin.sym} 240 -100 0 0 {name=l4 lab=vss}
N 520 -100 540 -100 {lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l5 lab=vss}
N 220 -270 220 -210 {lab=outp}
N 220 -210 220 -130 {lab=outp}
N 220 -210 460 -210 {lab=outp}
N 460 -300 460 -210 {lab=outp}
N 460 -210 460 -100 {lab=outp}
N 480 -300 460 -300 {lab=outp}
N 480 -100 460 -100 {lab=outp}
N 460 -210 640 -210 {lab=outp}
C {lab_pin.sym} 640 -210 0 0 {name=l6 lab=outp}
N 520 -270 520 -190 {lab=outn}
N 520 -190 520 -130 {lab=outn}
N 160 -190 520 -190 {lab=outn}
N 160 -300 160 -190 {lab=outn}
N 160 -190 160 -100 {lab=outn}
N 180 -300 160 -300 {lab=outn}
N 180 -100 160 -100 {lab=outn}
N 520 -190 640 -190 {lab=outn}
C {lab_pin.sym} 640 -190 0 0 {name=l7 lab=outn}
T {96u: about 3.3 mA through the pairs with 0.24 V left across the tail} 250 -60 0 0 0.2 0.2 {}
T {256u: 2.7x NMOS width, equal drive up and down} 250 -380 0 0 0.2 0.2 {}
T {tail and enable} 330 110 0 0 0.4 0.4 {}
T {150x the 1u diode density: about 3.3 mA in oscillation at tt} 400 20 0 0 0.2 0.2 {}
N 60 220 240 220 {lab=gate}
N 240 220 310 220 {lab=gate}
N 310 220 310 60 {lab=gate}
N 310 60 330 60 {lab=gate}
N 240 220 240 300 {lab=gate}
C {lab_wire.sym} 240 220 0 0 {name=l16 lab=gate}
T {0.35 pF with the 0.45 pF of MB2: rides out the start of the swing,} 100 370 0 0 0.2 0.2 {}
T {small enough for the driver to charge in a few ns} 100 385 0 0 0.2 0.2 {}
T {reference mirror} -520 240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MB1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 280 0 0 {name=l11 lab=ibias}
N -380 280 -380 340 {lab=ibias}
N -380 340 -380 370 {lab=ibias}
N -420 400 -440 400 {lab=ibias}
N -440 400 -440 340 {lab=ibias}
N -440 340 -380 340 {lab=ibias}
N -380 340 -300 340 {lab=ibias}
N -300 340 -300 400 {lab=ibias}
N -300 400 -220 400 {lab=ibias}
C {lab_pin.sym} -380 430 0 0 {name=l12 lab=vss}
N -380 400 -360 400 {lab=vss}
C {lab_pin.sym} -360 400 0 0 {name=l13 lab=vss}
T {1u/0.26u: 20 uA at about 0.53 V} -560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MM1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -180 330 -180 370 {lab=mir}
C {lab_wire.sym} -180 350 0 0 {name=l111 lab=mir}
C {lab_pin.sym} -180 430 0 0 {name=l101 lab=vss}
N -180 400 -160 400 {lab=vss}
C {lab_pin.sym} -160 400 0 0 {name=l102 lab=vss}
T {copy of MB1: 20 uA} -100 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -220 300 -260 300 {lab=en}
C {lab_pin.sym} -260 300 2 1 {name=l14 lab=en}
N -180 300 -160 300 {lab=vss}
C {lab_pin.sym} -160 300 0 0 {name=l15 lab=vss}
T {en switch} -100 290 0 0 0.2 0.2 {}
T {gate driver} -320 20 0 0 0.4 0.4 {}
N -320 100 -180 100 {lab=vdd}
N -180 100 60 100 {lab=vdd}
C {lab_pin.sym} -320 100 2 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 130 0 0 {name=MPOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -360 130 -380 130 {lab=en}
C {lab_pin.sym} -380 130 2 1 {name=l104 lab=en}
N -320 130 -300 130 {lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l105 lab=vdd}
T {en low: mirror off} -470 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 130 0 0 {name=MPA l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -180 130 -160 130 {lab=vdd}
C {lab_pin.sym} -160 130 0 0 {name=l106 lab=vdd}
N -180 160 -180 200 {lab=pbias}
N -220 130 -240 130 {lab=pbias}
N -240 130 -240 200 {lab=pbias}
N -320 160 -320 200 {lab=pbias}
N -320 200 -240 200 {lab=pbias}
N -240 200 -180 200 {lab=pbias}
N -180 200 0 200 {lab=pbias}
N -180 200 -180 270 {lab=pbias}
C {lab_wire.sym} -100 200 0 0 {name=l107 lab=pbias}
N 0 200 0 130 {lab=pbias}
N 0 130 20 130 {lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 130 0 0 {name=MPB l=0.26u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 130 80 130 {lab=vdd}
C {lab_pin.sym} 80 130 0 0 {name=l108 lab=vdd}
T {MPB, 8x MPA: 160 uA} 80 165 0 0 0.2 0.2 {}
T {charges the tail gate in about 3 ns} 80 180 0 0 0.2 0.2 {}
T {short L: pbias settles within 1 ns} -230 60 0 0 0.2 0.2 {}
N 60 160 60 220 {lab=gate}
N 60 220 60 250 {lab=gate}
N 60 250 60 290 {lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 320 0 0 {name=MBD l=0.26u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 320 0 320 {lab=gate}
N 0 320 0 250 {lab=gate}
N 0 250 60 250 {lab=gate}
C {lab_pin.sym} 60 350 0 0 {name=l109 lab=vss}
N 60 320 80 320 {lab=vss}
C {lab_pin.sym} 80 320 0 0 {name=l110 lab=vss}
T {MBD, 8x MB1 at 160 uA:} 90 235 0 0 0.2 0.2 {}
T {1/(8 gm) on the gate} 90 250 0 0 0.2 0.2 {}
N 220 -70 370 -70 {lab=tail}
N 370 -70 520 -70 {lab=tail}
N 370 -70 370 30 {lab=tail}
C {lab_wire.sym} 370 -70 0 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 60 0 0 {name=MB2 l=0.26u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 90 0 0 {name=l9 lab=vss}
N 370 60 390 60 {lab=vss}
C {lab_pin.sym} 390 60 0 0 {name=l10 lab=vss}
N 310 220 420 220 {lab=gate}
N 420 220 420 270 {lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MB7 l=10u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 270 280 300 {lab=vss}
N 280 300 280 330 {lab=vss}
C {lab_pin.sym} 280 330 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=vss}
N 420 300 440 300 {lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l19 lab=vss}
T {en low pulls the tail gate down} 420 420 0 0 0.2 0.2 {}
N 380 300 360 300 {lab=enb}
N 360 300 360 260 {lab=enb}
N 360 260 570 260 {lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 200 0 0 {name=MB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 320 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 230 570 260 {lab=enb}
N 570 260 570 290 {lab=enb}
C {lab_wire.sym} 570 260 0 0 {name=l20 lab=enb}
N 530 200 510 200 {lab=en}
N 510 200 510 320 {lab=en}
N 510 320 530 320 {lab=en}
C {lab_pin.sym} 510 200 2 1 {name=l21 lab=en}
C {lab_pin.sym} 570 170 0 0 {name=l22 lab=vdd}
N 570 200 590 200 {lab=vdd}
C {lab_pin.sym} 590 200 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 570 350 0 0 {name=l24 lab=vss}
N 570 320 590 320 {lab=vss}
C {lab_pin.sym} 590 320 0 0 {name=l25 lab=vss}
T {static, minimum size} 600 250 0 0 0.2 0.2 {}
T {varactors} 880 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CV1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1000 -80 0 0 {name=MV1 l=0.2u w=1u ng=1 m=46 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RV1 w=0.5u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 -250 900 -230 {lab=outp}
C {lab_pin.sym} 900 -250 0 0 {name=l26 lab=outp}
N 900 -170 900 -80 {lab=varp}
N 900 -80 900 -30 {lab=varp}
N 900 -80 980 -80 {lab=varp}
C {lab_wire.sym} 900 -80 0 0 {name=l27 lab=varp}
N 1020 -110 1050 -110 {lab=vtune}
N 1050 -110 1050 -50 {lab=vtune}
N 1050 -50 1020 -50 {lab=vtune}
N 1050 -110 1050 -150 {lab=vtune}
C {lab_pin.sym} 1050 -150 0 0 {name=l28 lab=vtune}
N 1020 -80 1040 -80 {lab=vss}
C {lab_pin.sym} 1040 -80 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -200 0 0 {name=CV2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1400 -80 0 0 {name=MV2 l=0.2u w=1u ng=1 m=46 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RV2 w=0.5u l=1.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1300 -250 1300 -230 {lab=outn}
C {lab_pin.sym} 1300 -250 0 0 {name=l30 lab=outn}
N 1300 -170 1300 -80 {lab=varn}
N 1300 -80 1300 -30 {lab=varn}
N 1300 -80 1380 -80 {lab=varn}
C {lab_wire.sym} 1300 -80 0 0 {name=l31 lab=varn}
N 1420 -110 1450 -110 {lab=vtune}
N 1450 -110 1450 -50 {lab=vtune}
N 1450 -50 1420 -50 {lab=vtune}
N 1450 -110 1450 -150 {lab=vtune}
C {lab_pin.sym} 1450 -150 0 0 {name=l32 lab=vtune}
N 1420 -80 1440 -80 {lab=vss}
C {lab_pin.sym} 1440 -80 0 0 {name=l33 lab=vss}
T {600 fF, 3x the varactor: keeps most of its C swing} 940 -250 0 0 0.2 0.2 {}
T {46 small devices: rfmode adds 40 ohm gate resistance per device, m puts them in parallel} 1080 -170 0 0 0.2 0.2 {}
T {1 kohm: gate bias settles in about 1 ns,} 740 -20 0 0 0.2 0.2 {}
T {still far above 1/(w C)} 740 -5 0 0 0.2 0.2 {}
N 900 30 900 60 {lab=vref}
N 900 60 1100 60 {lab=vref}
N 1100 60 1300 60 {lab=vref}
N 1300 60 1300 30 {lab=vref}
C {lab_wire.sym} 1100 60 0 0 {name=l34 lab=vref}
C {sg13g2_pr/rppd.sym} 1100 10 0 0 {name=RV3 w=4u l=11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -20 0 0 {name=l35 lab=vdd}
N 1100 40 1100 60 {lab=vref}
N 1100 60 1100 90 {lab=vref}
C {sg13g2_pr/rppd.sym} 1100 120 0 0 {name=RV4 w=4u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 150 1100 170 {lab=foot}
C {lab_wire.sym} 1100 170 0 0 {name=l36 lab=foot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MB8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 200 1040 200 {lab=en}
C {lab_pin.sym} 1040 200 2 1 {name=l37 lab=en}
C {lab_pin.sym} 1100 230 0 0 {name=l38 lab=vss}
N 1100 200 1120 200 {lab=vss}
C {lab_pin.sym} 1120 200 0 0 {name=l39 lab=vss}
T {varactor bias} 1000 270 0 0 0.4 0.4 {}
T {vref = 0.9 vdd from 166 uA, no capacitor: vref and the gates settle within a few ns} 1140 310 0 0 0.2 0.2 {}
T {of the common-mode step of the tank at en} 1140 325 0 0 0.2 0.2 {}
T {16u: little drop at 166 uA} 1130 235 0 0 0.2 0.2 {}
T {band bank} -100 480 0 0 0.4 0.4 {}
T {unit 22 fF, 6u switch: 0.59 % a step, swing held at band 31} -100 515 0 0 0.2 0.2 {}
T {10 kohm (bits 0 to 2), 5 kohm (bit 3), 2.5 kohm (bit 4): an open switch sits at vdd,} -100 535 0 0 0.2 0.2 {}
T {and every bit's nodes settle within a few ns of the common-mode step at en} -100 550 0 0 0.2 0.2 {}
T {4u/2u bias inverters: low impedance behind the resistors} -100 565 0 0 0.2 0.2 {}
T {bit 0} -20 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C01 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 700 0 0 {name=C02 model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=M01 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 920 0 0 {name=R01 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 240 920 0 0 {name=R02 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 950 0 0 {name=M02 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1050 0 0 {name=M03 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 650 0 670 {lab=outp}
C {lab_pin.sym} 0 650 0 0 {name=l41 lab=outp}
N 240 650 240 670 {lab=outn}
C {lab_pin.sym} 240 650 0 0 {name=l42 lab=outn}
N 0 730 0 750 {lab=bankp0}
N 0 750 120 750 {lab=bankp0}
N 120 750 120 770 {lab=bankp0}
N 0 750 0 890 {lab=bankp0}
C {lab_wire.sym} 0 750 0 0 {name=l43 lab=bankp0}
N 240 730 240 850 {lab=bankn0}
N 240 850 240 890 {lab=bankn0}
N 240 850 120 850 {lab=bankn0}
N 120 850 120 830 {lab=bankn0}
C {lab_wire.sym} 240 850 0 0 {name=l44 lab=bankn0}
N 80 800 60 800 {lab=band0}
C {lab_pin.sym} 60 800 2 1 {name=l45 lab=band0}
N 120 800 140 800 {lab=vss}
C {lab_pin.sym} 140 800 0 0 {name=l46 lab=vss}
N 0 950 0 1000 {lab=off0}
N 0 1000 240 1000 {lab=off0}
N 240 1000 320 1000 {lab=off0}
N 240 950 240 1000 {lab=off0}
C {lab_wire.sym} 240 1000 0 0 {name=l47 lab=off0}
N 320 980 320 1000 {lab=off0}
N 320 1000 320 1020 {lab=off0}
N 280 950 260 950 {lab=band0}
N 260 950 260 1050 {lab=band0}
N 260 1050 280 1050 {lab=band0}
C {lab_pin.sym} 260 950 2 1 {name=l48 lab=band0}
C {lab_pin.sym} 320 920 0 0 {name=l49 lab=vdd}
N 320 950 340 950 {lab=vdd}
C {lab_pin.sym} 340 950 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 320 1080 0 0 {name=l51 lab=vss}
N 320 1050 340 1050 {lab=vss}
C {lab_pin.sym} 340 1050 0 0 {name=l52 lab=vss}
T {bit 1} 430 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 700 0 0 {name=C11 model=cap_cmim w=3.8u l=3.8u m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 690 700 0 0 {name=C12 model=cap_cmim w=3.8u l=3.8u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 800 0 0 {name=M11 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 450 920 0 0 {name=R11 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 690 920 0 0 {name=R12 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 950 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1050 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 450 650 450 670 {lab=outp}
C {lab_pin.sym} 450 650 0 0 {name=l53 lab=outp}
N 690 650 690 670 {lab=outn}
C {lab_pin.sym} 690 650 0 0 {name=l54 lab=outn}
N 450 730 450 750 {lab=bankp1}
N 450 750 570 750 {lab=bankp1}
N 570 750 570 770 {lab=bankp1}
N 450 750 450 890 {lab=bankp1}
C {lab_wire.sym} 450 750 0 0 {name=l55 lab=bankp1}
N 690 730 690 850 {lab=bankn1}
N 690 850 690 890 {lab=bankn1}
N 690 850 570 850 {lab=bankn1}
N 570 850 570 830 {lab=bankn1}
C {lab_wire.sym} 690 850 0 0 {name=l56 lab=bankn1}
N 530 800 510 800 {lab=band1}
C {lab_pin.sym} 510 800 2 1 {name=l57 lab=band1}
N 570 800 590 800 {lab=vss}
C {lab_pin.sym} 590 800 0 0 {name=l58 lab=vss}
N 450 950 450 1000 {lab=off1}
N 450 1000 690 1000 {lab=off1}
N 690 1000 770 1000 {lab=off1}
N 690 950 690 1000 {lab=off1}
C {lab_wire.sym} 690 1000 0 0 {name=l59 lab=off1}
N 770 980 770 1000 {lab=off1}
N 770 1000 770 1020 {lab=off1}
N 730 950 710 950 {lab=band1}
N 710 950 710 1050 {lab=band1}
N 710 1050 730 1050 {lab=band1}
C {lab_pin.sym} 710 950 2 1 {name=l60 lab=band1}
C {lab_pin.sym} 770 920 0 0 {name=l61 lab=vdd}
N 770 950 790 950 {lab=vdd}
C {lab_pin.sym} 790 950 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 770 1080 0 0 {name=l63 lab=vss}
N 770 1050 790 1050 {lab=vss}
C {lab_pin.sym} 790 1050 0 0 {name=l64 lab=vss}
T {bit 2} 880 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=C21 model=cap_cmim w=3.8u l=3.8u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 700 0 0 {name=C22 model=cap_cmim w=3.8u l=3.8u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M21 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 900 920 0 0 {name=R21 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1140 920 0 0 {name=R22 w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 950 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1050 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 650 900 670 {lab=outp}
C {lab_pin.sym} 900 650 0 0 {name=l65 lab=outp}
N 1140 650 1140 670 {lab=outn}
C {lab_pin.sym} 1140 650 0 0 {name=l66 lab=outn}
N 900 730 900 750 {lab=bankp2}
N 900 750 1020 750 {lab=bankp2}
N 1020 750 1020 770 {lab=bankp2}
N 900 750 900 890 {lab=bankp2}
C {lab_wire.sym} 900 750 0 0 {name=l67 lab=bankp2}
N 1140 730 1140 850 {lab=bankn2}
N 1140 850 1140 890 {lab=bankn2}
N 1140 850 1020 850 {lab=bankn2}
N 1020 850 1020 830 {lab=bankn2}
C {lab_wire.sym} 1140 850 0 0 {name=l68 lab=bankn2}
N 980 800 960 800 {lab=band2}
C {lab_pin.sym} 960 800 2 1 {name=l69 lab=band2}
N 1020 800 1040 800 {lab=vss}
C {lab_pin.sym} 1040 800 0 0 {name=l70 lab=vss}
N 900 950 900 1000 {lab=off2}
N 900 1000 1140 1000 {lab=off2}
N 1140 1000 1220 1000 {lab=off2}
N 1140 950 1140 1000 {lab=off2}
C {lab_wire.sym} 1140 1000 0 0 {name=l71 lab=off2}
N 1220 980 1220 1000 {lab=off2}
N 1220 1000 1220 1020 {lab=off2}
N 1180 950 1160 950 {lab=band2}
N 1160 950 1160 1050 {lab=band2}
N 1160 1050 1180 1050 {lab=band2}
C {lab_pin.sym} 1160 950 2 1 {name=l72 lab=band2}
C {lab_pin.sym} 1220 920 0 0 {name=l73 lab=vdd}
N 1220 950 1240 950 {lab=vdd}
C {lab_pin.sym} 1240 950 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1220 1080 0 0 {name=l75 lab=vss}
N 1220 1050 1240 1050 {lab=vss}
C {lab_pin.sym} 1240 1050 0 0 {name=l76 lab=vss}
T {bit 3} 1330 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1350 700 0 0 {name=C31 model=cap_cmim w=3.8u l=3.8u m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1590 700 0 0 {name=C32 model=cap_cmim w=3.8u l=3.8u m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 800 0 0 {name=M31 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1350 920 0 0 {name=R31 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1590 920 0 0 {name=R32 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 950 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1050 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1350 650 1350 670 {lab=outp}
C {lab_pin.sym} 1350 650 0 0 {name=l77 lab=outp}
N 1590 650 1590 670 {lab=outn}
C {lab_pin.sym} 1590 650 0 0 {name=l78 lab=outn}
N 1350 730 1350 750 {lab=bankp3}
N 1350 750 1470 750 {lab=bankp3}
N 1470 750 1470 770 {lab=bankp3}
N 1350 750 1350 890 {lab=bankp3}
C {lab_wire.sym} 1350 750 0 0 {name=l79 lab=bankp3}
N 1590 730 1590 850 {lab=bankn3}
N 1590 850 1590 890 {lab=bankn3}
N 1590 850 1470 850 {lab=bankn3}
N 1470 850 1470 830 {lab=bankn3}
C {lab_wire.sym} 1590 850 0 0 {name=l80 lab=bankn3}
N 1430 800 1410 800 {lab=band3}
C {lab_pin.sym} 1410 800 2 1 {name=l81 lab=band3}
N 1470 800 1490 800 {lab=vss}
C {lab_pin.sym} 1490 800 0 0 {name=l82 lab=vss}
N 1350 950 1350 1000 {lab=off3}
N 1350 1000 1590 1000 {lab=off3}
N 1590 1000 1670 1000 {lab=off3}
N 1590 950 1590 1000 {lab=off3}
C {lab_wire.sym} 1590 1000 0 0 {name=l83 lab=off3}
N 1670 980 1670 1000 {lab=off3}
N 1670 1000 1670 1020 {lab=off3}
N 1630 950 1610 950 {lab=band3}
N 1610 950 1610 1050 {lab=band3}
N 1610 1050 1630 1050 {lab=band3}
C {lab_pin.sym} 1610 950 2 1 {name=l84 lab=band3}
C {lab_pin.sym} 1670 920 0 0 {name=l85 lab=vdd}
N 1670 950 1690 950 {lab=vdd}
C {lab_pin.sym} 1690 950 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1670 1080 0 0 {name=l87 lab=vss}
N 1670 1050 1690 1050 {lab=vss}
C {lab_pin.sym} 1690 1050 0 0 {name=l88 lab=vss}
T {bit 4} 1780 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=C41 model=cap_cmim w=3.8u l=3.8u m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 700 0 0 {name=C42 model=cap_cmim w=3.8u l=3.8u m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=M41 l=0.13u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1800 920 0 0 {name=R41 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2040 920 0 0 {name=R42 w=0.5u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 950 0 0 {name=M42 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1050 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 650 1800 670 {lab=outp}
C {lab_pin.sym} 1800 650 0 0 {name=l89 lab=outp}
N 2040 650 2040 670 {lab=outn}
C {lab_pin.sym} 2040 650 0 0 {name=l90 lab=outn}
N 1800 730 1800 750 {lab=bankp4}
N 1800 750 1920 750 {lab=bankp4}
N 1920 750 1920 770 {lab=bankp4}
N 1800 750 1800 890 {lab=bankp4}
C {lab_wire.sym} 1800 750 0 0 {name=l91 lab=bankp4}
N 2040 730 2040 850 {lab=bankn4}
N 2040 850 2040 890 {lab=bankn4}
N 2040 850 1920 850 {lab=bankn4}
N 1920 850 1920 830 {lab=bankn4}
C {lab_wire.sym} 2040 850 0 0 {name=l92 lab=bankn4}
N 1880 800 1860 800 {lab=band4}
C {lab_pin.sym} 1860 800 2 1 {name=l93 lab=band4}
N 1920 800 1940 800 {lab=vss}
C {lab_pin.sym} 1940 800 0 0 {name=l94 lab=vss}
N 1800 950 1800 1000 {lab=off4}
N 1800 1000 2040 1000 {lab=off4}
N 2040 1000 2120 1000 {lab=off4}
N 2040 950 2040 1000 {lab=off4}
C {lab_wire.sym} 2040 1000 0 0 {name=l95 lab=off4}
N 2120 980 2120 1000 {lab=off4}
N 2120 1000 2120 1020 {lab=off4}
N 2080 950 2060 950 {lab=band4}
N 2060 950 2060 1050 {lab=band4}
N 2060 1050 2080 1050 {lab=band4}
C {lab_pin.sym} 2060 950 2 1 {name=l96 lab=band4}
C {lab_pin.sym} 2120 920 0 0 {name=l97 lab=vdd}
N 2120 950 2140 950 {lab=vdd}
C {lab_pin.sym} 2140 950 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 2120 1080 0 0 {name=l99 lab=vss}
N 2120 1050 2140 1050 {lab=vss}
C {lab_pin.sym} 2140 1050 0 0 {name=l100 lab=vss}
