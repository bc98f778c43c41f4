.subckt refdiv ref clk rstb vdd vss
xstage1 ref half rstb vdd vss tspc_div2
xstage2 half clk rstb vdd vss tspc_div2

* wire loads
xwhalf half vss cparasitic C=2f
xwrstb rstb vss cparasitic C=3f
.ends refdiv
