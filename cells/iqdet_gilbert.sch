v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=hap}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=han}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=lap}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=lan}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=hbp}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=hbn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=lbp}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=lbn}
C {opin.sym} -400 -240 0 0 {name=p9 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=nbias}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 2.0u: switched by the 0.3 V swing of its driver} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=x1n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=lbn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=tail1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=rawp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=hap}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=x1p}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {W 2.0u: small load on the driver, so both ports see equal delay} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=rawn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=han}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=x1p}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=rawn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=hap}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=x1n}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=rawp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=han}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=x1n}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.5u w=4.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=tail1}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {2 times the bias diode, 40 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M8 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=x2p}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=lap}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=tail2}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=x2n}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=lan}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=tail2}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=rawp}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=hbp}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=x2p}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M11 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=rawn}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=hbn}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=x2p}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=rawn}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=hbp}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=x2n}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=rawp}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=hbn}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=x2n}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M14 l=0.5u w=4.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=tail2}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R1 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l58 lab=rawp}
T {5000 ohm shared by both cores: full scale 400 mV} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=R2 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l60 lab=rawn}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1 model=cap_cmim w=7.1u l=7.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l61 lab=rawp}
C {lab_pin.sym} 1200 430 0 0 {name=l62 lab=rawn}
T {75 fF across the loads: first pole 0.75 ns} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=R3 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=rawp}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=outp}
T {5000 ohm with the next cap: second pole 0.75 ns} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l65 lab=rawn}
C {lab_pin.sym} 0 630 0 0 {name=l66 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 300 630 0 0 {name=l68 lab=vss}
T {150 fF per side: sqrt(2kT/C) = 0.23 mV rms across both} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 600 630 0 0 {name=l70 lab=vss}
