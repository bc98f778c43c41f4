** a two-level divider in the schematic's form, with the decoys M4 and M6 beside M1 and M5
.subckt lat d db q qb phold_in vdd vss
XM1 qb phold vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2 m=1
XM4 q phold vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=2 m=1
XM5 qb q regen vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XM6 q qb regen vss sg13_lv_nmos w=2.6u l=0.13u ng=1 m=1
XM7 qb d tail vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XR4 phold phold_in vss rppd w=0.5u l=30u m=1 b=0
.ends
.subckt div2 ckp ckn ip in qp qn
+ vdd vss
xmaster qn qp ip in ckn vdd vss lat
xslave ip in qp qn ckp vdd vss lat
.ends div2
