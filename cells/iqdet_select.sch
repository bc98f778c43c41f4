v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=gp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=gn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=dap}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=dan}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=dbp}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=dbn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=swap}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=sel1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=sel0}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=en}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=clk}
C {opin.sym} -400 -180 0 0 {name=p12 lab=cp}
C {opin.sym} -400 -160 0 0 {name=p13 lab=cn}
C {opin.sym} -400 -140 0 0 {name=p14 lab=ck}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=swap}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=swapb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=sel1}
C {lab_pin.sym} 340 0 0 0 {name=l4 lab=sel1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=sel0b}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 900 0 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 -20 0 0 {name=l7 lab=sel1}
C {lab_pin.sym} 840 20 0 0 {name=l8 lab=sel0}
C {lab_pin.sym} 960 0 0 0 {name=l9 lab=phase}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 0 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 -20 0 0 {name=l10 lab=sel1b}
C {lab_pin.sym} 1140 20 0 0 {name=l11 lab=sel0}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=dutyi}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 0 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 -20 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 1440 20 0 0 {name=l14 lab=sel0b}
C {lab_pin.sym} 1560 0 0 0 {name=l15 lab=dutyq}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 180 0 0 {name=l16 lab=dutyi}
C {lab_pin.sym} -60 220 0 0 {name=l17 lab=swapb}
C {lab_pin.sym} 60 200 0 0 {name=l18 lab=astraight}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 180 0 0 {name=l19 lab=dutyq}
C {lab_pin.sym} 240 220 0 0 {name=l20 lab=swap}
C {lab_pin.sym} 360 200 0 0 {name=l21 lab=acrossed}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 200 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 180 0 0 {name=l22 lab=dutyi}
C {lab_pin.sym} 540 220 0 0 {name=l23 lab=swap}
C {lab_pin.sym} 660 200 0 0 {name=l24 lab=bfromi}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 200 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 180 0 0 {name=l25 lab=dutyq}
C {lab_pin.sym} 840 220 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 960 200 0 0 {name=l27 lab=bfromq}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1200 200 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1140 180 0 0 {name=l28 lab=bfromi}
C {lab_pin.sym} 1140 220 0 0 {name=l29 lab=bfromq}
C {lab_pin.sym} 1260 200 0 0 {name=l30 lab=bstraight}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 200 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 180 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1440 220 0 0 {name=l32 lab=en}
C {lab_pin.sym} 1560 200 0 0 {name=l33 lab=ck}
T {no clock and so no current while disabled} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 400 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 400 0 0 {name=l34 lab=phase}
C {lab_pin.sym} 40 400 0 0 {name=l35 lab=phaseb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 400 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 400 0 0 {name=l36 lab=astraight}
C {lab_pin.sym} 340 400 0 0 {name=l37 lab=astraightb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 400 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 400 0 0 {name=l38 lab=acrossed}
C {lab_pin.sym} 640 400 0 0 {name=l39 lab=acrossedb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=x16 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l40 lab=bstraight}
C {lab_pin.sym} 940 400 0 0 {name=l41 lab=bstraightb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1180 400 0 0 {name=l43 lab=phase}
C {lab_pin.sym} 1220 430 0 0 {name=l44 lab=cp}
C {lab_pin.sym} 1220 400 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 400 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1480 400 0 0 {name=l47 lab=phaseb}
C {lab_pin.sym} 1520 370 0 0 {name=l48 lab=cp}
C {lab_pin.sym} 1520 400 0 0 {name=l49 lab=vdd}
T {DC path, minimum size for low charge injection} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l50 lab=gn}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=phase}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=cn}
C {lab_pin.sym} 20 600 0 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 280 600 0 0 {name=l55 lab=phaseb}
C {lab_pin.sym} 320 570 0 0 {name=l56 lab=cn}
C {lab_pin.sym} 320 600 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l58 lab=dap}
C {lab_pin.sym} 580 600 0 0 {name=l59 lab=astraight}
C {lab_pin.sym} 620 630 0 0 {name=l60 lab=cp}
C {lab_pin.sym} 620 600 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=M6 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l62 lab=dap}
C {lab_pin.sym} 880 600 0 0 {name=l63 lab=astraightb}
C {lab_pin.sym} 920 570 0 0 {name=l64 lab=cp}
C {lab_pin.sym} 920 600 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l66 lab=dan}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=astraight}
C {lab_pin.sym} 1220 630 0 0 {name=l68 lab=cn}
C {lab_pin.sym} 1220 600 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M8 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l70 lab=dan}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=astraightb}
C {lab_pin.sym} 1520 570 0 0 {name=l72 lab=cn}
C {lab_pin.sym} 1520 600 0 0 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l74 lab=dap}
C {lab_pin.sym} -20 800 0 0 {name=l75 lab=acrossed}
C {lab_pin.sym} 20 830 0 0 {name=l76 lab=cn}
C {lab_pin.sym} 20 800 0 0 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 800 0 0 {name=M10 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l78 lab=dap}
C {lab_pin.sym} 280 800 0 0 {name=l79 lab=acrossedb}
C {lab_pin.sym} 320 770 0 0 {name=l80 lab=cn}
C {lab_pin.sym} 320 800 0 0 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l82 lab=dan}
C {lab_pin.sym} 580 800 0 0 {name=l83 lab=acrossed}
C {lab_pin.sym} 620 830 0 0 {name=l84 lab=cp}
C {lab_pin.sym} 620 800 0 0 {name=l85 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=M12 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l86 lab=dan}
C {lab_pin.sym} 880 800 0 0 {name=l87 lab=acrossedb}
C {lab_pin.sym} 920 770 0 0 {name=l88 lab=cp}
C {lab_pin.sym} 920 800 0 0 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l90 lab=dbp}
C {lab_pin.sym} 1180 800 0 0 {name=l91 lab=bstraight}
C {lab_pin.sym} 1220 830 0 0 {name=l92 lab=cp}
C {lab_pin.sym} 1220 800 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 800 0 0 {name=M14 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 830 0 0 {name=l94 lab=dbp}
C {lab_pin.sym} 1480 800 0 0 {name=l95 lab=bstraightb}
C {lab_pin.sym} 1520 770 0 0 {name=l96 lab=cp}
C {lab_pin.sym} 1520 800 0 0 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l98 lab=dbn}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=bstraight}
C {lab_pin.sym} 20 1030 0 0 {name=l100 lab=cn}
C {lab_pin.sym} 20 1000 0 0 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M16 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l102 lab=dbn}
C {lab_pin.sym} 280 1000 0 0 {name=l103 lab=bstraightb}
C {lab_pin.sym} 320 970 0 0 {name=l104 lab=cn}
C {lab_pin.sym} 320 1000 0 0 {name=l105 lab=vdd}
