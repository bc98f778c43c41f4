.subckt fbdiv in out rstb vdd vss
xstage1 in half rstb vdd vss tspc_div2
xstage2 half quarter rstb vdd vss tspc_div2
xstage3 quarter eighth rstb vdd vss tspc_div2

* the third stage's 1 um pmos gives fb a 70 ps edge, which the detector answers about 28 ps late
xdrive out eighth vdd vss sg13g2_buf_8

* wire loads
xwhalf half vss cparasitic C=2f
xweighth eighth vss cparasitic C=2f
xwquarter quarter vss cparasitic C=2f
xwrstb rstb vss cparasitic C=5f
.ends fbdiv
