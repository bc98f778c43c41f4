v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ct}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {ind.sym} 0 0 0 0 {name=L1 value=0.296n m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=a1}
T {0.296n a half: 0.6 nH differential at 7.68 GHz with the shunt parts} 40 -50 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R1 value=1.38 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=ct}
T {1.38 ohm a half: Q = 10 at 7.68 GHz} 40 150 0 0 0.2 0.2 {}
C {ind.sym} 200 0 0 0 {name=L2 value=0.296n m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=b}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=b1}
C {res.sym} 200 200 0 0 {name=R2 value=1.38 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=b1}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=ct}
C {capa.sym} 400 0 0 0 {name=C1 value=15f m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=a2}
T {oxide under the winding, estimated} 440 -50 0 0 0.2 0.2 {}
C {res.sym} 400 200 0 0 {name=R3 value=300 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=a2}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=vss}
T {substrate, estimated} 440 150 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C2 value=15f m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=b2}
C {res.sym} 600 200 0 0 {name=R4 value=300 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l15 lab=b2}
C {lab_pin.sym} 600 230 0 0 {name=l16 lab=vss}
C {capa.sym} 800 0 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=b}
T {turn to turn, estimated} 840 -50 0 0 0.2 0.2 {}
