v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 600 -290 0 0 {name=p1 lab=ckp}
N 600 -290 640 -290 {lab=ckp}
N 640 -290 640 -250 {lab=ckp}
C {ipin.sym} 760 -290 0 0 {name=p2 lab=ckn}
N 760 -290 800 -290 {lab=ckn}
N 800 -290 800 -250 {lab=ckn}
C {opin.sym} 700 -170 0 0 {name=p3 lab=cp}
N 640 -170 700 -170 {lab=cp}
C {opin.sym} 860 -170 0 0 {name=p4 lab=cn}
N 800 -170 860 -170 {lab=cn}
C {ipin.sym} -100 -120 0 0 {name=p5 lab=ibias}
N -100 -120 0 -120 {lab=ibias}
N 0 -120 0 -50 {lab=ibias}
C {iopin.sym} 100 -230 0 1 {name=p6 lab=vdd}
N 100 -230 180 -230 {lab=vdd}
C {iopin.sym} -100 150 0 1 {name=p7 lab=vss}
N -100 150 0 150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=M1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 0 2 0 {name=l8 lab=vss}
N 0 -50 0 -30 {lab=ibias}
N -40 0 -40 -50 {lab=ibias}
N -40 -50 0 -50 {lab=ibias}
N 0 -50 100 -50 {lab=ibias}
N 100 -50 100 0 {lab=ibias}
N 100 0 140 0 {lab=ibias}
T {tail reference} -160 -200 0 0 0.4 0.4 {}
T {1u/0.26u: the latch tails are 15 x} -160 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=M2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 2 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -150 0 0 {name=M3 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -150 2 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -150 0 0 {name=M4 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -150 2 0 {name=l11 lab=vdd}
N 180 -120 180 -100 {lab=mirror}
N 180 -100 180 -30 {lab=mirror}
N 140 -150 140 -100 {lab=mirror}
N 140 -100 180 -100 {lab=mirror}
N 180 -100 260 -100 {lab=mirror}
N 260 -100 260 -150 {lab=mirror}
N 260 -150 300 -150 {lab=mirror}
N 180 -230 180 -180 {lab=vdd}
N 180 -230 340 -230 {lab=vdd}
N 340 -230 340 -180 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M5 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 2 0 {name=l12 lab=vss}
N 340 -120 340 -60 {lab=vckb}
N 340 -60 340 -30 {lab=vckb}
N 300 0 300 -60 {lab=vckb}
N 300 -60 340 -60 {lab=vckb}
C {sg13g2_pr/rppd.sym} 340 90 0 0 {name=R5 w=1u l=44u model=rppd body=vss b=0 m=1 spiceprefix=X}
N 340 30 340 60 {lab=shift}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 340 -60 480 -60 {lab=vckb}
N 480 -60 480 -30 {lab=vckb}
N 0 30 0 150 {lab=vss}
N 0 150 180 150 {lab=vss}
N 180 30 180 150 {lab=vss}
N 180 150 340 150 {lab=vss}
N 340 120 340 150 {lab=vss}
N 340 150 480 150 {lab=vss}
N 480 150 480 30 {lab=vss}
T {clock bias replica} 160 190 0 0 0.4 0.4 {}
T {M5 1.05u: the clock pair device (8u) at half the tail current, scaled to 20 uA, so} 160 215 0 0 0.2 0.2 {}
T {vckb sits at that Vgs plus 20 uA x 12.5 kohm (R5, 1u x 44u) and the tail node near 0.25 V} 160 235 0 0 0.2 0.2 {}
T {M3, M4 2u/0.26u: unity mirror of the 20 uA; C3 6u x 6u, about 55 fF, holds vckb} 160 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -220 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -220 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 -120 0 0 {name=R3 w=0.5u l=4u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 800 -120 0 0 {name=R4 w=0.5u l=4u model=rhigh body=vss b=0 m=1 spiceprefix=X}
N 640 -190 640 -170 {lab=cp}
N 640 -170 640 -150 {lab=cp}
N 800 -190 800 -170 {lab=cn}
N 800 -170 800 -150 {lab=cn}
N 480 -60 640 -60 {lab=vckb}
N 640 -90 640 -60 {lab=vckb}
N 640 -60 800 -60 {lab=vckb}
N 800 -60 800 -90 {lab=vckb}
T {clock coupling} 900 -330 0 0 0.4 0.4 {}
T {C1, C2 6u x 6u, about 55 fF: about 0.7 of the clock, in series with the 8u gates} 900 -300 0 0 0.2 0.2 {}
T {adds about 16 fF to each divider output, as the first feedback divider did} 900 -280 0 0 0.2 0.2 {}
T {R3, R4 13 kohm rhigh: high-pass near 50 MHz} 900 -100 0 0 0.2 0.2 {}
