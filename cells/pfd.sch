v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -540 0 0 {name=p3 lab=up}
C {opin.sym} -400 -520 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -500 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -480 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -440 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p9 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 lab=qup}
C {lab_pin.sym} 90 0 0 0 {name=l5 lab=qupb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 260 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 170 -20 0 0 {name=l6 lab=fb}
C {lab_pin.sym} 170 0 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 170 20 0 0 {name=l8 lab=rstb}
C {lab_pin.sym} 350 -20 0 0 {name=l9 lab=qdn}
C {lab_pin.sym} 350 0 0 0 {name=l10 lab=qdnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=en}
C {lab_pin.sym} 560 0 0 0 {name=l12 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l13 lab=rstb}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=qup}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=stack}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vss}
T {W sets the reset pulse, 250 to 500 ps over corners} -40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l17 lab=stack}
C {lab_pin.sym} 240 160 0 0 {name=l18 lab=qdn}
C {lab_pin.sym} 280 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l21 lab=rstb}
C {lab_pin.sym} 500 160 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 160 0 0 {name=M4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l25 lab=rstb}
C {lab_pin.sym} 760 160 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 800 130 0 0 {name=l27 lab=pull}
C {lab_pin.sym} 800 160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=M5 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l29 lab=pull}
C {lab_pin.sym} 1020 160 0 0 {name=l30 lab=qup}
C {lab_pin.sym} 1060 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1060 160 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=M6 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l33 lab=pull}
C {lab_pin.sym} 1280 160 0 0 {name=l34 lab=qdn}
C {lab_pin.sym} 1320 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 160 0 0 {name=l36 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 320 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 320 0 0 {name=l37 lab=qupb}
C {lab_pin.sym} 40 320 0 0 {name=l38 lab=qupbi}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 320 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 320 0 0 {name=l39 lab=qupbi}
C {lab_pin.sym} 300 320 0 0 {name=l40 lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 320 0 0 {name=Mup1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l41 lab=qupbp}
C {lab_pin.sym} 500 320 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 540 350 0 0 {name=l43 lab=qupb}
C {lab_pin.sym} 540 320 0 0 {name=l44 lab=vss}
T {pass gate matches one inverter delay} 480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=Mup2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 350 0 0 {name=l45 lab=qupbp}
C {lab_pin.sym} 760 320 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=qupb}
C {lab_pin.sym} 800 320 0 0 {name=l48 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1040 320 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 320 0 0 {name=l49 lab=qupbp}
C {lab_pin.sym} 1080 320 0 0 {name=l50 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 480 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 480 0 0 {name=l51 lab=qdnb}
C {lab_pin.sym} 40 480 0 0 {name=l52 lab=qdnbi}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 260 480 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 480 0 0 {name=l53 lab=qdnbi}
C {lab_pin.sym} 300 480 0 0 {name=l54 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 480 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=qdnbp}
C {lab_pin.sym} 500 480 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 540 510 0 0 {name=l57 lab=qdnb}
C {lab_pin.sym} 540 480 0 0 {name=l58 lab=vss}
T {pass gate matches one inverter delay} 480 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l59 lab=qdnbp}
C {lab_pin.sym} 760 480 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 800 450 0 0 {name=l61 lab=qdnb}
C {lab_pin.sym} 800 480 0 0 {name=l62 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1040 480 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 480 0 0 {name=l63 lab=qdnbp}
C {lab_pin.sym} 1080 480 0 0 {name=l64 lab=dn}
