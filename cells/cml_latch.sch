v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 720 -250 0 1 {name=p1 lab=dp}
N 640 -250 720 -250 {lab=dp}
C {ipin.sym} -120 -250 0 0 {name=p2 lab=dn}
N -120 -250 -40 -250 {lab=dn}
C {ipin.sym} 100 -100 0 0 {name=p3 lab=ckp}
N 100 -100 160 -100 {lab=ckp}
C {ipin.sym} 500 -100 0 1 {name=p4 lab=ckn}
N 440 -100 500 -100 {lab=ckn}
C {opin.sym} -420 -340 0 1 {name=p5 lab=qp}
N 0 -340 -420 -340 {lab=qp}
C {opin.sym} 1040 -320 0 0 {name=p6 lab=qn}
N 600 -320 1040 -320 {lab=qn}
C {ipin.sym} -420 -250 0 0 {name=p7 lab=rst}
N -420 -250 -360 -250 {lab=rst}
C {ipin.sym} 120 0 0 0 {name=p8 lab=vtail}
N 120 0 260 0 {lab=vtail}
C {iopin.sym} 300 -500 0 0 {name=p9 lab=vdd}
N 300 -500 300 -460 {lab=vdd}
C {iopin.sym} 300 80 0 1 {name=p10 lab=vss}
N 300 30 300 80 {lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1u l=7.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R2 w=1u l=7.2u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 0 -430 0 -460 {lab=vdd}
N 0 -460 300 -460 {lab=vdd}
N 300 -460 600 -460 {lab=vdd}
N 600 -460 600 -430 {lab=vdd}
T {latch loads} -330 -470 0 0 0.4 0.4 {}
T {1u x 7.2u, about 2 kohm: I_tail R} -330 -420 0 0 0.2 0.2 {}
T {near 0.5 V, 0.35 V at fast-hot-low} -330 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -250 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -250 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -250 0 1 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -250 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -250 0 0 {name=M6 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -250 2 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -250 0 1 {name=M4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -250 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -250 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -250 2 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -250 0 1 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -250 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -320 -220 2 0 {name=l17 lab=vss}
C {lab_pin.sym} 940 -220 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 980 -250 2 0 {name=l19 lab=vss}
N 0 -370 0 -340 {lab=qp}
N 0 -340 0 -300 {lab=qp}
N 0 -300 0 -280 {lab=qp}
N 0 -300 140 -300 {lab=qp}
N 140 -300 140 -280 {lab=qp}
N 0 -300 -320 -300 {lab=qp}
N -320 -300 -320 -280 {lab=qp}
N 420 -250 360 -250 {lab=qp}
N 360 -250 360 -340 {lab=qp}
N 360 -340 0 -340 {lab=qp}
N 600 -370 600 -320 {lab=qn}
N 600 -320 600 -300 {lab=qn}
N 600 -300 600 -280 {lab=qn}
N 600 -300 460 -300 {lab=qn}
N 460 -300 460 -280 {lab=qn}
N 600 -300 940 -300 {lab=qn}
N 940 -300 940 -280 {lab=qn}
N 180 -250 240 -250 {lab=qn}
N 240 -250 240 -320 {lab=qn}
N 240 -320 600 -320 {lab=qn}
T {data pair} -120 -200 0 0 0.4 0.4 {}
T {cross-coupled} 200 -290 0 0 0.4 0.4 {}
T {6u: switches fully with 0.3 V of swing} -120 -175 0 0 0.2 0.2 {}
T {6u: as the data pair, loop gain above 1} 200 -230 0 0 0.2 0.2 {}
T {reset} -430 -195 0 0 0.4 0.4 {}
T {4u: holds qp low against the tail} -430 -170 0 0 0.2 0.2 {}
T {off, matches M8 on qn} 860 -200 0 0 0.2 0.2 {}
N 0 -220 0 -160 {lab=track}
N 0 -160 200 -160 {lab=track}
N 200 -160 600 -160 {lab=track}
N 600 -160 600 -220 {lab=track}
N 200 -160 200 -130 {lab=track}
N 140 -220 140 -200 {lab=hold}
N 140 -200 400 -200 {lab=hold}
N 400 -200 460 -200 {lab=hold}
N 460 -200 460 -220 {lab=hold}
N 400 -200 400 -130 {lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -100 2 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 1 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -100 0 0 {name=l21 lab=vss}
T {clock pair} 600 -140 0 0 0.4 0.4 {}
T {8u: steers the tail with about 0.23 V at its gates at ss;} 600 -110 0 0 0.2 0.2 {}
T {16u loaded I so much that the divide-by-two stayed balanced at ss} 600 -90 0 0 0.2 0.2 {}
N 200 -70 200 -40 {lab=tail}
N 200 -40 300 -40 {lab=tail}
N 300 -40 400 -40 {lab=tail}
N 400 -40 400 -70 {lab=tail}
N 300 -40 300 -30 {lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M1 l=0.26u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 0 2 0 {name=l22 lab=vss}
T {tail} 360 0 0 0 0.4 0.4 {}
T {15u/0.26u: 15 x the bias diode, 0.3 mA;} 360 30 0 0 0.2 0.2 {}
T {saturated with its drain near 0.25 V} 360 50 0 0 0.2 0.2 {}
