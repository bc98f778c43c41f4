.subckt vco vtune band4 band3 band2 band1 band0 outp outn ibias en vdd vss
xcore outp outn vtune band4 band3 band2 band1 band0 ibias en vdd vss vco_core

* the complementary pairs set the common mode, so the centre tap stays open
xcoil outp outn ct vss coil

* tank routing to the coil, the bank and the divider
xwp outp vss cparasitic C=12f
xwn outn vss cparasitic C=12f
xwt vtune vss cparasitic C=5f
.ends
