v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -900 -680 0 0 {name=p2 lab=upb}
C {ipin.sym} -900 -660 0 0 {name=p3 lab=dn}
C {ipin.sym} -900 -640 0 0 {name=p4 lab=dnb}
C {opin.sym} -900 -620 0 0 {name=p5 lab=vout}
C {ipin.sym} -900 -600 0 0 {name=p6 lab=ibias}
C {ipin.sym} -900 -580 0 0 {name=p7 lab=en}
C {ipin.sym} -900 -560 0 0 {name=p8 lab=preset}
C {ipin.sym} -900 -540 0 0 {name=p9 lab=vmid}
C {ipin.sym} -900 -520 0 0 {name=p10 lab=gain1}
C {ipin.sym} -900 -500 0 0 {name=p11 lab=gain0}
C {iopin.sym} -900 -480 0 0 {name=p12 lab=vdd}
C {iopin.sym} -900 -460 0 0 {name=p13 lab=vss}
T {control inverters} -900 -380 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -300 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -840 -300 0 0 {name=l1 lab=en}
C {lab_pin.sym} -760 -300 0 1 {name=l2 lab=enb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -300 0 0 {name=xgain1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -640 -300 0 0 {name=l3 lab=gain1}
C {lab_pin.sym} -560 -300 0 1 {name=l4 lab=gain1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -300 0 0 {name=xgain0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -300 0 0 {name=l5 lab=gain0}
C {lab_pin.sym} -360 -300 0 1 {name=l6 lab=gain0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -300 0 0 {name=xpreset VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -300 0 0 {name=l7 lab=preset}
C {lab_pin.sym} -160 -300 0 1 {name=l8 lab=presetb}
T {bias mirror} -900 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 0 0 0 {name=MB1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -780 0 0 1 {name=l9 lab=vss}
T {20 uA, 1/6.25 of a 125 uA unit} -685 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 100 0 0 {name=MB2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 100 -780 130 {lab=vss}
C {lab_pin.sym} -820 100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -780 130 0 1 {name=l11 lab=vss}
T {copies the drop of the unit switches} -685 90 0 0 0.15 0.15 {}
N -780 30 -780 70 {lab=bsrc}
N -820 0 -820 -50 {lab=ibias}
N -820 -50 -780 -50 {lab=ibias}
N -780 -50 -780 -30 {lab=ibias}
N -780 -30 -780 -80 {lab=ibias}
C {lab_pin.sym} -780 -80 0 0 {name=l12 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 0 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -530 -30 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} -570 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} -530 0 0 1 {name=l15 lab=vss}
T {passes the diode gate to vbn} -435 -10 0 0 0.15 0.15 {}
N -530 30 -530 60 {lab=ibias}
C {lab_pin.sym} -530 60 0 0 {name=l16 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -550 160 0 0 {name=MB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -530 160 -530 190 {lab=vss}
C {lab_pin.sym} -530 130 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} -570 160 0 0 {name=l18 lab=enb}
C {lab_pin.sym} -530 190 0 1 {name=l19 lab=vss}
T {holds vbn low when off} -435 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -280 0 -280 -30 {lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l20 lab=vbp}
C {lab_pin.sym} -320 0 0 0 {name=l21 lab=en}
C {lab_pin.sym} -280 -30 0 1 {name=l22 lab=vdd}
T {holds vbp high when off} -185 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 0 0 0 {name=MB7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -30 0 -30 -30 {lab=vdd}
C {lab_pin.sym} -30 -30 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 100 0 0 {name=MB6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -30 100 -30 130 {lab=vss}
C {lab_pin.sym} -70 100 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} -30 130 0 1 {name=l25 lab=vss}
T {10 uA for the pmos tails} 65 90 0 0 0.15 0.15 {}
N -30 30 -30 70 {lab=vbpt}
N -70 0 -70 50 {lab=vbpt}
N -70 50 -30 50 {lab=vbpt}
N -30 50 30 50 {lab=vbpt}
C {lab_pin.sym} 30 50 0 1 {name=l26 lab=vbpt}
T {cascode gate bias} 150 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MC2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 0 220 -30 {lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l27 lab=vbpt}
C {lab_pin.sym} 220 -30 0 1 {name=l28 lab=vdd}
T {5 uA} 315 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MC1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 100 220 130 {lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l29 lab=vss}
T {narrow diode, vcn one vdsat above a cascode vgs} 315 90 0 0 0.15 0.15 {}
N 220 30 220 70 {lab=vcn}
N 180 100 180 50 {lab=vcn}
N 180 50 220 50 {lab=vcn}
N 220 50 280 50 {lab=vcn}
C {lab_pin.sym} 280 50 0 1 {name=l30 lab=vcn}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=MC3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 570 0 570 -30 {lab=vdd}
C {lab_pin.sym} 570 -30 0 1 {name=l31 lab=vdd}
T {wide diode, vcp one vdsat below a cascode vsg} 665 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 570 100 570 130 {lab=vss}
C {lab_pin.sym} 530 100 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 570 130 0 1 {name=l33 lab=vss}
T {5 uA} 665 90 0 0 0.15 0.15 {}
N 570 30 570 70 {lab=vcp}
N 530 0 530 50 {lab=vcp}
N 530 50 570 50 {lab=vcp}
N 570 50 630 50 {lab=vcp}
C {lab_pin.sym} 630 50 0 1 {name=l34 lab=vcp}
T {output units} -900 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 500 0 0 {name=MPS0 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 500 -780 470 {lab=vdd}
C {lab_pin.sym} -820 500 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -780 470 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 600 0 0 {name=MP0 l=0.5u w=32u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 600 0 0 {name=l37 lab=vbp}
C {lab_pin.sym} -780 600 0 1 {name=l38 lab=vdd}
N -780 530 -780 570 {lab=ps0}
N -780 630 -780 680 {lab=pup}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1020 0 0 {name=MN0 l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 1020 0 0 {name=l39 lab=vbn}
C {lab_pin.sym} -780 1020 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 1120 0 0 {name=MNS0 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 1120 -780 1150 {lab=vss}
C {lab_pin.sym} -820 1120 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -780 1150 0 1 {name=l42 lab=vss}
N -780 1050 -780 1090 {lab=ns0}
N -780 990 -780 950 {lab=ndn}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 500 0 0 {name=MPS1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
N -520 500 -520 470 {lab=vdd}
C {lab_pin.sym} -560 500 0 0 {name=l43 lab=gain0b}
C {lab_pin.sym} -520 470 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 600 0 0 {name=MP1 l=0.5u w=32u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 600 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} -520 600 0 1 {name=l46 lab=vdd}
N -520 530 -520 570 {lab=ps1}
N -520 630 -520 680 {lab=pup}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 1020 0 0 {name=MN1 l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 1020 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} -520 1020 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 1120 0 0 {name=MNS1 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N -520 1120 -520 1150 {lab=vss}
C {lab_pin.sym} -560 1120 0 0 {name=l49 lab=gain0}
C {lab_pin.sym} -520 1150 0 1 {name=l50 lab=vss}
N -520 1050 -520 1090 {lab=ns1}
N -520 990 -520 950 {lab=ndn}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 500 0 0 {name=MPS2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N -260 500 -260 470 {lab=vdd}
C {lab_pin.sym} -300 500 0 0 {name=l51 lab=gain1b}
C {lab_pin.sym} -260 470 0 1 {name=l52 lab=vdd}
T {series switch, wide so it stays deep in triode} -165 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 600 0 0 {name=MP2 l=0.5u w=64u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 600 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} -260 600 0 1 {name=l54 lab=vdd}
T {wide for low vsg, headroom at vout 0.9 V} -165 590 0 0 0.15 0.15 {}
N -260 530 -260 570 {lab=ps2}
N -260 630 -260 680 {lab=pup}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 1020 0 0 {name=MN2 l=0.5u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 1020 0 0 {name=l55 lab=vbn}
C {lab_pin.sym} -260 1020 0 1 {name=l56 lab=vss}
T {6.25 times MB1 for 125 uA, long for output resistance} -165 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 1120 0 0 {name=MNS2 l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
N -260 1120 -260 1150 {lab=vss}
C {lab_pin.sym} -300 1120 0 0 {name=l57 lab=gain1}
C {lab_pin.sym} -260 1150 0 1 {name=l58 lab=vss}
T {series switch, wide so it stays deep in triode} -165 1110 0 0 0.15 0.15 {}
N -260 1050 -260 1090 {lab=ns2}
N -260 990 -260 950 {lab=ndn}
T {steering switches} 20 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MSP1 l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=l59 lab=upb_d}
C {lab_pin.sym} 20 740 0 1 {name=l60 lab=vdd}
T {R_on kept small next to the source output resistance} 115 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=MSP2 l=0.13u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 740 0 0 {name=l61 lab=up_d}
C {lab_pin.sym} 320 740 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MSN1 l=0.13u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l63 lab=dn_d}
C {lab_pin.sym} 20 860 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MSN2 l=0.13u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 860 0 0 {name=l65 lab=dnb_d}
C {lab_pin.sym} 320 860 0 1 {name=l66 lab=vss}
N -780 680 320 680 {lab=pup}
N 20 680 20 710 {lab=pup}
N 320 680 320 710 {lab=pup}
N -780 950 320 950 {lab=ndn}
N 20 890 20 950 {lab=ndn}
N 320 890 320 950 {lab=ndn}
N 20 770 20 830 {lab=vout}
N 20 800 120 800 {lab=vout}
C {lab_pin.sym} 120 800 0 1 {name=l67 lab=vout}
N 320 770 320 830 {lab=dummy}
N 320 800 420 800 {lab=dummy}
C {lab_pin.sym} 420 800 0 1 {name=l68 lab=dummy}
C {sg13g2_pr/cap_cmim.sym} 520 860 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
N 420 800 520 800 {lab=dummy}
N 520 800 520 830 {lab=dummy}
C {lab_pin.sym} 520 890 0 0 {name=l69 lab=vss}
T {1 pF holds the dummy node during one-sided pulses} 560 860 0 0 0.2 0.2 {}
T {replica branch, 1/10} 800 330 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MRPS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 500 820 470 {lab=vdd}
C {lab_pin.sym} 780 500 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 820 470 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MRP0 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=vbp}
C {lab_pin.sym} 820 600 0 1 {name=l73 lab=vdd}
N 820 530 820 570 {lab=rps0}
N 820 630 820 680 {lab=rup}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=MRN0 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1020 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 820 1020 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1120 0 0 {name=MRNS0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1120 820 1150 {lab=vss}
C {lab_pin.sym} 780 1120 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 820 1150 0 1 {name=l77 lab=vss}
N 820 1050 820 1090 {lab=rns0}
N 820 990 820 950 {lab=rdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MRPS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 500 1020 470 {lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l78 lab=gain0b}
C {lab_pin.sym} 1020 470 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MRP1 l=0.5u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l80 lab=vbp}
C {lab_pin.sym} 1020 600 0 1 {name=l81 lab=vdd}
N 1020 530 1020 570 {lab=rps1}
N 1020 630 1020 680 {lab=rup}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MRN1 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1020 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 1020 1020 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1120 0 0 {name=MRNS1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 1120 1020 1150 {lab=vss}
C {lab_pin.sym} 980 1120 0 0 {name=l84 lab=gain0}
C {lab_pin.sym} 1020 1150 0 1 {name=l85 lab=vss}
N 1020 1050 1020 1090 {lab=rns1}
N 1020 990 1020 950 {lab=rdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MRPS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 500 1220 470 {lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l86 lab=gain1b}
C {lab_pin.sym} 1220 470 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MRP2 l=0.5u w=6.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=vbp}
C {lab_pin.sym} 1220 600 0 1 {name=l89 lab=vdd}
T {finger widths of the unit} 1315 590 0 0 0.15 0.15 {}
N 1220 530 1220 570 {lab=rps2}
N 1220 630 1220 680 {lab=rup}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MRN2 l=0.5u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1020 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1220 1020 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=MRNS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 1120 1220 1150 {lab=vss}
C {lab_pin.sym} 1180 1120 0 0 {name=l92 lab=gain1}
C {lab_pin.sym} 1220 1150 0 1 {name=l93 lab=vss}
N 1220 1050 1220 1090 {lab=rns2}
N 1220 990 1220 950 {lab=rdn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 740 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 740 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1420 740 0 1 {name=l95 lab=vdd}
T {always on, 1/10 of the steering switch} 1515 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 860 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1420 860 0 1 {name=l97 lab=vss}
N 820 680 1420 680 {lab=rup}
N 1420 680 1420 710 {lab=rup}
N 820 950 1420 950 {lab=rdn}
N 1420 950 1420 890 {lab=rdn}
N 1420 770 1420 830 {lab=replica}
N 1420 800 1520 800 {lab=replica}
C {lab_pin.sym} 1520 800 0 1 {name=l98 lab=replica}
C {sg13g2_pr/cap_cmim.sym} 1600 560 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 530 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 1600 590 0 0 {name=l100 lab=vdd}
T {2 pF, dominant pole of the replica loop} 1640 560 0 0 0.2 0.2 {}
T {switch drivers} 1900 330 0 0 0.4 0.4 {}
C {lab_pin.sym} 1960 500 0 0 {name=l101 lab=up}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 500 0 0 {name=xdup1 VDD=vdd VSS=vss prefix=sg13g2_}
N 2040 500 2120 500 {lab=up_m}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2160 500 0 0 {name=xdup2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 500 0 1 {name=l102 lab=up_d}
C {lab_pin.sym} 1960 600 0 0 {name=l103 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 600 0 0 {name=xdupb1 VDD=vdd VSS=vss prefix=sg13g2_}
N 2040 600 2120 600 {lab=upb_m}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2160 600 0 0 {name=xdupb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 600 0 1 {name=l104 lab=upb_d}
C {lab_pin.sym} 1960 700 0 0 {name=l105 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 700 0 0 {name=xddn1 VDD=vdd VSS=vss prefix=sg13g2_}
N 2040 700 2120 700 {lab=dn_m}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2160 700 0 0 {name=xddn2 VDD=vdd VSS=vss prefix=sg13g2_}
N 2200 700 2280 700 {lab=dn_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2320 700 0 0 {name=xddn3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 700 0 1 {name=l106 lab=dnb_d}
C {lab_pin.sym} 1960 800 0 0 {name=l107 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2000 800 0 0 {name=xddnb1 VDD=vdd VSS=vss prefix=sg13g2_}
N 2040 800 2120 800 {lab=dnb_m}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2160 800 0 0 {name=xddnb2 VDD=vdd VSS=vss prefix=sg13g2_}
N 2200 800 2280 800 {lab=dnb_n}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2320 800 0 0 {name=xddnb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 800 0 1 {name=l108 lab=dn_d}
T {inv_8 edges keep the switching points of each pair fixed over vout} 2000 920 0 0 0.2 0.2 {}
T {three inversions on dn: each pair closes and opens its vout switch first,} 2000 950 0 0 0.2 0.2 {}
T {so the lead of the detector complement costs up and down the same charge} 2000 975 0 0 0.2 0.2 {}
T {dummy amplifier} -700 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1500 0 0 {name=MDP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -380 1500 -380 1470 {lab=vdd}
C {lab_pin.sym} -420 1500 0 0 {name=l109 lab=vbpt}
C {lab_pin.sym} -380 1470 0 1 {name=l110 lab=vdd}
T {10 uA, twice the pair share} -285 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1620 0 0 {name=MDP6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 1620 0 0 {name=l111 lab=vcp}
C {lab_pin.sym} -380 1620 0 1 {name=l112 lab=vdd}
T {wide for low vdsat} -285 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1500 0 0 {name=MDP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 1500 -80 1470 {lab=vdd}
C {lab_pin.sym} -120 1500 0 0 {name=l113 lab=vbpt}
C {lab_pin.sym} -80 1470 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1620 0 0 {name=MDP7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 1620 0 0 {name=l115 lab=vcp}
C {lab_pin.sym} -80 1620 0 1 {name=l116 lab=vdd}
N -380 1530 -380 1590 {lab=MDft1}
N -80 1530 -80 1590 {lab=MDft2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1760 0 0 {name=MDN4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 1760 0 0 {name=l117 lab=vcn}
C {lab_pin.sym} -380 1760 0 1 {name=l118 lab=vss}
T {output down to 0.3 V} -285 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1760 0 0 {name=MDN5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 1760 0 0 {name=l119 lab=vcn}
C {lab_pin.sym} -80 1760 0 1 {name=l120 lab=vss}
N -380 1650 -380 1730 {lab=MDo1}
N -80 1650 -80 1730 {lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1880 0 0 {name=MDN6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -380 1880 -380 1910 {lab=vss}
C {lab_pin.sym} -380 1910 0 1 {name=l121 lab=vss}
T {low-voltage cascode mirror} -285 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1880 0 0 {name=MDN7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 1880 -80 1910 {lab=vss}
C {lab_pin.sym} -80 1910 0 1 {name=l122 lab=vss}
N -380 1790 -380 1850 {lab=MDfb1}
N -80 1790 -80 1850 {lab=MDfb2}
N -380 1690 -460 1690 {lab=MDo1}
N -460 1690 -460 1930 {lab=MDo1}
N -460 1930 -140 1930 {lab=MDo1}
N -140 1930 -140 1880 {lab=MDo1}
N -140 1880 -120 1880 {lab=MDo1}
N -460 1880 -420 1880 {lab=MDo1}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2060 0 0 {name=MDN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 2060 0 0 {name=l123 lab=vout}
C {lab_pin.sym} -580 2060 0 1 {name=l124 lab=vss}
T {nmos and pmos pairs, one conducts over 0.3 to 0.9 V} -485 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2060 0 0 {name=MDN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 2060 0 0 {name=l125 lab=dummy}
C {lab_pin.sym} 120 2060 0 1 {name=l126 lab=vss}
N -580 2030 -580 1560 {lab=MDft1}
N -580 1560 -380 1560 {lab=MDft1}
N 120 2030 120 1560 {lab=MDft2}
N 120 1560 -80 1560 {lab=MDft2}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 2200 0 0 {name=MDN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -230 2200 -230 2230 {lab=vss}
C {lab_pin.sym} -270 2200 0 0 {name=l127 lab=vbn}
C {lab_pin.sym} -230 2230 0 1 {name=l128 lab=vss}
T {10 uA tail} -135 2190 0 0 0.15 0.15 {}
N -580 2090 -580 2140 {lab=MDtn}
N -580 2140 120 2140 {lab=MDtn}
N 120 2140 120 2090 {lab=MDtn}
N -230 2140 -230 2170 {lab=MDtn}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 1800 0 0 {name=MDP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 1800 0 0 {name=l129 lab=vout}
C {lab_pin.sym} -780 1800 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MDP2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l131 lab=dummy}
C {lab_pin.sym} 320 1800 0 1 {name=l132 lab=vdd}
N -780 1830 -780 1850 {lab=MDfb1}
N -780 1850 -380 1850 {lab=MDfb1}
N 320 1830 320 1850 {lab=MDfb2}
N 320 1850 -80 1850 {lab=MDfb2}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 1340 0 0 {name=MDP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -230 1340 -230 1310 {lab=vdd}
C {lab_pin.sym} -270 1340 0 0 {name=l133 lab=vbpt}
C {lab_pin.sym} -230 1310 0 1 {name=l134 lab=vdd}
T {10 uA tail} -135 1330 0 0 0.15 0.15 {}
N -780 1770 -780 1420 {lab=MDtp}
N -780 1420 320 1420 {lab=MDtp}
N 320 1420 320 1770 {lab=MDtp}
N -230 1370 -230 1420 {lab=MDtp}
T {cascodes give the gain, within 2.2 mV of vout} -60 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 1650 0 1 {name=l135 lab=dummy}
T {replica amplifier} 1000 1380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1500 0 0 {name=MAP4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1500 1320 1470 {lab=vdd}
C {lab_pin.sym} 1280 1500 0 0 {name=l136 lab=vbpt}
C {lab_pin.sym} 1320 1470 0 1 {name=l137 lab=vdd}
T {10 uA, twice the pair share} 1415 1490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1620 0 0 {name=MAP6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1620 0 0 {name=l138 lab=vcp}
C {lab_pin.sym} 1320 1620 0 1 {name=l139 lab=vdd}
T {wide for low vdsat} 1415 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MAP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1500 1620 1470 {lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l140 lab=vbpt}
C {lab_pin.sym} 1620 1470 0 1 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1620 0 0 {name=MAP7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1620 0 0 {name=l142 lab=vcp}
C {lab_pin.sym} 1620 1620 0 1 {name=l143 lab=vdd}
N 1320 1530 1320 1590 {lab=MAft1}
N 1620 1530 1620 1590 {lab=MAft2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1760 0 0 {name=MAN4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1760 0 0 {name=l144 lab=vcn}
C {lab_pin.sym} 1320 1760 0 1 {name=l145 lab=vss}
T {output down to 0.3 V} 1415 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MAN5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1760 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 1620 1760 0 1 {name=l147 lab=vss}
N 1320 1650 1320 1730 {lab=MAo1}
N 1620 1650 1620 1730 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1880 0 0 {name=MAN6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1880 1320 1910 {lab=vss}
C {lab_pin.sym} 1320 1910 0 1 {name=l148 lab=vss}
T {low-voltage cascode mirror} 1415 1870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1880 0 0 {name=MAN7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1880 1620 1910 {lab=vss}
C {lab_pin.sym} 1620 1910 0 1 {name=l149 lab=vss}
N 1320 1790 1320 1850 {lab=MAfb1}
N 1620 1790 1620 1850 {lab=MAfb2}
N 1320 1690 1240 1690 {lab=MAo1}
N 1240 1690 1240 1930 {lab=MAo1}
N 1240 1930 1560 1930 {lab=MAo1}
N 1560 1930 1560 1880 {lab=MAo1}
N 1560 1880 1580 1880 {lab=MAo1}
N 1240 1880 1280 1880 {lab=MAo1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=MAN1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2060 0 0 {name=l150 lab=replica}
C {lab_pin.sym} 1120 2060 0 1 {name=l151 lab=vss}
T {same amplifier, output on vbp} 1215 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2060 0 0 {name=MAN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2060 0 0 {name=l152 lab=vout}
C {lab_pin.sym} 1820 2060 0 1 {name=l153 lab=vss}
N 1120 2030 1120 1560 {lab=MAft1}
N 1120 1560 1320 1560 {lab=MAft1}
N 1820 2030 1820 1560 {lab=MAft2}
N 1820 1560 1620 1560 {lab=MAft2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 2200 0 0 {name=MAN3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 2200 1470 2230 {lab=vss}
C {lab_pin.sym} 1430 2200 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 1470 2230 0 1 {name=l155 lab=vss}
T {10 uA tail} 1565 2190 0 0 0.15 0.15 {}
N 1120 2090 1120 2140 {lab=MAtn}
N 1120 2140 1820 2140 {lab=MAtn}
N 1820 2140 1820 2090 {lab=MAtn}
N 1470 2140 1470 2170 {lab=MAtn}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=MAP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l156 lab=replica}
C {lab_pin.sym} 920 1800 0 1 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MAP2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l158 lab=vout}
C {lab_pin.sym} 2020 1800 0 1 {name=l159 lab=vdd}
N 920 1830 920 1850 {lab=MAfb1}
N 920 1850 1320 1850 {lab=MAfb1}
N 2020 1830 2020 1850 {lab=MAfb2}
N 2020 1850 1620 1850 {lab=MAfb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 1340 0 0 {name=MAP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 1340 1470 1310 {lab=vdd}
C {lab_pin.sym} 1430 1340 0 0 {name=l160 lab=vbpt}
C {lab_pin.sym} 1470 1310 0 1 {name=l161 lab=vdd}
T {10 uA tail} 1565 1330 0 0 0.15 0.15 {}
N 920 1770 920 1420 {lab=MAtp}
N 920 1420 2020 1420 {lab=MAtp}
N 2020 1420 2020 1770 {lab=MAtp}
N 1470 1370 1470 1420 {lab=MAtp}
T {single stage, pole on the 2 pF of vbp} 1640 1700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1650 0 1 {name=l162 lab=vbp}
T {preset follower} -900 2300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 2600 0 0 {name=MQN1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 2600 0 0 {name=l163 lab=vmid}
C {lab_pin.sym} -780 2600 0 1 {name=l164 lab=vss}
T {nmos pair, vmid is near vdd/2} -685 2590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2600 0 0 {name=MQN2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2600 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 2740 0 0 {name=MQN3 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -670 2740 0 0 {name=l166 lab=vbn}
C {lab_pin.sym} -630 2740 0 1 {name=l167 lab=vss}
T {60 uA tail, on only during preset} -535 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -650 2840 0 0 {name=MQN4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -630 2840 -630 2870 {lab=vss}
C {lab_pin.sym} -670 2840 0 0 {name=l168 lab=preset}
C {lab_pin.sym} -630 2870 0 1 {name=l169 lab=vss}
N -780 2630 -780 2660 {lab=qtn}
N -780 2660 -480 2660 {lab=qtn}
N -480 2660 -480 2630 {lab=qtn}
N -630 2660 -630 2710 {lab=qtn}
N -630 2770 -630 2810 {lab=qts}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 2460 0 0 {name=MQP1 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -780 2460 -780 2430 {lab=vdd}
C {lab_pin.sym} -780 2430 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 2460 0 0 {name=MQP2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -480 2460 -480 2430 {lab=vdd}
C {lab_pin.sym} -480 2430 0 1 {name=l171 lab=vdd}
N -780 2490 -780 2570 {lab=qda}
N -480 2490 -480 2570 {lab=pbuf}
N -820 2460 -820 2410 {lab=qda}
N -820 2410 -700 2410 {lab=qda}
N -700 2410 -700 2520 {lab=qda}
N -700 2520 -780 2520 {lab=qda}
N -700 2460 -520 2460 {lab=qda}
N -520 2600 -540 2560 {lab=pbuf}
N -540 2560 -480 2560 {lab=pbuf}
N -480 2560 -300 2560 {lab=pbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 2590 0 0 {name=MQS1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 2560 0 1 {name=l172 lab=vout}
C {lab_pin.sym} -220 2590 0 0 {name=l173 lab=preset}
C {lab_pin.sym} -180 2590 0 1 {name=l174 lab=vss}
T {transmission gate, both halves conduct at vmid} -85 2580 0 0 0.15 0.15 {}
N -300 2560 -300 2660 {lab=pbuf}
N -300 2660 -180 2660 {lab=pbuf}
N -180 2660 -180 2620 {lab=pbuf}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2800 0 0 {name=MQS2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2830 0 1 {name=l175 lab=vout}
C {lab_pin.sym} 80 2800 0 0 {name=l176 lab=presetb}
C {lab_pin.sym} 120 2800 0 1 {name=l177 lab=vdd}
N -180 2660 120 2660 {lab=pbuf}
N 120 2660 120 2770 {lab=pbuf}
