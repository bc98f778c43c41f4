.subckt cml_div2 ckp ckn outp outn ibias rst vdd vss
* the tails mirror the clock block's 20 uA diode directly
xclock ckp ckn cp cn ibias vdd vss cml_clkin
xmaster outn outp cp cn q1p q1n rst ibias vdd vss cml_latch
xslave q1p q1n cn cp outp outn rst ibias vdd vss cml_latch

* wire loads
xwcp cp vss cparasitic C=4f
xwcn cn vss cparasitic C=4f
xwq1p q1p vss cparasitic C=3f
xwq1n q1n vss cparasitic C=3f
xwoutp outp vss cparasitic C=5f
xwoutn outn vss cparasitic C=5f
xwbias ibias vss cparasitic C=6f
.ends cml_div2
