.subckt div2 ckp ckn ip in qp qn vdd vss
X0 in ip xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
