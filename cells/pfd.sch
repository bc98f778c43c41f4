v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -340 0 0 {name=p3 lab=up}
C {opin.sym} -400 -320 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -300 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -280 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=vss}
T {phase flops} -90 -110 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -90 580 0 0 {name=l4 sig_type=std_logic lab=fb}
C {lab_pin.sym} -90 600 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 620 0 0 {name=l6 sig_type=std_logic lab=rstb}
T {Q drives only the reset gate, Q_N the outputs} -90 60 0 0 0.2 0.2 {}
T {reset gate} 280 90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 200 0 0 {name=M5 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 200 0 0 {name=M6 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 290 0 0 {name=M4 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 380 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 470 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 380 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 290 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 380 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 470 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 380 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 170 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 170 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 410 0 0 {name=l16 sig_type=std_logic lab=vss}
N 340 230 400 230 {lab=pull}
N 400 230 460 230 {lab=pull}
N 400 230 400 260 {lab=pull}
N 400 320 400 335 {lab=rstb}
N 400 335 400 350 {lab=rstb}
N 400 335 520 335 {lab=rstb}
N 520 335 520 350 {lab=rstb}
C {lab_pin.sym} 520 335 0 1 {name=l17 sig_type=std_logic lab=rstb}
N 400 410 400 440 {lab=stack}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 290 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 290 0 0 {name=l18 sig_type=std_logic lab=en}
N 360 290 360 250 {lab=enb}
N 360 250 470 250 {lab=enb}
N 470 250 470 380 {lab=enb}
N 470 380 480 380 {lab=enb}
N 90 -20 200 -20 {lab=qup}
N 200 -20 200 200 {lab=qup}
N 200 200 300 200 {lab=qup}
N 200 200 200 380 {lab=qup}
N 200 380 360 380 {lab=qup}
N 90 580 240 580 {lab=qdn}
N 240 580 240 470 {lab=qdn}
N 240 470 360 470 {lab=qdn}
N 240 470 240 120 {lab=qdn}
N 240 120 380 120 {lab=qdn}
N 380 120 380 200 {lab=qdn}
N 380 200 420 200 {lab=qdn}
T {0.8u stack sets the reset pulse, 250 to 500 ps over corners} 260 510 0 0 0.2 0.2 {}
T {M3 holds rstb low while en is low, outside the reset loop} 540 420 0 0 0.2 0.2 {}
N 90 0 700 0 {lab=qupb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 -80 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -80 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_}
N 700 0 700 -80 {lab=qupb}
N 700 -80 740 -80 {lab=qupb}
N 820 -80 860 -80 {lab=qupbi}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 90 0 0 {name=Mup1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 90 0 0 {name=Mup2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 90 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 90 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 90 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 90 0 1 {name=l22 sig_type=std_logic lab=vdd}
N 700 0 700 40 {lab=qupb}
N 700 40 780 40 {lab=qupb}
N 780 40 780 60 {lab=qupb}
N 780 40 900 40 {lab=qupb}
N 900 40 900 60 {lab=qupb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 140 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_}
N 780 120 780 140 {lab=qupbp}
N 780 140 900 140 {lab=qupbp}
N 900 140 960 140 {lab=qupbp}
N 900 120 900 140 {lab=qupbp}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -20 0 0 {name=xkup1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 60 0 0 {name=xkup2 VDD=vdd VSS=vss prefix=sg13g2_}
N 940 -80 1120 -80 {lab=upb}
N 1120 -80 1280 -80 {lab=upb}
N 1280 -80 1340 -80 {lab=upb}
N 1120 -80 1120 -20 {lab=upb}
N 1120 -20 1160 -20 {lab=upb}
N 1240 60 1280 60 {lab=upb}
N 1280 60 1280 -80 {lab=upb}
N 1040 140 1140 140 {lab=up}
N 1140 140 1300 140 {lab=up}
N 1300 140 1340 140 {lab=up}
N 1140 140 1140 60 {lab=up}
N 1140 60 1160 60 {lab=up}
N 1240 -20 1300 -20 {lab=up}
N 1300 -20 1300 140 {lab=up}
C {lab_pin.sym} 1340 -80 0 1 {name=l23 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1340 140 0 1 {name=l24 sig_type=std_logic lab=up}
T {up and upb drivers} 700 -170 0 0 0.4 0.4 {}
T {pass gate stands in for one inverter delay} 740 170 0 0 0.2 0.2 {}
T {cross-coupled inv_2 pair holds both edges of} 1160 180 0 0 0.2 0.2 {}
T {up and upb together, so the steering pair} 1160 200 0 0 0.2 0.2 {}
T {is never both off or both on} 1160 220 0 0 0.2 0.2 {}
N 90 600 700 600 {lab=qdnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 520 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 520 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_}
N 700 600 700 520 {lab=qdnb}
N 700 520 740 520 {lab=qdnb}
N 820 520 860 520 {lab=qdnbi}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 690 0 0 {name=Mdn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 690 0 0 {name=Mdn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 690 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 690 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 690 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 700 600 700 640 {lab=qdnb}
N 700 640 780 640 {lab=qdnb}
N 780 640 780 660 {lab=qdnb}
N 780 640 900 640 {lab=qdnb}
N 900 640 900 660 {lab=qdnb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 740 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_}
N 780 720 780 740 {lab=qdnbp}
N 780 740 900 740 {lab=qdnbp}
N 900 740 960 740 {lab=qdnbp}
N 900 720 900 740 {lab=qdnbp}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 580 0 0 {name=xkdn1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 660 0 0 {name=xkdn2 VDD=vdd VSS=vss prefix=sg13g2_}
N 940 520 1120 520 {lab=dnb}
N 1120 520 1280 520 {lab=dnb}
N 1280 520 1340 520 {lab=dnb}
N 1120 520 1120 580 {lab=dnb}
N 1120 580 1160 580 {lab=dnb}
N 1240 660 1280 660 {lab=dnb}
N 1280 660 1280 520 {lab=dnb}
N 1040 740 1140 740 {lab=dn}
N 1140 740 1300 740 {lab=dn}
N 1300 740 1340 740 {lab=dn}
N 1140 740 1140 660 {lab=dn}
N 1140 660 1160 660 {lab=dn}
N 1240 580 1300 580 {lab=dn}
N 1300 580 1300 740 {lab=dn}
C {lab_pin.sym} 1340 520 0 1 {name=l29 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1340 740 0 1 {name=l30 sig_type=std_logic lab=dn}
T {dn and dnb drivers} 700 430 0 0 0.4 0.4 {}
T {pass gate stands in for one inverter delay} 740 770 0 0 0.2 0.2 {}
T {cross-coupled inv_2 pair holds both edges of} 1160 780 0 0 0.2 0.2 {}
T {dn and dnb together, so the steering pair} 1160 800 0 0 0.2 0.2 {}
T {is never both off or both on} 1160 820 0 0 0.2 0.2 {}
