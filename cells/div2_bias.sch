v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=ibias}
C {ipin.sym} -200 350 0 0 {name=p2 lab=en}
C {opin.sym} 640 20 1 0 {name=p3 lab=vbias}
C {opin.sym} 1100 0 0 0 {name=p4 lab=pbias}
C {iopin.sym} 1200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1200 -170 0 0 {name=p6 lab=vss}
T {tail reference} -120 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -120 20 -120 {lab=ibias}
N 20 -120 20 -60 {lab=ibias}
N 20 -30 20 -60 {lab=ibias}
N -20 0 -20 -60 {lab=ibias}
N -20 -60 20 -60 {lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l11 lab=en_b}
C {lab_pin.sym} 320 150 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 120 2 0 {name=l13 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 120 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 440 150 0 0 {name=l14 lab=vss}
T {soaks up clock feedthrough} 460 160 0 0 0.2 0.2 {}
N 640 20 640 90 {lab=vbias}
T {load reference} 620 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=M7 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 90 640 120 {lab=vbias}
N 640 120 680 120 {lab=vbias}
C {lab_pin.sym} 720 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 120 2 0 {name=l16 lab=vss}
T {2.4u: twice M1, 40 uA into M8} 740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -60 0 0 {name=M8 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -160 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 720 -160 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 680 -160 2 0 {name=l19 lab=en_b}
N 720 -130 720 -90 {}
C {lab_wire.sym} 720 -130 0 0 {name=w20 sig_type=std_logic lab=diode_top}
C {lab_pin.sym} 720 -60 2 0 {name=l21 lab=vdd}
T {M6 opens the diode with en low} 740 -200 0 0 0.2 0.2 {}
N 720 -30 720 0 {lab=pbias}
N 680 -60 660 -60 {lab=pbias}
N 660 -60 660 0 {lab=pbias}
N 660 0 720 0 {lab=pbias}
N 720 0 720 90 {lab=pbias}
T {2.5u: strong enough for 8.9 GHz at slow-cold, weak enough for gain at ss} 740 -100 0 0 0.2 0.2 {}
T {and the loads follow the PMOS threshold as mirrors of this diode} 740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 120 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 880 120 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 840 120 2 0 {name=l24 lab=en_b}
N 880 90 880 0 {lab=pbias}
N 720 0 880 0 {lab=pbias}
T {en low: pbias to vss, loads fully on, outputs at vdd} 900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 30 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 880 0 1000 0 {lab=pbias}
C {lab_pin.sym} 1000 60 0 0 {name=l25 lab=vss}
T {600 fF: holds pbias against} 1020 60 0 0 0.2 0.2 {}
T {the clock through R3, R4} 1020 80 0 0 0.2 0.2 {}
N 1000 0 1100 0 {lab=pbias}
T {enable inverter} -120 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 20 300 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l29 lab=vss}
N 20 330 20 350 {lab=en_b}
N 20 350 20 370 {lab=en_b}
N 20 350 100 350 {lab=en_b}
C {lab_pin.sym} 100 350 2 0 {name=l30 lab=en_b}
N -20 300 -60 300 {lab=en}
N -60 300 -60 350 {lab=en}
N -60 350 -60 400 {lab=en}
N -60 400 -20 400 {lab=en}
N -200 350 -60 350 {lab=en}
T {1.2u: sinks the 20 uA reference} -180 40 0 0 0.2 0.2 {}
T {vbias mirror} 100 -380 0 0 0.4 0.4 {}
N 20 -60 120 -60 {lab=ibias}
N 120 -60 120 0 {lab=ibias}
N 120 0 140 0 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 180 0 2 0 {name=l10 lab=vss}
T {4.8u: four M1, 80 uA} 200 30 0 0 0.2 0.2 {}
N 180 -30 180 -130 {lab=mirror}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -160 0 0 {name=M10 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -160 2 0 {name=l31 lab=vdd}
N 140 -160 120 -160 {lab=mirror}
N 120 -160 120 -130 {lab=mirror}
N 120 -130 180 -130 {lab=mirror}
N 120 -160 120 -210 {lab=mirror}
N 120 -210 360 -210 {lab=mirror}
N 360 -210 360 -160 {lab=mirror}
N 360 -160 380 -160 {lab=mirror}
N 180 -190 180 -240 {lab=mirror_top}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -270 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 180 -270 2 0 {name=l33 lab=vdd}
C {lab_pin.sym} 140 -270 0 0 {name=l34 lab=en_b}
T {M12 opens the mirror with en low} 200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=M11 l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -160 2 0 {name=l35 lab=vdd}
N 420 -190 420 -240 {lab=mirror_top}
N 180 -240 420 -240 {lab=mirror_top}
T {8u/0.26u: 80 uA charges the tail gates about 1 pF in 8 ns after en} 440 -230 0 0 0.2 0.2 {}
N 420 -130 420 90 {lab=vbias}
N 320 90 420 90 {lab=vbias}
N 420 90 440 90 {lab=vbias}
N 440 90 540 90 {lab=vbias}
N 540 90 580 90 {lab=vbias}
N 580 90 640 90 {lab=vbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=M13 l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 120 540 90 {lab=vbias}
C {lab_pin.sym} 580 150 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 580 120 2 0 {name=l37 lab=vss}
T {4.8u: four M1 at four times the current, so the tails keep M1's ratio} 460 200 0 0 0.2 0.2 {}
T {M3 grounds vbias with en low} 340 170 0 0 0.2 0.2 {}
