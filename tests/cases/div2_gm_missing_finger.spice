* as div2_gm_extracted.spice with one finger of the master's M1 lost
.subckt div2 ckp ckn ip in qp qn vdd vss
X0 in ip xmaster_regen vss sg13_lv_nmos w=2.6u l=0.13u
X2 vdd xmaster_phold in vdd sg13_lv_pmos w=2.5u l=0.13u
X5 xslave_regen qp qn vss sg13_lv_nmos w=1.3u l=0.13u m=2
X6 qn xslave_phold vdd vdd sg13_lv_pmos w=5u l=0.13u
.ends
