v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -580 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=dnb}
C {opin.sym} -400 -500 0 0 {name=p5 lab=vout}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=preset}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=vmid}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=gain1}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=gain0}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p13 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 0 0 0 {name=xgain1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 220 0 0 0 {name=l3 lab=gain1}
C {lab_pin.sym} 300 0 0 0 {name=l4 lab=gain1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 0 0 0 {name=xgain0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=gain0}
C {lab_pin.sym} 560 0 0 0 {name=l6 lab=gain0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 780 0 0 0 {name=xpreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 740 0 0 0 {name=l7 lab=preset}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=presetb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 20 190 0 0 {name=l11 lab=bsrc}
C {lab_pin.sym} 20 160 0 0 {name=l12 lab=vss}
T {20 uA, 1/6.25 of a 125 uA unit} -40 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 160 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l13 lab=bsrc}
C {lab_pin.sym} 240 160 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 280 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l16 lab=vss}
T {copies the drop of the unit switches} 220 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 130 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 500 160 0 0 {name=l18 lab=en}
C {lab_pin.sym} 540 190 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 540 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 160 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 130 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 760 160 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 800 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 160 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 1020 160 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1060 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1060 160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 160 0 0 {name=MB6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l29 lab=vbpt}
C {lab_pin.sym} 1280 160 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 1320 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l32 lab=vss}
T {10 uA for the pmos tails} 1260 205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 160 0 0 {name=MB7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 190 0 0 {name=l33 lab=vbpt}
C {lab_pin.sym} 1540 160 0 0 {name=l34 lab=vbpt}
C {lab_pin.sym} 1580 130 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1580 160 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN0 l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l37 lab=ndn}
C {lab_pin.sym} -20 320 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 20 350 0 0 {name=l39 lab=ns0}
C {lab_pin.sym} 20 320 0 0 {name=l40 lab=vss}
T {6.25 times MB1 for 125 uA, long for output resistance} -40 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 320 0 0 {name=MNS0 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 0 {name=l41 lab=ns0}
C {lab_pin.sym} 240 320 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 280 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 280 320 0 0 {name=l44 lab=vss}
T {series switch, wide so it stays deep in triode} 220 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 320 0 0 {name=MP0 l=0.5u w=32u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 350 0 0 {name=l45 lab=pup}
C {lab_pin.sym} 500 320 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 540 290 0 0 {name=l47 lab=ps0}
C {lab_pin.sym} 540 320 0 0 {name=l48 lab=vdd}
T {wide for low vsg, headroom at vout 0.9 V} 480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 320 0 0 {name=MPS0 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 350 0 0 {name=l49 lab=ps0}
C {lab_pin.sym} 760 320 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 800 290 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 800 320 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 320 0 0 {name=MRN0 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l53 lab=rdn}
C {lab_pin.sym} 1020 320 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 1060 350 0 0 {name=l55 lab=rns0}
C {lab_pin.sym} 1060 320 0 0 {name=l56 lab=vss}
T {replica, 1/10 of the unit} 1000 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 320 0 0 {name=MRNS0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l57 lab=rns0}
C {lab_pin.sym} 1280 320 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1320 350 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1320 320 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 320 0 0 {name=MRP0 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 350 0 0 {name=l61 lab=rup}
C {lab_pin.sym} 1540 320 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1580 290 0 0 {name=l63 lab=rps0}
C {lab_pin.sym} 1580 320 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 320 0 0 {name=MRPS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 350 0 0 {name=l65 lab=rps0}
C {lab_pin.sym} 1800 320 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1840 290 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1840 320 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MN1 l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l69 lab=ndn}
C {lab_pin.sym} -20 480 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 20 510 0 0 {name=l71 lab=ns1}
C {lab_pin.sym} 20 480 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 480 0 0 {name=MNS1 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l73 lab=ns1}
C {lab_pin.sym} 240 480 0 0 {name=l74 lab=gain0}
C {lab_pin.sym} 280 510 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 480 0 0 {name=MP1 l=0.5u w=32u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 510 0 0 {name=l77 lab=pup}
C {lab_pin.sym} 500 480 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 540 450 0 0 {name=l79 lab=ps1}
C {lab_pin.sym} 540 480 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 480 0 0 {name=MPS1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=l81 lab=ps1}
C {lab_pin.sym} 760 480 0 0 {name=l82 lab=gain0b}
C {lab_pin.sym} 800 450 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 800 480 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 480 0 0 {name=MRN1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l85 lab=rdn}
C {lab_pin.sym} 1020 480 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1060 510 0 0 {name=l87 lab=rns1}
C {lab_pin.sym} 1060 480 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MRNS1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 0 {name=l89 lab=rns1}
C {lab_pin.sym} 1280 480 0 0 {name=l90 lab=gain0}
C {lab_pin.sym} 1320 510 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 480 0 0 {name=MRP1 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 510 0 0 {name=l93 lab=rup}
C {lab_pin.sym} 1540 480 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 1580 450 0 0 {name=l95 lab=rps1}
C {lab_pin.sym} 1580 480 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 480 0 0 {name=MRPS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 510 0 0 {name=l97 lab=rps1}
C {lab_pin.sym} 1800 480 0 0 {name=l98 lab=gain0b}
C {lab_pin.sym} 1840 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1840 480 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MN2 l=0.5u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l101 lab=ndn}
C {lab_pin.sym} -20 640 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 20 670 0 0 {name=l103 lab=ns2}
C {lab_pin.sym} 20 640 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MNS2 l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 0 {name=l105 lab=ns2}
C {lab_pin.sym} 240 640 0 0 {name=l106 lab=gain1}
C {lab_pin.sym} 280 670 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 0 {name=MP2 l=0.5u w=64u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 0 {name=l109 lab=pup}
C {lab_pin.sym} 500 640 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 540 610 0 0 {name=l111 lab=ps2}
C {lab_pin.sym} 540 640 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 640 0 0 {name=MPS2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l113 lab=ps2}
C {lab_pin.sym} 760 640 0 0 {name=l114 lab=gain1b}
C {lab_pin.sym} 800 610 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 800 640 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 640 0 0 {name=MRN2 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 0 {name=l117 lab=rdn}
C {lab_pin.sym} 1020 640 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 1060 670 0 0 {name=l119 lab=rns2}
C {lab_pin.sym} 1060 640 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=MRNS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l121 lab=rns2}
C {lab_pin.sym} 1280 640 0 0 {name=l122 lab=gain1}
C {lab_pin.sym} 1320 670 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1320 640 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 640 0 0 {name=MRP2 l=0.5u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l125 lab=rup}
C {lab_pin.sym} 1540 640 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 1580 610 0 0 {name=l127 lab=rps2}
C {lab_pin.sym} 1580 640 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 640 0 0 {name=MRPS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 670 0 0 {name=l129 lab=rps2}
C {lab_pin.sym} 1800 640 0 0 {name=l130 lab=gain1b}
C {lab_pin.sym} 1840 610 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1840 640 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MSP1 l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l133 lab=vout}
C {lab_pin.sym} -20 800 0 0 {name=l134 lab=upb}
C {lab_pin.sym} 20 770 0 0 {name=l135 lab=pup}
C {lab_pin.sym} 20 800 0 0 {name=l136 lab=vdd}
T {R_on kept small next to the source output resistance} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MSP2 l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 830 0 0 {name=l137 lab=dummy}
C {lab_pin.sym} 240 800 0 0 {name=l138 lab=up}
C {lab_pin.sym} 280 770 0 0 {name=l139 lab=pup}
C {lab_pin.sym} 280 800 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MSN1 l=0.13u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l141 lab=vout}
C {lab_pin.sym} 500 800 0 0 {name=l142 lab=dn}
C {lab_pin.sym} 540 830 0 0 {name=l143 lab=ndn}
C {lab_pin.sym} 540 800 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MSN2 l=0.13u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l145 lab=dummy}
C {lab_pin.sym} 760 800 0 0 {name=l146 lab=dnb}
C {lab_pin.sym} 800 830 0 0 {name=l147 lab=ndn}
C {lab_pin.sym} 800 800 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l149 lab=replica}
C {lab_pin.sym} 1020 800 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1060 770 0 0 {name=l151 lab=rup}
C {lab_pin.sym} 1060 800 0 0 {name=l152 lab=vdd}
T {always on, 1/10 of the steering switch} 1000 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l153 lab=replica}
C {lab_pin.sym} 1280 800 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 1320 830 0 0 {name=l155 lab=rdn}
C {lab_pin.sym} 1320 800 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 800 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l157 lab=dummy}
C {lab_pin.sym} 1560 830 0 0 {name=l158 lab=vss}
T {1 pF holds the dummy node during one-sided pulses} 1520 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 800 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 1820 830 0 0 {name=l160 lab=vdd}
T {2 pF, dominant pole of the replica loop} 1780 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MAN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l161 lab=MAda}
C {lab_pin.sym} -20 960 0 0 {name=l162 lab=replica}
C {lab_pin.sym} 20 990 0 0 {name=l163 lab=MAtn}
C {lab_pin.sym} 20 960 0 0 {name=l164 lab=vss}
T {both pairs so that one conducts over 0.3 to 0.9 V} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 960 0 0 {name=MAN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 240 960 0 0 {name=l166 lab=vout}
C {lab_pin.sym} 280 990 0 0 {name=l167 lab=MAtn}
C {lab_pin.sym} 280 960 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 960 0 0 {name=MAN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 0 {name=l169 lab=MAtn}
C {lab_pin.sym} 500 960 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 540 990 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 540 960 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=MAP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 990 0 0 {name=l173 lab=MAda}
C {lab_pin.sym} 760 960 0 0 {name=l174 lab=MAda}
C {lab_pin.sym} 800 930 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 800 960 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 960 0 0 {name=MAP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 990 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 1020 960 0 0 {name=l178 lab=MAda}
C {lab_pin.sym} 1060 930 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1060 960 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 960 0 0 {name=MAP3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 990 0 0 {name=l181 lab=MAdb}
C {lab_pin.sym} 1280 960 0 0 {name=l182 lab=replica}
C {lab_pin.sym} 1320 930 0 0 {name=l183 lab=MAtp}
C {lab_pin.sym} 1320 960 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 960 0 0 {name=MAP4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 0 {name=l185 lab=vbp}
C {lab_pin.sym} 1540 960 0 0 {name=l186 lab=vout}
C {lab_pin.sym} 1580 930 0 0 {name=l187 lab=MAtp}
C {lab_pin.sym} 1580 960 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 960 0 0 {name=MAP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 990 0 0 {name=l189 lab=MAtp}
C {lab_pin.sym} 1800 960 0 0 {name=l190 lab=vbpt}
C {lab_pin.sym} 1840 930 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1840 960 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MAN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l193 lab=MAdb}
C {lab_pin.sym} -20 1120 0 0 {name=l194 lab=MAdb}
C {lab_pin.sym} 20 1150 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1120 0 0 {name=MAN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l197 lab=vbp}
C {lab_pin.sym} 240 1120 0 0 {name=l198 lab=MAdb}
C {lab_pin.sym} 280 1150 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 280 1120 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MDN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l201 lab=MDda}
C {lab_pin.sym} -20 1280 0 0 {name=l202 lab=vout}
C {lab_pin.sym} 20 1310 0 0 {name=l203 lab=MDtn}
C {lab_pin.sym} 20 1280 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1280 0 0 {name=MDN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1250 0 0 {name=l205 lab=dummy}
C {lab_pin.sym} 240 1280 0 0 {name=l206 lab=dummy}
C {lab_pin.sym} 280 1310 0 0 {name=l207 lab=MDtn}
C {lab_pin.sym} 280 1280 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1280 0 0 {name=MDN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1250 0 0 {name=l209 lab=MDtn}
C {lab_pin.sym} 500 1280 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 540 1310 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 540 1280 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1280 0 0 {name=MDP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1310 0 0 {name=l213 lab=MDda}
C {lab_pin.sym} 760 1280 0 0 {name=l214 lab=MDda}
C {lab_pin.sym} 800 1250 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 800 1280 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1280 0 0 {name=MDP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1310 0 0 {name=l217 lab=dummy}
C {lab_pin.sym} 1020 1280 0 0 {name=l218 lab=MDda}
C {lab_pin.sym} 1060 1250 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1060 1280 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1280 0 0 {name=MDP3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1310 0 0 {name=l221 lab=MDdb}
C {lab_pin.sym} 1280 1280 0 0 {name=l222 lab=vout}
C {lab_pin.sym} 1320 1250 0 0 {name=l223 lab=MDtp}
C {lab_pin.sym} 1320 1280 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1280 0 0 {name=MDP4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1310 0 0 {name=l225 lab=dummy}
C {lab_pin.sym} 1540 1280 0 0 {name=l226 lab=dummy}
C {lab_pin.sym} 1580 1250 0 0 {name=l227 lab=MDtp}
C {lab_pin.sym} 1580 1280 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1280 0 0 {name=MDP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1310 0 0 {name=l229 lab=MDtp}
C {lab_pin.sym} 1800 1280 0 0 {name=l230 lab=vbpt}
C {lab_pin.sym} 1840 1250 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1840 1280 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MDN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l233 lab=MDdb}
C {lab_pin.sym} -20 1440 0 0 {name=l234 lab=MDdb}
C {lab_pin.sym} 20 1470 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1440 0 0 {name=MDN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1410 0 0 {name=l237 lab=dummy}
C {lab_pin.sym} 240 1440 0 0 {name=l238 lab=MDdb}
C {lab_pin.sym} 280 1470 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 280 1440 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MQN1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l241 lab=qda}
C {lab_pin.sym} -20 1600 0 0 {name=l242 lab=vmid}
C {lab_pin.sym} 20 1630 0 0 {name=l243 lab=qtn}
C {lab_pin.sym} 20 1600 0 0 {name=l244 lab=vss}
T {nmos pair, vmid is near vdd/2} -40 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MQN2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l245 lab=pbuf}
C {lab_pin.sym} 240 1600 0 0 {name=l246 lab=pbuf}
C {lab_pin.sym} 280 1630 0 0 {name=l247 lab=qtn}
C {lab_pin.sym} 280 1600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=MQN3 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l249 lab=qtn}
C {lab_pin.sym} 500 1600 0 0 {name=l250 lab=vbn}
C {lab_pin.sym} 540 1630 0 0 {name=l251 lab=qts}
C {lab_pin.sym} 540 1600 0 0 {name=l252 lab=vss}
T {60 uA tail, on only during preset} 480 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MQN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l253 lab=qts}
C {lab_pin.sym} 760 1600 0 0 {name=l254 lab=preset}
C {lab_pin.sym} 800 1630 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MQP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l257 lab=qda}
C {lab_pin.sym} 1020 1600 0 0 {name=l258 lab=qda}
C {lab_pin.sym} 1060 1570 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1060 1600 0 0 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MQP2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1630 0 0 {name=l261 lab=pbuf}
C {lab_pin.sym} 1280 1600 0 0 {name=l262 lab=qda}
C {lab_pin.sym} 1320 1570 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1600 0 0 {name=MQS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l265 lab=vout}
C {lab_pin.sym} 1540 1600 0 0 {name=l266 lab=preset}
C {lab_pin.sym} 1580 1630 0 0 {name=l267 lab=pbuf}
C {lab_pin.sym} 1580 1600 0 0 {name=l268 lab=vss}
T {transmission gate, both halves conduct at vmid} 1520 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1600 0 0 {name=MQS2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1630 0 0 {name=l269 lab=vout}
C {lab_pin.sym} 1800 1600 0 0 {name=l270 lab=presetb}
C {lab_pin.sym} 1840 1570 0 0 {name=l271 lab=pbuf}
C {lab_pin.sym} 1840 1600 0 0 {name=l272 lab=vdd}
