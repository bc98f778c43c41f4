* flat, in the new latch's form: single-finger PMOS duty legs from vdd to each output on gate nets of their own
.subckt div2 ckp ckn ip in qp qn vdd vss
X0 in ip xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
X1 ip in xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
X2 in xmaster_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X3 ip xmaster_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X4 in xmaster_duty_qb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
X5 vdd xmaster_duty_qb0 in vdd sg13_lv_pmos w=0.15u l=0.13u
X6 ip xmaster_duty_q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X7 qn qp xslave_regen vss sg13_lv_nmos w=2.6u l=0.13u
X8 qp qn xslave_regen vss sg13_lv_nmos w=2.6u l=0.13u
X9 qn xslave_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X10 qp xslave_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
X11 vdd xslave_duty_qb1 qn vdd sg13_lv_pmos w=0.3u l=0.13u
C0 in vss 40.5f
.ends
