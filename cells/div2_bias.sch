v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 -120 0 0 {name=p1 lab=ibias}
C {ipin.sym} -760 350 0 0 {name=p2 lab=en}
C {opin.sym} 640 20 1 0 {name=p3 lab=vbias}
C {opin.sym} 1100 0 0 0 {name=p4 lab=pbias}
C {iopin.sym} 1200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1200 -170 0 0 {name=p6 lab=vss}
T {tail reference} -120 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -760 -120 20 -120 {lab=ibias}
N 20 -120 20 -60 {lab=ibias}
N 20 -60 20 -30 {lab=ibias}
N -20 0 -20 -60 {lab=ibias}
N -20 -60 20 -60 {lab=ibias}
N 20 -60 80 -60 {lab=ibias}
N 80 -60 120 -60 {lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=vss}
T {1.2u: 20 uA at the density the tails} -200 40 0 0 0.2 0.2 {}
T {were sized for, vbias is its Vgs} -200 60 0 0 0.2 0.2 {}
T {start-up boost} 100 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -60 120 0 {lab=ibias}
N 120 0 140 0 {lab=ibias}
C {lab_pin.sym} 180 0 2 0 {name=l9 lab=vss}
T {9.6u: eight M1, 160 uA} 200 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 30 180 50 {lab=src2}
C {lab_pin.sym} 140 80 0 0 {name=l10 lab=boost}
C {lab_pin.sym} 180 80 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 110 0 0 {name=l12 lab=vss}
T {M14 stops M2 at the hand-over} 100 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M10 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M11 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 2 0 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -160 2 0 {name=l14 lab=vdd}
N 180 -130 180 -50 {lab=mirror}
N 180 -50 180 -30 {lab=mirror}
N 140 -160 120 -160 {lab=mirror}
N 120 -160 120 -130 {lab=mirror}
N 120 -130 180 -130 {lab=mirror}
N 120 -160 120 -210 {lab=mirror}
N 120 -210 360 -210 {lab=mirror}
N 360 -210 360 -160 {lab=mirror}
N 360 -160 380 -160 {lab=mirror}
T {32u/0.26u: low Vsg keeps M2's drain near M1's} 440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -270 0 0 {name=M12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 180 -270 2 0 {name=l16 lab=vdd}
C {lab_pin.sym} 140 -270 0 0 {name=l17 lab=en_b}
N 180 -240 180 -190 {lab=mirror_top}
N 180 -240 420 -240 {lab=mirror_top}
N 420 -240 420 -190 {lab=mirror_top}
T {16u: small drop at 320 uA} 200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -100 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 280 -100 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 240 -100 0 0 {name=l20 lab=boost}
N 280 -70 280 -50 {lab=mirror}
N 280 -50 180 -50 {lab=mirror}
T {8u: turns M11 off at once} 300 -60 0 0 0.2 0.2 {}
N 420 -130 420 90 {lab=vbias}
N 240 90 320 90 {lab=vbias}
N 320 90 420 90 {lab=vbias}
N 420 90 440 90 {lab=vbias}
N 440 90 540 90 {lab=vbias}
N 540 90 580 90 {lab=vbias}
N 580 90 640 90 {lab=vbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l21 lab=en_b}
C {lab_pin.sym} 320 150 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 120 2 0 {name=l23 lab=vss}
T {M3 grounds vbias with en low} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 120 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l24 lab=vss}
T {soaks up clock feedthrough} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=M13 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 120 540 90 {lab=vbias}
C {lab_pin.sym} 580 120 2 0 {name=l25 lab=vss}
N 580 150 580 170 {lab=src13}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 200 0 0 {name=l26 lab=boost}
C {lab_pin.sym} 580 200 2 0 {name=l27 lab=vss}
C {lab_pin.sym} 580 230 0 0 {name=l28 lab=vss}
T {9.6u: eight M1 at eight times the current} 460 260 0 0 0.2 0.2 {}
T {M16 takes M13 out at the hand-over} 460 280 0 0 0.2 0.2 {}
T {load reference} 620 -300 0 0 0.4 0.4 {}
N 640 20 640 90 {lab=vbias}
N 640 90 640 120 {lab=vbias}
N 640 120 680 120 {lab=vbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=M7 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 720 120 2 0 {name=l30 lab=vss}
T {2.4u: twice M1, 40 uA into M8} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M8 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 720 -160 2 0 {name=l32 lab=vdd}
C {lab_pin.sym} 680 -160 0 0 {name=l33 lab=en_b}
N 720 -130 720 -90 {lab=diode_top}
C {lab_pin.sym} 720 -60 2 0 {name=l34 lab=vdd}
T {M6 opens the diode with en low} 740 -200 0 0 0.2 0.2 {}
N 720 -30 720 0 {lab=pbias}
N 680 -60 660 -60 {lab=pbias}
N 660 -60 660 0 {lab=pbias}
N 660 0 720 0 {lab=pbias}
N 720 0 720 90 {lab=pbias}
T {2.5u: strong enough for 8.9 GHz at slow-cold, weak enough for gain at ss} 740 -100 0 0 0.2 0.2 {}
T {and the loads follow the PMOS threshold as mirrors of this diode} 740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 120 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 880 120 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 840 120 0 0 {name=l37 lab=en_b}
N 880 90 880 0 {lab=pbias}
N 720 0 880 0 {lab=pbias}
T {en low: pbias to vss, loads fully on, outputs at vdd} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 30 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 880 0 1000 0 {lab=pbias}
N 1000 0 1100 0 {lab=pbias}
N 1100 0 1200 0 {lab=pbias}
N 1200 0 1260 0 {lab=pbias}
C {lab_pin.sym} 1000 60 0 0 {name=l38 lab=vss}
T {600 fF: holds pbias against} 1020 60 0 0 0.2 0.2 {}
T {the clock through R3} 1020 80 0 0 0.2 0.2 {}
T {hand-over switch} 20 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 300 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -60 80 250 {lab=ibias}
N 80 250 80 270 {lab=ibias}
N 80 250 220 250 {lab=ibias}
N 220 250 220 270 {lab=ibias}
N 80 330 80 350 {lab=vbias}
N 80 350 220 350 {lab=vbias}
N 220 330 220 350 {lab=vbias}
N 220 350 240 350 {lab=vbias}
N 240 350 240 90 {lab=vbias}
C {lab_pin.sym} 40 300 0 0 {name=l39 lab=settled}
C {lab_pin.sym} 80 300 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=boost}
C {lab_pin.sym} 220 300 2 0 {name=l42 lab=vdd}
T {2u: little charge into vbias and ibias} 260 380 0 0 0.2 0.2 {}
T {when it closes} 260 400 0 0 0.2 0.2 {}
T {enable inverter} -640 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -480 300 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} -480 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -480 400 2 0 {name=l46 lab=vss}
N -480 330 -480 350 {lab=en_b}
N -480 350 -480 370 {lab=en_b}
N -480 350 -400 350 {lab=en_b}
C {lab_pin.sym} -400 350 2 0 {name=l47 lab=en_b}
N -520 300 -560 300 {lab=en}
N -560 300 -560 350 {lab=en}
N -560 350 -560 400 {lab=en}
N -560 400 -520 400 {lab=en}
N -760 350 -640 350 {lab=en}
N -640 350 -560 350 {lab=en}
T {boost timer} -640 470 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -640 520 0 0 {name=R1 w=0.5u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
N -640 350 -640 490 {lab=en}
N -640 550 -640 610 {lab=x}
N -640 610 -580 610 {lab=x}
N -580 610 -500 610 {lab=x}
N -500 610 -440 610 {lab=x}
C {sg13g2_pr/cap_cmim.sym} -580 640 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -580 670 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 640 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 610 -500 610 {lab=x}
C {lab_pin.sym} -540 640 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} -500 670 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -500 640 2 0 {name=l51 lab=vss}
T {81.4 k, 296 fF: hand-over 15 to 24 ns after en,} -760 720 0 0 0.2 0.2 {}
T {after the boost has brought vbias up} -760 740 0 0 0.2 0.2 {}
T {M17 empties C3 with en low} -560 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 560 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 660 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 530 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -380 560 2 0 {name=l53 lab=vdd}
C {lab_pin.sym} -380 690 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -380 660 2 0 {name=l55 lab=vss}
N -440 560 -420 560 {lab=x}
N -440 560 -440 610 {lab=x}
N -440 610 -440 660 {lab=x}
N -440 660 -420 660 {lab=x}
N -380 590 -380 610 {lab=a}
N -380 610 -380 630 {lab=a}
N -380 610 -350 610 {lab=a}
N -350 610 -320 610 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 560 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 660 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 530 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} -260 560 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} -260 690 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -260 660 2 0 {name=l59 lab=vss}
N -320 560 -300 560 {lab=a}
N -320 560 -320 610 {lab=a}
N -320 610 -320 660 {lab=a}
N -320 660 -300 660 {lab=a}
N -260 590 -260 610 {lab=b}
N -260 610 -260 630 {lab=b}
N -260 610 -230 610 {lab=b}
N -230 610 -200 610 {lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 560 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 660 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 530 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} -140 560 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} -140 690 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -140 660 2 0 {name=l63 lab=vss}
N -200 560 -180 560 {lab=b}
N -200 560 -200 610 {lab=b}
N -200 610 -200 660 {lab=b}
N -200 660 -180 660 {lab=b}
N -140 590 -140 610 {lab=boost}
N -140 610 -140 630 {lab=boost}
N -140 610 -110 610 {lab=boost}
N -110 610 -80 610 {lab=boost}
C {lab_pin.sym} -110 610 2 0 {name=l64 lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 560 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 660 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 530 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 560 2 0 {name=l66 lab=vdd}
C {lab_pin.sym} -20 690 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -20 660 2 0 {name=l68 lab=vss}
N -80 560 -60 560 {lab=boost}
N -80 560 -80 610 {lab=boost}
N -80 610 -80 660 {lab=boost}
N -80 660 -60 660 {lab=boost}
N -20 590 -20 610 {lab=settled}
N -20 610 -20 630 {lab=settled}
N -20 610 10 610 {lab=settled}
N 10 610 40 610 {lab=settled}
C {lab_pin.sym} 10 610 2 0 {name=l69 lab=settled}
T {inverters square the RC ramp, boost high while C3 charges} -440 760 0 0 0.2 0.2 {}
T {1.2u: drive the switch gates} -200 780 0 0 0.2 0.2 {}
T {pbias boost} 1180 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -260 0 0 {name=M32 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -290 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1260 -260 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1220 -260 0 0 {name=l72 lab=en_b}
N 1260 -230 1260 -190 {lab=boost_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -160 0 0 {name=M29 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -160 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1220 -160 0 0 {name=l74 lab=settled}
N 1260 -130 1260 -90 {lab=boost_diode}
T {M32, M29 16u in series: the drop of M6 at 160 uA} 1300 -300 0 0 0.2 0.2 {}
T {M29 opens the leg at the hand-over, M32 with en low} 1300 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 0 {name=M28 l=0.13u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -60 2 0 {name=l75 lab=vdd}
N 1260 -30 1260 0 {lab=pbias}
N 1220 -60 1200 -60 {lab=pbias}
N 1200 -60 1200 0 {lab=pbias}
T {10u: four M8 at four times its current, same pbias,} 1300 -100 0 0 0.2 0.2 {}
T {five times the gm: pbias settles in about a ns} 1300 -80 0 0 0.2 0.2 {}
T {after the tank's common-mode fall at wake-up} 1300 -60 0 0 0.2 0.2 {}
N 1260 0 1260 90 {lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=M30 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l76 lab=vbias}
C {lab_pin.sym} 1260 120 2 0 {name=l77 lab=vss}
N 1260 150 1260 170 {lab=boost_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 200 0 0 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 200 0 0 {name=l78 lab=boost}
C {lab_pin.sym} 1260 200 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1260 230 0 0 {name=l80 lab=vss}
T {9.6u: four M7, 160 uA while boost is high} 1300 110 0 0 0.2 0.2 {}
T {M31 8u stops it at the hand-over} 1300 130 0 0 0.2 0.2 {}
