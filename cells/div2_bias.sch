v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -120 40 0 0 {name=p1 lab=ibias}
C {ipin.sym} -500 530 0 0 {name=p2 lab=en}
C {ipin.sym} -500 -700 0 0 {name=p3 lab=trim5}
C {ipin.sym} -500 -680 0 0 {name=p4 lab=trim4}
C {ipin.sym} -500 -660 0 0 {name=p5 lab=trim3}
C {ipin.sym} -500 -640 0 0 {name=p6 lab=trim2}
C {ipin.sym} -500 -620 0 0 {name=p7 lab=trim1}
C {ipin.sym} -500 -600 0 0 {name=p8 lab=trim0}
C {ipin.sym} -340 -700 0 0 {name=p9 lab=trimb5}
C {ipin.sym} -340 -680 0 0 {name=p10 lab=trimb4}
C {ipin.sym} -340 -660 0 0 {name=p11 lab=trimb3}
C {ipin.sym} -340 -640 0 0 {name=p12 lab=trimb2}
C {ipin.sym} -340 -620 0 0 {name=p13 lab=trimb1}
C {ipin.sym} -340 -600 0 0 {name=p14 lab=trimb0}
C {opin.sym} 2160 340 0 0 {name=p15 lab=vbias}
C {opin.sym} 1900 0 0 0 {name=p16 lab=pbias}
C {opin.sym} 4080 20 0 0 {name=p17 lab=vregen_m}
C {opin.sym} 6120 20 0 0 {name=p18 lab=vregen_s}
C {opin.sym} 4720 820 0 0 {name=p21 lab=itrack_m}
C {opin.sym} 4720 880 0 0 {name=p22 lab=itrack_s}
C {iopin.sym} -180 -700 0 0 {name=p19 lab=vdd}
C {iopin.sym} -180 -680 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 130 3 0 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 2 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 190 0 0 {name=M14 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 3 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 190 0 0 {name=l4 lab=boost}
C {lab_wire.sym} 320 145 0 0 {name=w1 sig_type=std_logic lab=tail_boost_sink}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -100 0 1 {name=M10 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=M11 l=0.26u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -100 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 520 -100 2 0 {name=l6 lab=vdd}
C {lab_wire.sym} 360 -40 0 0 {name=w2 sig_type=std_logic lab=mirror_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -100 0 0 {name=M15 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -130 1 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=M12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -250 1 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 -220 0 0 {name=l10 lab=en_b}
C {lab_wire.sym} 470 -160 0 0 {name=w3 sig_type=std_logic lab=mirror_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=M13 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 190 0 0 {name=M16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 220 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 640 190 0 0 {name=l13 lab=boost}
C {lab_wire.sym} 680 145 0 0 {name=w4 sig_type=std_logic lab=tail_boost_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 130 3 0 {name=l14 lab=vss}
C {lab_pin.sym} 860 100 0 0 {name=l15 lab=en_b}
C {sg13g2_pr/cap_cmim.sym} 1040 30 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 60 3 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 440 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 440 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 440 0 0 {name=l17 lab=settled}
C {lab_pin.sym} 0 440 2 0 {name=l18 lab=vss}
C {lab_pin.sym} 160 440 0 0 {name=l19 lab=boost}
C {lab_pin.sym} 200 440 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M7 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 3 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M8 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -100 2 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -190 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -220 1 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 -190 0 0 {name=l24 lab=en_b}
C {lab_wire.sym} 1220 -145 0 0 {name=w5 sig_type=std_logic lab=diode_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 100 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 130 3 0 {name=l25 lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l26 lab=en_b}
C {sg13g2_pr/cap_cmim.sym} 1480 30 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 60 3 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -280 0 0 {name=M32 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -190 0 0 {name=M29 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -100 0 0 {name=M28 l=0.13u w=10u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -310 1 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1640 -280 0 0 {name=l29 lab=en_b}
C {lab_pin.sym} 1640 -190 0 0 {name=l30 lab=settled}
C {lab_pin.sym} 1680 -190 2 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1680 -100 2 0 {name=l32 lab=vdd}
C {lab_wire.sym} 1680 -235 0 0 {name=w6 sig_type=std_logic lab=load_boost_supply}
C {lab_wire.sym} 1680 -145 0 0 {name=w7 sig_type=std_logic lab=load_boost_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 1 {name=M30 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 190 0 1 {name=M31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1680 220 3 0 {name=l34 lab=vss}
C {lab_pin.sym} 1720 190 2 0 {name=l35 lab=boost}
C {lab_wire.sym} 1680 145 0 1 {name=w8 sig_type=std_logic lab=load_boost_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 100 0 0 {name=M40 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 130 3 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -200 0 1 {name=M41 l=0.26u w=5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -230 1 0 {name=l37 lab=vdd}
C {lab_wire.sym} 2180 -300 0 0 {name=w9 sig_type=std_logic lab=dref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -200 0 0 {name=M42 l=0.26u w=8.45u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -230 1 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -200 0 0 {name=M50 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -230 1 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -60 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -60 0 0 {name=l40 lab=trimb0}
C {lab_pin.sym} 2460 -60 2 0 {name=l41 lab=vdd}
C {lab_wire.sym} 2460 -130 0 0 {name=w10 sig_type=std_logic lab=legm0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -200 0 0 {name=M51 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 -230 1 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -60 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 0 {name=l43 lab=trimb1}
C {lab_pin.sym} 2660 -60 2 0 {name=l44 lab=vdd}
C {lab_wire.sym} 2660 -130 0 0 {name=w11 sig_type=std_logic lab=legm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -200 0 0 {name=M52 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -230 1 0 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -60 0 0 {name=M62 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 0 {name=l46 lab=trimb2}
C {lab_pin.sym} 2860 -60 2 0 {name=l47 lab=vdd}
C {lab_wire.sym} 2860 -130 0 0 {name=w12 sig_type=std_logic lab=legm2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -200 0 0 {name=M53 l=0.26u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -230 1 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -60 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -60 0 0 {name=l49 lab=trimb3}
C {lab_pin.sym} 3060 -60 2 0 {name=l50 lab=vdd}
C {lab_wire.sym} 3060 -130 0 0 {name=w13 sig_type=std_logic lab=legm3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -200 0 0 {name=M54 l=0.26u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -230 1 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -60 0 0 {name=M64 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -60 0 0 {name=l52 lab=trimb4}
C {lab_pin.sym} 3260 -60 2 0 {name=l53 lab=vdd}
C {lab_wire.sym} 3260 -130 0 0 {name=w14 sig_type=std_logic lab=legm4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -200 0 0 {name=M55 l=0.26u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 -230 1 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 -60 0 0 {name=M65 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -60 0 0 {name=l55 lab=trimb5}
C {lab_pin.sym} 3460 -60 2 0 {name=l56 lab=vdd}
C {lab_wire.sym} 3460 -130 0 0 {name=w15 sig_type=std_logic lab=legm5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 80 0 0 {name=M44 l=0.13u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 80 2 0 {name=l57 lab=vss}
C {sg13g2_pr/rppd.sym} 3660 170 0 0 {name=R2 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 3660 135 0 0 {name=w16 sig_type=std_logic lab=repm}
C {lab_pin.sym} 3660 200 3 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3840 50 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3840 80 3 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 80 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 110 3 0 {name=l60 lab=vss}
C {lab_pin.sym} 3960 80 0 0 {name=l61 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -200 0 0 {name=M43 l=0.26u w=8.6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -230 1 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -200 0 0 {name=M70 l=0.26u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -230 1 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -60 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4460 -60 0 0 {name=l64 lab=trim0}
C {lab_pin.sym} 4500 -60 2 0 {name=l65 lab=vdd}
C {lab_wire.sym} 4500 -130 0 0 {name=w17 sig_type=std_logic lab=legs0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -200 0 0 {name=M71 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 -230 1 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -60 0 0 {name=M81 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 -60 0 0 {name=l67 lab=trim1}
C {lab_pin.sym} 4700 -60 2 0 {name=l68 lab=vdd}
C {lab_wire.sym} 4700 -130 0 0 {name=w18 sig_type=std_logic lab=legs1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -200 0 0 {name=M72 l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 -230 1 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -60 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4860 -60 0 0 {name=l70 lab=trim2}
C {lab_pin.sym} 4900 -60 2 0 {name=l71 lab=vdd}
C {lab_wire.sym} 4900 -130 0 0 {name=w19 sig_type=std_logic lab=legs2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -200 0 0 {name=M73 l=0.26u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5100 -230 1 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -60 0 0 {name=M83 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -60 0 0 {name=l73 lab=trim3}
C {lab_pin.sym} 5100 -60 2 0 {name=l74 lab=vdd}
C {lab_wire.sym} 5100 -130 0 0 {name=w20 sig_type=std_logic lab=legs3}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -200 0 0 {name=M74 l=0.26u w=2.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5300 -230 1 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -60 0 0 {name=M84 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5260 -60 0 0 {name=l76 lab=trim4}
C {lab_pin.sym} 5300 -60 2 0 {name=l77 lab=vdd}
C {lab_wire.sym} 5300 -130 0 0 {name=w21 sig_type=std_logic lab=legs4}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -200 0 0 {name=M75 l=0.26u w=4.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5500 -230 1 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -60 0 0 {name=M85 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5460 -60 0 0 {name=l79 lab=trim5}
C {lab_pin.sym} 5500 -60 2 0 {name=l80 lab=vdd}
C {lab_wire.sym} 5500 -130 0 0 {name=w22 sig_type=std_logic lab=legs5}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 80 0 0 {name=M45 l=0.13u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5700 80 2 0 {name=l81 lab=vss}
C {sg13g2_pr/rppd.sym} 5700 170 0 0 {name=R3 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 5700 135 0 0 {name=w23 sig_type=std_logic lab=reps}
C {lab_pin.sym} 5700 200 3 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5880 50 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5880 80 3 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6020 80 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6040 110 3 0 {name=l84 lab=vss}
C {lab_pin.sym} 6000 80 0 0 {name=l85 lab=en_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 480 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 580 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 450 1 0 {name=l86 lab=vdd}
C {lab_pin.sym} -300 610 3 0 {name=l87 lab=vss}
C {lab_pin.sym} -220 530 2 0 {name=l88 lab=en_b}
C {sg13g2_pr/rppd.sym} -400 670 0 0 {name=R1 w=0.5u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -300 770 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 800 3 0 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 770 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 800 3 0 {name=l90 lab=vss}
C {lab_pin.sym} -140 770 0 0 {name=l91 lab=en_b}
C {lab_wire.sym} -330 740 0 0 {name=w24 sig_type=std_logic lab=timer}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 690 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 790 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 660 1 0 {name=l92 lab=vdd}
C {lab_pin.sym} 320 820 3 0 {name=l93 lab=vss}
C {lab_wire.sym} 420 740 0 0 {name=w25 sig_type=std_logic lab=timer_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 690 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 790 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 660 1 0 {name=l94 lab=vdd}
C {lab_pin.sym} 540 820 3 0 {name=l95 lab=vss}
C {lab_wire.sym} 640 740 0 0 {name=w26 sig_type=std_logic lab=timer_buffered}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 690 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 790 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 660 1 0 {name=l96 lab=vdd}
C {lab_pin.sym} 760 820 3 0 {name=l97 lab=vss}
C {lab_wire.sym} 860 740 0 0 {name=w27 sig_type=std_logic lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 690 0 0 {name=M24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 790 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 660 1 0 {name=l98 lab=vdd}
C {lab_pin.sym} 980 820 3 0 {name=l99 lab=vss}
C {lab_pin.sym} 1080 740 2 0 {name=l100 lab=settled}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 560 0 1 {name=M91 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 530 1 0 {name=l101 lab=vdd}
C {lab_wire.sym} 2180 460 0 0 {name=w28 sig_type=std_logic lab=dtrack}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 740 0 0 {name=M90 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 770 3 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 560 0 0 {name=M92 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 530 1 0 {name=l103 lab=vdd}
C {lab_wire.sym} 2520 640 0 0 {name=w29 sig_type=std_logic lab=track_leg0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 720 0 0 {name=M100 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 720 0 0 {name=l104 lab=trim0}
C {lab_pin.sym} 2420 720 2 0 {name=l105 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 720 0 0 {name=M110 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 720 0 0 {name=l106 lab=trimb0}
C {lab_pin.sym} 2620 720 2 0 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 560 0 0 {name=M93 l=1u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 530 1 0 {name=l108 lab=vdd}
C {lab_wire.sym} 2920 640 0 0 {name=w30 sig_type=std_logic lab=track_leg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 720 0 0 {name=M101 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 720 0 0 {name=l109 lab=trim1}
C {lab_pin.sym} 2820 720 2 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 720 0 0 {name=M111 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 720 0 0 {name=l111 lab=trimb1}
C {lab_pin.sym} 3020 720 2 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 560 0 0 {name=M94 l=1u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 530 1 0 {name=l113 lab=vdd}
C {lab_wire.sym} 3320 640 0 0 {name=w31 sig_type=std_logic lab=track_leg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 720 0 0 {name=M102 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 720 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 3220 720 2 0 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 720 0 0 {name=M112 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 720 0 0 {name=l116 lab=trimb2}
C {lab_pin.sym} 3420 720 2 0 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 560 0 0 {name=M95 l=1u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 530 1 0 {name=l118 lab=vdd}
C {lab_wire.sym} 3720 640 0 0 {name=w32 sig_type=std_logic lab=track_leg3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 720 0 0 {name=M103 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 720 0 0 {name=l119 lab=trim3}
C {lab_pin.sym} 3620 720 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 720 0 0 {name=M113 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 720 0 0 {name=l121 lab=trimb3}
C {lab_pin.sym} 3820 720 2 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 560 0 0 {name=M96 l=1u w=2.40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 530 1 0 {name=l123 lab=vdd}
C {lab_wire.sym} 4120 640 0 0 {name=w33 sig_type=std_logic lab=track_leg4}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 720 0 0 {name=M104 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 720 0 0 {name=l124 lab=trim4}
C {lab_pin.sym} 4020 720 2 0 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 720 0 0 {name=M114 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 720 0 0 {name=l126 lab=trimb4}
C {lab_pin.sym} 4220 720 2 0 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 560 0 0 {name=M97 l=1u w=4.80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 530 1 0 {name=l128 lab=vdd}
C {lab_wire.sym} 4520 640 0 0 {name=w34 sig_type=std_logic lab=track_leg5}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 720 0 0 {name=M105 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 720 0 0 {name=l129 lab=trim5}
C {lab_pin.sym} 4420 720 2 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 720 0 0 {name=M115 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 720 0 0 {name=l131 lab=trimb5}
C {lab_pin.sym} 4620 720 2 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 560 0 0 {name=M98 l=1u w=9.45u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 530 1 0 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1000 0 0 {name=M120 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1030 3 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 1000 0 0 {name=M121 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 1030 3 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4640 1000 0 0 {name=M122 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4660 1030 3 0 {name=l136 lab=vss}
C {lab_wire.sym} 4780 1100 0 0 {name=w35 sig_type=std_logic lab=track_total}
N 120 100 120 130 {lab=vss}
N -120 40 0 40 {lab=ibias}
N 0 40 80 40 {lab=ibias}
N 80 40 120 40 {lab=ibias}
N 120 40 280 40 {lab=ibias}
N 280 40 280 100 {lab=ibias}
N 80 100 80 40 {lab=ibias}
N 120 70 120 40 {lab=ibias}
N 320 190 320 220 {lab=vss}
N 360 -100 400 -100 {lab=mirror_gate}
N 400 -100 480 -100 {lab=mirror_gate}
N 400 -100 400 -40 {lab=mirror_gate}
N 320 -70 320 -40 {lab=mirror_gate}
N 320 -40 320 70 {lab=mirror_gate}
N 60 -100 60 -130 {lab=vdd}
N 60 -70 60 -40 {lab=mirror_gate}
N 60 -40 320 -40 {lab=mirror_gate}
N 320 -130 320 -160 {lab=mirror_source}
N 320 -160 420 -160 {lab=mirror_source}
N 520 -160 520 -130 {lab=mirror_source}
N 420 -220 420 -250 {lab=vdd}
N 420 -190 420 -160 {lab=mirror_source}
N 520 -70 520 0 {lab=vbias}
N 520 0 520 500 {lab=vbias}
N 680 190 680 220 {lab=vss}
N 640 100 640 40 {lab=vbias}
N 640 40 680 40 {lab=vbias}
N 680 70 680 40 {lab=vbias}
N 680 40 680 0 {lab=vbias}
N 900 100 900 130 {lab=vss}
N 900 70 900 0 {lab=vbias}
N 520 0 680 0 {lab=vbias}
N 680 0 900 0 {lab=vbias}
N 900 0 1040 0 {lab=vbias}
N 1040 0 1160 0 {lab=vbias}
N 1160 0 1160 100 {lab=vbias}
N 0 40 0 410 {lab=ibias}
N 0 410 200 410 {lab=ibias}
N 0 470 0 500 {lab=vbias}
N 0 500 200 500 {lab=vbias}
N 200 500 520 500 {lab=vbias}
N 200 470 200 500 {lab=vbias}
N 1220 100 1220 130 {lab=vss}
N 1160 100 1180 100 {lab=vbias}
N 1220 -190 1220 -220 {lab=vdd}
N 1180 -100 1180 -40 {lab=pbias}
N 1180 -40 1220 -40 {lab=pbias}
N 1220 -70 1220 -40 {lab=pbias}
N 1220 -40 1220 0 {lab=pbias}
N 1220 0 1220 70 {lab=pbias}
N 1360 100 1360 130 {lab=vss}
N 1360 70 1360 0 {lab=pbias}
N 1680 -280 1680 -310 {lab=vdd}
N 1640 -100 1640 -40 {lab=pbias}
N 1640 -40 1680 -40 {lab=pbias}
N 1680 -70 1680 -40 {lab=pbias}
N 1680 -40 1680 0 {lab=pbias}
N 1680 190 1680 220 {lab=vss}
N 1680 70 1680 0 {lab=pbias}
N 1220 0 1360 0 {lab=pbias}
N 1360 0 1480 0 {lab=pbias}
N 1480 0 1680 0 {lab=pbias}
N 1680 0 1900 0 {lab=pbias}
N 1720 100 1760 100 {lab=vbias}
N 1760 100 1760 340 {lab=vbias}
N 1160 100 1160 340 {lab=vbias}
N 1160 340 1760 340 {lab=vbias}
N 1760 340 1960 340 {lab=vbias}
N 1960 340 2020 340 {lab=vbias}
N 2020 340 2160 340 {lab=vbias}
N 2100 100 2100 130 {lab=vss}
N 2020 340 2020 100 {lab=vbias}
N 2020 100 2060 100 {lab=vbias}
N 2100 -200 2100 -230 {lab=vdd}
N 2100 -170 2100 -150 {lab=dref}
N 2100 -150 2140 -150 {lab=dref}
N 2140 -150 2140 -200 {lab=dref}
N 2140 -200 2140 -300 {lab=dref}
N 2100 -150 2100 70 {lab=dref}
N 2260 -200 2260 -230 {lab=vdd}
N 2220 -200 2220 -300 {lab=dref}
N 2260 -170 2260 20 {lab=vregen_m}
N 2460 -200 2460 -230 {lab=vdd}
N 2420 -200 2420 -300 {lab=dref}
N 2460 -30 2460 20 {lab=vregen_m}
N 2660 -200 2660 -230 {lab=vdd}
N 2620 -200 2620 -300 {lab=dref}
N 2660 -30 2660 20 {lab=vregen_m}
N 2860 -200 2860 -230 {lab=vdd}
N 2820 -200 2820 -300 {lab=dref}
N 2860 -30 2860 20 {lab=vregen_m}
N 3060 -200 3060 -230 {lab=vdd}
N 3020 -200 3020 -300 {lab=dref}
N 3060 -30 3060 20 {lab=vregen_m}
N 3260 -200 3260 -230 {lab=vdd}
N 3220 -200 3220 -300 {lab=dref}
N 3260 -30 3260 20 {lab=vregen_m}
N 3460 -200 3460 -230 {lab=vdd}
N 3420 -200 3420 -300 {lab=dref}
N 3460 -30 3460 20 {lab=vregen_m}
N 2260 20 2460 20 {lab=vregen_m}
N 2460 20 2660 20 {lab=vregen_m}
N 2660 20 2860 20 {lab=vregen_m}
N 2860 20 3060 20 {lab=vregen_m}
N 3060 20 3260 20 {lab=vregen_m}
N 3260 20 3460 20 {lab=vregen_m}
N 3620 80 3620 20 {lab=vregen_m}
N 3660 50 3660 20 {lab=vregen_m}
N 4000 80 4000 110 {lab=vss}
N 4000 50 4000 20 {lab=vregen_m}
N 3460 20 3620 20 {lab=vregen_m}
N 3620 20 3660 20 {lab=vregen_m}
N 3660 20 3840 20 {lab=vregen_m}
N 3840 20 4000 20 {lab=vregen_m}
N 4000 20 4080 20 {lab=vregen_m}
N 4300 -200 4300 -230 {lab=vdd}
N 4260 -200 4260 -300 {lab=dref}
N 4300 -170 4300 20 {lab=vregen_s}
N 4500 -200 4500 -230 {lab=vdd}
N 4460 -200 4460 -300 {lab=dref}
N 4500 -30 4500 20 {lab=vregen_s}
N 4700 -200 4700 -230 {lab=vdd}
N 4660 -200 4660 -300 {lab=dref}
N 4700 -30 4700 20 {lab=vregen_s}
N 4900 -200 4900 -230 {lab=vdd}
N 4860 -200 4860 -300 {lab=dref}
N 4900 -30 4900 20 {lab=vregen_s}
N 5100 -200 5100 -230 {lab=vdd}
N 5060 -200 5060 -300 {lab=dref}
N 5100 -30 5100 20 {lab=vregen_s}
N 5300 -200 5300 -230 {lab=vdd}
N 5260 -200 5260 -300 {lab=dref}
N 5300 -30 5300 20 {lab=vregen_s}
N 5500 -200 5500 -230 {lab=vdd}
N 5460 -200 5460 -300 {lab=dref}
N 5500 -30 5500 20 {lab=vregen_s}
N 4300 20 4500 20 {lab=vregen_s}
N 4500 20 4700 20 {lab=vregen_s}
N 4700 20 4900 20 {lab=vregen_s}
N 4900 20 5100 20 {lab=vregen_s}
N 5100 20 5300 20 {lab=vregen_s}
N 5300 20 5500 20 {lab=vregen_s}
N 5660 80 5660 20 {lab=vregen_s}
N 5700 50 5700 20 {lab=vregen_s}
N 6040 80 6040 110 {lab=vss}
N 6040 50 6040 20 {lab=vregen_s}
N 5500 20 5660 20 {lab=vregen_s}
N 5660 20 5700 20 {lab=vregen_s}
N 5700 20 5880 20 {lab=vregen_s}
N 5880 20 6040 20 {lab=vregen_s}
N 6040 20 6120 20 {lab=vregen_s}
N -300 480 -300 450 {lab=vdd}
N -300 580 -300 610 {lab=vss}
N -340 480 -340 530 {lab=en}
N -340 530 -340 580 {lab=en}
N -500 530 -400 530 {lab=en}
N -400 530 -340 530 {lab=en}
N -300 510 -300 530 {lab=en_b}
N -300 530 -300 550 {lab=en_b}
N -300 530 -220 530 {lab=en_b}
N -400 530 -400 640 {lab=en}
N -100 770 -100 800 {lab=vss}
N -400 700 -400 740 {lab=timer}
N -300 740 -100 740 {lab=timer}
N -100 740 280 740 {lab=timer}
N 320 690 320 660 {lab=vdd}
N 320 790 320 820 {lab=vss}
N 280 690 280 740 {lab=timer}
N 280 740 280 790 {lab=timer}
N 320 720 320 740 {lab=timer_b}
N 320 740 320 760 {lab=timer_b}
N 540 690 540 660 {lab=vdd}
N 540 790 540 820 {lab=vss}
N 500 690 500 740 {lab=timer_b}
N 500 740 500 790 {lab=timer_b}
N 540 720 540 740 {lab=timer_buffered}
N 540 740 540 760 {lab=timer_buffered}
N 760 690 760 660 {lab=vdd}
N 760 790 760 820 {lab=vss}
N 720 690 720 740 {lab=timer_buffered}
N 720 740 720 790 {lab=timer_buffered}
N 760 720 760 740 {lab=boost}
N 760 740 760 760 {lab=boost}
N 980 690 980 660 {lab=vdd}
N 980 790 980 820 {lab=vss}
N 940 690 940 740 {lab=boost}
N 940 740 940 790 {lab=boost}
N 980 720 980 740 {lab=settled}
N 980 740 980 760 {lab=settled}
N 980 740 1080 740 {lab=settled}
N 320 130 320 145 {lab=tail_boost_sink}
N 320 145 320 160 {lab=tail_boost_sink}
N 400 -40 360 -40 {lab=mirror_gate}
N 360 -40 320 -40 {lab=mirror_gate}
N 420 -160 470 -160 {lab=mirror_source}
N 470 -160 520 -160 {lab=mirror_source}
N 680 130 680 145 {lab=tail_boost_source}
N 680 145 680 160 {lab=tail_boost_source}
N 1220 -130 1220 -145 {lab=diode_source}
N 1220 -145 1220 -160 {lab=diode_source}
N 1680 -250 1680 -235 {lab=load_boost_supply}
N 1680 -235 1680 -220 {lab=load_boost_supply}
N 1680 -160 1680 -145 {lab=load_boost_source}
N 1680 -145 1680 -130 {lab=load_boost_source}
N 1680 130 1680 145 {lab=load_boost_sink}
N 1680 145 1680 160 {lab=load_boost_sink}
N 5260 -300 5460 -300 {lab=dref}
N 2460 -170 2460 -130 {lab=legm0}
N 2460 -130 2460 -90 {lab=legm0}
N 2660 -170 2660 -130 {lab=legm1}
N 2660 -130 2660 -90 {lab=legm1}
N 2860 -170 2860 -130 {lab=legm2}
N 2860 -130 2860 -90 {lab=legm2}
N 3060 -170 3060 -130 {lab=legm3}
N 3060 -130 3060 -90 {lab=legm3}
N 3260 -170 3260 -130 {lab=legm4}
N 3260 -130 3260 -90 {lab=legm4}
N 3460 -170 3460 -130 {lab=legm5}
N 3460 -130 3460 -90 {lab=legm5}
N 3660 110 3660 135 {lab=repm}
N 3660 135 3660 140 {lab=repm}
N 4500 -170 4500 -130 {lab=legs0}
N 4500 -130 4500 -90 {lab=legs0}
N 4700 -170 4700 -130 {lab=legs1}
N 4700 -130 4700 -90 {lab=legs1}
N 4900 -170 4900 -130 {lab=legs2}
N 4900 -130 4900 -90 {lab=legs2}
N 5100 -170 5100 -130 {lab=legs3}
N 5100 -130 5100 -90 {lab=legs3}
N 5300 -170 5300 -130 {lab=legs4}
N 5300 -130 5300 -90 {lab=legs4}
N 5500 -170 5500 -130 {lab=legs5}
N 5500 -130 5500 -90 {lab=legs5}
N 5700 110 5700 135 {lab=reps}
N 5700 135 5700 140 {lab=reps}
N -400 740 -330 740 {lab=timer}
N -330 740 -300 740 {lab=timer}
N 320 740 420 740 {lab=timer_b}
N 420 740 500 740 {lab=timer_b}
N 540 740 640 740 {lab=timer_buffered}
N 640 740 720 740 {lab=timer_buffered}
N 760 740 860 740 {lab=boost}
N 860 740 940 740 {lab=boost}
N 4660 -300 4860 -300 {lab=dref}
N 4860 -300 5060 -300 {lab=dref}
N 5060 -300 5260 -300 {lab=dref}
N 2820 -300 3020 -300 {lab=dref}
N 3020 -300 3220 -300 {lab=dref}
N 3220 -300 3420 -300 {lab=dref}
N 3420 -300 4260 -300 {lab=dref}
N 4260 -300 4460 -300 {lab=dref}
N 4460 -300 4660 -300 {lab=dref}
N 2140 -300 2180 -300 {lab=dref}
N 2180 -300 2220 -300 {lab=dref}
N 2220 -300 2420 -300 {lab=dref}
N 2420 -300 2620 -300 {lab=dref}
N 2620 -300 2820 -300 {lab=dref}
N 2100 560 2100 530 {lab=vdd}
N 2100 590 2100 610 {lab=dtrack}
N 2100 610 2140 610 {lab=dtrack}
N 2140 610 2140 560 {lab=dtrack}
N 2140 560 2140 460 {lab=dtrack}
N 2100 610 2100 710 {lab=dtrack}
N 2100 740 2100 770 {lab=vss}
N 1960 340 1960 740 {lab=vbias}
N 1960 740 2060 740 {lab=vbias}
N 2420 560 2420 530 {lab=vdd}
N 2380 460 2380 560 {lab=dtrack}
N 2420 590 2420 640 {lab=track_leg0}
N 2420 640 2520 640 {lab=track_leg0}
N 2520 640 2620 640 {lab=track_leg0}
N 2420 640 2420 690 {lab=track_leg0}
N 2620 640 2620 690 {lab=track_leg0}
N 2420 750 2420 820 {lab=itrack_m}
N 2620 750 2620 880 {lab=itrack_s}
N 2820 560 2820 530 {lab=vdd}
N 2780 460 2780 560 {lab=dtrack}
N 2820 590 2820 640 {lab=track_leg1}
N 2820 640 2920 640 {lab=track_leg1}
N 2920 640 3020 640 {lab=track_leg1}
N 2820 640 2820 690 {lab=track_leg1}
N 3020 640 3020 690 {lab=track_leg1}
N 2820 750 2820 820 {lab=itrack_m}
N 3020 750 3020 880 {lab=itrack_s}
N 3220 560 3220 530 {lab=vdd}
N 3180 460 3180 560 {lab=dtrack}
N 3220 590 3220 640 {lab=track_leg2}
N 3220 640 3320 640 {lab=track_leg2}
N 3320 640 3420 640 {lab=track_leg2}
N 3220 640 3220 690 {lab=track_leg2}
N 3420 640 3420 690 {lab=track_leg2}
N 3220 750 3220 820 {lab=itrack_m}
N 3420 750 3420 880 {lab=itrack_s}
N 3620 560 3620 530 {lab=vdd}
N 3580 460 3580 560 {lab=dtrack}
N 3620 590 3620 640 {lab=track_leg3}
N 3620 640 3720 640 {lab=track_leg3}
N 3720 640 3820 640 {lab=track_leg3}
N 3620 640 3620 690 {lab=track_leg3}
N 3820 640 3820 690 {lab=track_leg3}
N 3620 750 3620 820 {lab=itrack_m}
N 3820 750 3820 880 {lab=itrack_s}
N 4020 560 4020 530 {lab=vdd}
N 3980 460 3980 560 {lab=dtrack}
N 4020 590 4020 640 {lab=track_leg4}
N 4020 640 4120 640 {lab=track_leg4}
N 4120 640 4220 640 {lab=track_leg4}
N 4020 640 4020 690 {lab=track_leg4}
N 4220 640 4220 690 {lab=track_leg4}
N 4020 750 4020 820 {lab=itrack_m}
N 4220 750 4220 880 {lab=itrack_s}
N 4420 560 4420 530 {lab=vdd}
N 4380 460 4380 560 {lab=dtrack}
N 4420 590 4420 640 {lab=track_leg5}
N 4420 640 4520 640 {lab=track_leg5}
N 4520 640 4620 640 {lab=track_leg5}
N 4420 640 4420 690 {lab=track_leg5}
N 4620 640 4620 690 {lab=track_leg5}
N 4420 750 4420 820 {lab=itrack_m}
N 4620 750 4620 880 {lab=itrack_s}
N 2140 460 2380 460 {lab=dtrack}
N 2380 460 2780 460 {lab=dtrack}
N 2780 460 3180 460 {lab=dtrack}
N 3180 460 3580 460 {lab=dtrack}
N 3580 460 3980 460 {lab=dtrack}
N 3980 460 4380 460 {lab=dtrack}
N 2420 820 2820 820 {lab=itrack_m}
N 2820 820 3220 820 {lab=itrack_m}
N 3220 820 3620 820 {lab=itrack_m}
N 3620 820 4020 820 {lab=itrack_m}
N 4020 820 4420 820 {lab=itrack_m}
N 4420 820 4520 820 {lab=itrack_m}
N 4520 820 4720 820 {lab=itrack_m}
N 2620 880 3020 880 {lab=itrack_s}
N 3020 880 3420 880 {lab=itrack_s}
N 3420 880 3820 880 {lab=itrack_s}
N 3820 880 4220 880 {lab=itrack_s}
N 4220 880 4620 880 {lab=itrack_s}
N 4620 880 4660 880 {lab=itrack_s}
N 4660 880 4720 880 {lab=itrack_s}
N 4380 460 4880 460 {lab=dtrack}
N 4880 460 4880 560 {lab=dtrack}
N 4920 560 4920 530 {lab=vdd}
N 4920 590 4920 940 {lab=track_total}
N 4920 940 4920 970 {lab=track_total}
N 4920 940 4880 940 {lab=track_total}
N 4880 940 4880 1000 {lab=track_total}
N 4880 1000 4880 1100 {lab=track_total}
N 4920 1000 4920 1030 {lab=vss}
N 4520 820 4520 970 {lab=itrack_m}
N 4520 1000 4520 1030 {lab=vss}
N 4660 880 4660 970 {lab=itrack_s}
N 4660 1000 4660 1030 {lab=vss}
N 4480 1000 4480 1100 {lab=track_total}
N 4620 1000 4620 1100 {lab=track_total}
N 4480 1100 4620 1100 {lab=track_total}
N 4620 1100 4880 1100 {lab=track_total}
T {tail reference} 20 180 0 0 0.4 0.4 {}
T {M1 1.2u: 20 uA from ibias,} 20 220 0 0 0.25 0.25 {}
T {vbias is its Vgs once settled} 20 240 0 0 0.25 0.25 {}
T {start-up boost of vbias} 640 -340 0 0 0.4 0.4 {}
T {M2 9.6u: eight M1, 160 uA into M10} 640 -295 0 0 0.25 0.25 {}
T {M10, M11 32u/0.26u: low Vsg keeps M2's drain near M1's} 640 -275 0 0 0.25 0.25 {}
T {M13 9.6u: eight M1 at eight times the current} 640 -255 0 0 0.25 0.25 {}
T {M12 16u: small drop at 320 uA} 640 -235 0 0 0.25 0.25 {}
T {M14, M15 and M16 stop the boost when boost falls} 640 -215 0 0 0.25 0.25 {}
T {M3 grounds vbias with en low} 800 190 0 0 0.25 0.25 {}
T {C1 97 fF on vbias} 800 210 0 0 0.25 0.25 {}
T {hand-over switch} -40 530 0 0 0.4 0.4 {}
T {M26, M27 2u: join vbias to M1's gate when settled rises,} -40 570 0 0 0.25 0.25 {}
T {little charge into vbias and ibias as they close} -40 590 0 0 0.25 0.25 {}
T {load reference} 1180 180 0 0 0.4 0.4 {}
T {M7 2.4u: twice M1, 40 uA into the diode M8} 1180 220 0 0 0.25 0.25 {}
T {M8 2.5u: every load of the latches mirrors it} 1180 240 0 0 0.25 0.25 {}
T {M6 and M9 open the diode and ground pbias with en low} 1180 260 0 0 0.25 0.25 {}
T {C2 603 fF holds pbias against the clock through R3} 1180 280 0 0 0.25 0.25 {}
T {start-up boost of pbias} 1720 -480 0 0 0.4 0.4 {}
T {M28 10u: four M8 at four times its current} 1760 -435 0 0 0.25 0.25 {}
T {M30 9.6u: four M7, 160 uA while boost is high} 1760 -415 0 0 0.25 0.25 {}
T {M32, M29 16u in series: the drop of M6 at 160 uA} 1760 -395 0 0 0.25 0.25 {}
T {M29 and M31 open the legs at the hand-over} 1760 -375 0 0 0.25 0.25 {}
T {enable inverter} -500 410 0 0 0.4 0.4 {}
T {boost timer} -420 880 0 0 0.4 0.4 {}
T {R1 81.4 kohm, C3 296 fF: hand-over 15 to 24 ns after en} -420 920 0 0 0.25 0.25 {}
T {M17 empties C3 with en low} -420 940 0 0 0.25 0.25 {}
T {the inverters square the ramp, boost is high while C3 charges} -420 960 0 0 0.25 0.25 {}
T {regeneration bias} 2180 -480 0 0 0.4 0.4 {}
T {M40 1.2u: a copy of M1, 20 uA into the diode M41} 2180 -435 0 0 0.25 0.25 {}
T {M41 5u/0.26u: 0.6 uA a unit of 0.15u, 20 uA reference} 2180 -415 0 0 0.25 0.25 {}
T {master: M42 56.3 units, M50 to M55 1 to 32 units, on with trimK high} 2360 80 0 0 0.25 0.25 {}
T {switches half their leg's width, 0.6u at least} 2360 100 0 0 0.25 0.25 {}
T {slave: M43 57.3 units, M70 to M75 1 to 32 units, on with trimK low} 4400 80 0 0 0.25 0.25 {}
T {88.3 units in each at code 32, 53 uA} 4400 100 0 0 0.25 0.25 {}
T {tail replica} 3600 240 0 0 0.4 0.4 {}
T {M44 5.1u, M10 is 1.53 times it; degenerated to straighten the trim} 3600 280 0 0 0.25 0.25 {}
T {R2 841 ohm, C4 97 fF} 3600 300 0 0 0.25 0.25 {}
T {M46 grounds vregen_m with en low} 3600 320 0 0 0.25 0.25 {}
T {tail replica} 5640 240 0 0 0.4 0.4 {}
T {M45 5.1u, M10 is 1.53 times it; degenerated to straighten the trim} 5640 280 0 0 0.25 0.25 {}
T {R3 841 ohm, C5 97 fF} 5640 300 0 0 0.25 0.25 {}
T {M47 grounds vregen_s with en low} 5640 320 0 0 0.25 0.25 {}
T {tracking-tail trim} 2360 940 0 0 0.4 0.4 {}
T {M90 0.15u mirrors about 2.5 uA of vbias into the diode M91, 16u/1u} 2360 985 0 0 0.25 0.25 {}
T {M92 to M97 0.15u to 4.8u at 1 um length, 1 to 32 units} 2360 1005 0 0 0.25 0.25 {}
T {one unit is about 34, 48 and 74 nA at ss, tt and ff, with 0.45 V on the outputs} 2360 1025 0 0 0.25 0.25 {}
T {a leg goes to itrack_m with its bit low and to itrack_s with it high} 2360 1045 0 0 0.25 0.25 {}
T {itrack_m minus itrack_s spans about ±2.1, ±3.0 and ±4.7 uA, a higher code strengthens the slave's tail} 2360 1065 0 0 0.25 0.25 {}
T {M98 9.45u/1u: 63 units, the sum of the six legs, into the diode M120, 2u/1u} 2360 1085 0 0 0.25 0.25 {}
T {M121, M122 half of M120: each sinks 31.5 units, from itrack_m and from itrack_s} 2360 1105 0 0 0.25 0.25 {}
T {each latch receives -31.5 to +31.5 units, so the centre code leaves the tails at their untrimmed bias} 2360 1125 0 0 0.25 0.25 {}
T {without M98 the 63 units raised both tail gates by 10 to 24 mV and stopped the divider at the low end of its range} 2360 1145 0 0 0.25 0.25 {}
T {switches are minimum size because they carry under 3 uA and sit on a clocked gate net} 2360 1165 0 0 0.25 0.25 {}
T {with en low vbias is grounded and the legs carry nothing} 2360 1185 0 0 0.25 0.25 {}
