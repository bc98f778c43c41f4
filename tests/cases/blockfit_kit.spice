.subckt stage in out vdd vss
xdrive out mid vdd vss sg13g2_buf_8
xfirst mid in vdd vss sg13g2_inv_1
xwire mid vss cparasitic C=2f
.ends stage

.subckt sg13g2_buf_8 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=2.22u l=130.00n ng=3
XP0 net1 A VDD VDD sg13_lv_pmos w=3.36u l=130.00n ng=3
XN1 X net1 VSS VSS sg13_lv_nmos w=5.92u l=130.00n ng=8
XP1 X net1 VDD VDD sg13_lv_pmos w=8.96u l=130.00n ng=8
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1
