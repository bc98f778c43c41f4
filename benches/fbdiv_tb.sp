fbdiv testbench: 1.92 GHz in, divide by 8 into the PFD
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/tspc_div2.spice
.include blocks/fbdiv.spice

.param vdd=1.2
.param period=520.8333p
.param edge=30p
.param release=2.1n
.options method=trap
.csparam period={period}
.csparam release={release}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* clock through a kit inverter, which stands in for the cml2cmos output stage
vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xdrive in src vdrive vss sg13g2_inv_1

* reset released between input edges
vrst rstbsrc 0 pwl(0 0 {release} 0 {release+40p} {vdd})
rrst rstbsrc rstb 1k

xdut in out rstb vdd vss fbdiv

* PFD fb input, two flip-flop clock pins and wire, estimated 10 fF
xpfd out vss cap_cmim w=2.6u l=2.6u

.control
tran 0.5p 20n 0 0.5p
let mid = v(vdd)[0] / 2
let start = 10n
let stop = start + 16 * period

meas tran held max v(out) from=0.5n to=$&release
meas tran first_in when v(in)=$&mid rise=1 td=$&release
meas tran first_out when v(out)=$&mid rise=1 td=$&release
meas tran cycles trig v(out) val=$&mid td=$&start rise=1 targ v(out) val=$&mid td=$&start rise=3
meas tran up when v(out)=$&mid rise=1 td=$&start
meas tran down when v(out)=$&mid fall=1 td=$&up
meas tran supply avg i(vdd) from=$&start to=$&stop

let fout_mhz = 2 / cycles / 1e6
let duty_pct = 100 * (down - up) / (cycles / 2)
let delay_ps = 1e12 * (first_out - first_in)
let current_ma = -1000 * supply
let reset_out_mv = 1000 * held
print fout_mhz delay_ps duty_pct current_ma reset_out_mv
.endc
.end
