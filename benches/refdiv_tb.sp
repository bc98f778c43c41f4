refdiv testbench: 240 MHz reference to the 60 MHz logic clock
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/tspc_div2.spice
.include blocks/refdiv.spice

.param vdd=1.2
.param period=4.1667n
.param edge=50p
.param release=3n
.options method=trap
.csparam period={period}
.csparam release={release}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vss vss 0 0

* reference buffer, a kit inverter
vref src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xdrive ref src vdrive vss sg13g2_inv_1

vrst rstbsrc 0 pwl(0 0 {release} 0 {release+50p} {vdd})
rrst rstbsrc rstb 1k

xdut ref clk rstb vdd vss refdiv

* logic clock input, estimated 20 fF
xlogic clk vss cap_cmim w=3.65u l=3.65u

.control
tran 2p 120n 0 2p
let mid = v(vdd)[0] / 2
let start = 40n
let stop = start + 16 * period

meas tran held max v(clk) from=0.5n to=$&release
meas tran cycles trig v(clk) val=$&mid td=$&start rise=1 targ v(clk) val=$&mid td=$&start rise=3
meas tran up when v(clk)=$&mid rise=1 td=$&start
meas tran down when v(clk)=$&mid fall=1 td=$&up
meas tran supply avg i(vdd) from=$&start to=$&stop

let fclk_mhz = 2 / cycles / 1e6
let duty_pct = 100 * (down - up) / (cycles / 2)
let current_ma = -1000 * supply
let reset_clk_mv = 1000 * held
print fclk_mhz duty_pct current_ma reset_clk_mv
.endc
.end
