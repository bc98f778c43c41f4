v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=inp}
N -80 0 -20 0 {lab=inp}
C {ipin.sym} 280 0 0 1 {name=p2 lab=inn}
N 220 0 280 0 {lab=inn}
C {opin.sym} 1200 -60 0 0 {name=p3 lab=out}
C {ipin.sym} -220 50 0 0 {name=p4 lab=ibias}
N -220 50 -140 50 {lab=ibias}
C {iopin.sym} 100 -260 0 1 {name=p5 lab=vdd}
N 20 -260 100 -260 {lab=vdd}
C {iopin.sym} 0 220 0 1 {name=p6 lab=vss}
N -100 220 0 220 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 2 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -120 2 0 {name=l9 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -120 2 0 {name=l10 lab=vdd}
N 20 -90 20 -70 {lab=mirror}
N 20 -70 20 -30 {lab=mirror}
N -20 -120 -20 -70 {lab=mirror}
N -20 -70 20 -70 {lab=mirror}
N 140 -120 140 -70 {lab=mirror}
N 140 -70 20 -70 {lab=mirror}
N 20 -150 20 -260 {lab=vdd}
N 180 -150 180 -260 {lab=vdd}
N 180 -260 100 -260 {lab=vdd}
N 180 -90 180 -60 {lab=amp}
N 180 -60 180 -30 {lab=amp}
N 20 30 20 50 {lab=tail}
N 20 50 100 50 {lab=tail}
N 100 50 180 50 {lab=tail}
N 180 50 180 30 {lab=tail}
N 100 50 100 70 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 100 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 100 2 0 {name=l12 lab=vss}
N -140 50 -100 50 {lab=ibias}
N -100 50 -100 70 {lab=ibias}
N -140 50 -140 100 {lab=ibias}
N -140 100 -140 160 {lab=ibias}
N -140 160 40 160 {lab=ibias}
N 40 160 40 100 {lab=ibias}
N 40 100 60 100 {lab=ibias}
N -100 130 -100 220 {lab=vss}
N 0 220 100 220 {lab=vss}
N 100 220 100 130 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 330 -60 1 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 180 -60 300 -60 {lab=amp}
C {sg13g2_pr/rhigh.sym} 460 -260 1 0 {name=R1 w=0.5u l=20u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -120 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -120 2 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 480 -150 2 0 {name=l15 lab=vdd}
C {lab_pin.sym} 480 30 2 0 {name=l16 lab=vss}
N 440 -120 440 -60 {lab=trip}
N 440 -60 440 0 {lab=trip}
N 480 -90 480 -60 {lab=first}
N 480 -60 480 -30 {lab=first}
N 360 -60 420 -60 {lab=trip}
N 420 -60 440 -60 {lab=trip}
N 430 -260 420 -260 {lab=trip}
N 420 -260 420 -60 {lab=trip}
N 490 -260 510 -260 {lab=first}
N 510 -260 510 -60 {lab=first}
N 480 -60 510 -60 {lab=first}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -120 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -120 2 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 0 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 680 -150 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 680 30 2 0 {name=l20 lab=vss}
N 640 -120 640 -60 {lab=first}
N 640 -60 640 0 {lab=first}
N 680 -90 680 -60 {lab=second}
N 680 -60 680 -30 {lab=second}
N 510 -60 640 -60 {lab=first}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -120 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -120 2 0 {name=l21 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 0 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 840 -150 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 840 30 2 0 {name=l24 lab=vss}
N 800 -120 800 -60 {lab=second}
N 800 -60 800 0 {lab=second}
N 840 -90 840 -60 {lab=third}
N 840 -60 840 -30 {lab=third}
N 680 -60 800 -60 {lab=second}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -120 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -120 2 0 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 0 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1000 -150 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1000 30 2 0 {name=l28 lab=vss}
N 960 -120 960 -60 {lab=third}
N 960 -60 960 0 {lab=third}
N 1000 -90 1000 -60 {lab=out}
N 1000 -60 1000 -30 {lab=out}
N 840 -60 960 -60 {lab=third}
N 1000 -60 1200 -60 {lab=out}
T {input amplifier} -260 -330 0 0 0.4 0.4 {}
T {M3, M4 4u: full switching at 0.4 V of input} -260 -305 0 0 0.2 0.2 {}
T {M5, M6 4u: fast mirror pole, so both edges of amp match} -260 -285 0 0 0.2 0.2 {}
T {bias} -260 250 0 0 0.4 0.4 {}
T {M1 1u sinks the 20 uA of ibias, M2 5u: 100 uA tail} -260 275 0 0 0.2 0.2 {}
T {self-biased inverter} 280 -400 0 0 0.4 0.4 {}
T {C1 5u x 5u, about 38 fF; R1 65 kohm rhigh holds trip at the} 280 -375 0 0 0.2 0.2 {}
T {threshold of M7/M8, so the duty does not follow the amp level} 280 -355 0 0 0.2 0.2 {}
T {M7, M8 2u/1u: the same ratio as the chain} 280 100 0 0 0.2 0.2 {}
T {inverter chain} 620 -330 0 0 0.4 0.4 {}
T {2u/1u each: three stages bring 150 mV of input} 620 -305 0 0 0.2 0.2 {}
T {to the rails at slow-cold; the last drives one TSPC clock} 620 -285 0 0 0.2 0.2 {}
