* a top level with wire loads on vtune, one on a continuation line
.subckt top ref vtune vdd vss
xpump ref vtune vdd vss pump
xw_vtune vtune vss cparasitic C=20f
xw_vtune_far vss
+ vtune cparasitic C=5f
xw_ref ref vss cparasitic C=10f
.ends top
.subckt other vtune vss
xw_vtune vtune vss cparasitic C=1p
.ends other
