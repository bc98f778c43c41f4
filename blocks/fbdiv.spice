.subckt fbdiv in out rstb vdd vss
xstage1 in half rstb vdd vss tspc_div2
xstage2 half quarter rstb vdd vss tspc_div2
xstage3 quarter out rstb vdd vss tspc_div2

* wire loads
xwhalf half vss cparasitic C=2f
xwquarter quarter vss cparasitic C=2f
xwrstb rstb vss cparasitic C=5f
.ends fbdiv
