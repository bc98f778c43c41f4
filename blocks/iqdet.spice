.subckt iqdet ip in qp qn swap sel1 sel0 clk out ibias en vdd vss

xbias ibias en nbias vdd vss iqdet_bias

* exchange ahead of the sense buffers
xswap ip in qp qn swap ap an bp bn vdd vss iqdet_swap

* sense buffers, one pair per path
xsensea ap an a1p a1n nbias vdd vss iqdet_sense
xsenseb bp bn b1p b1n nbias vdd vss iqdet_sense
xca1p a1p vss cparasitic C=3f
xca1n a1n vss cparasitic C=3f
xcb1p b1p vss cparasitic C=3f
xcb1n b1n vss cparasitic C=3f

* multiplier drivers, equal delay to the quads and to the lower pairs
xdrivea a1p a1n a2p a2n nbias vdd vss iqdet_sense
xdriveb b1p b1n b2p b2n nbias vdd vss iqdet_sense
xshifta a1p a1n a3p a3n nbias vdd vss iqdet_shift
xshiftb b1p b1n b3p b3n nbias vdd vss iqdet_shift

* duty sensing
xdutya a1p a1n dap dan nbias vdd vss iqdet_duty
xdutyb b1p b1n dbp dbn nbias vdd vss iqdet_duty

* phase detector, each path drives one quad and one lower pair
xgilbert a2p a2n a3p a3n b2p b2n b3p b3n gp gn nbias vdd vss iqdet_gilbert

* selection and decision
xselect gp gn dap dan dbp dbn swap sel1 sel0 en clk cp cn ck vdd vss iqdet_select
xccp cp vss cparasitic C=5f
xccn cn vss cparasitic C=5f
xcomp cp cn ck en out vdd vss iqdet_comp

.ends
