v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2u l=71.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {9.3 kohm, 36 squares of rppd} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=63.2u l=63.2u m=4 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
T {24 pF in four plates} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2 model=cap_cmim w=23.4u l=23.4u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
T {0.82 pF, the vtune node adds about 0.38 pF} 480 45 0 0 0.2 0.2 {}
