* flat, renumbered, M1 as two fingers with drain and source either way round, capacitances only
.subckt div2 ckp ckn ip in qp qn vdd vss
X0 in ip xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
X1 ip in xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
X2 vdd xmaster_phold in vdd sg13_lv_pmos w=2.5u l=0.13u
X3 in xmaster_phold vdd vdd sg13_lv_pmos w=2.5u l=0.13u
X4 ip xmaster_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X5 xslave_regen qp qn vss sg13_lv_nmos w=1.3u l=0.13u m=2
X6 qn xslave_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X7 qp xslave_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X8 qp qn xslave_regen vss sg13_lv_nmos w=2.6u l=0.13u
C0 ip vss 1.21f
C1 xmaster_regen vss 0.8f
.ends
