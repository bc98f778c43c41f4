cml2cmos testbench: 1.92 GHz CML into one TSPC stage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/cml2cmos.spice
.include build/cells/tspc_div2.spice

.param vdd=1.2
.param period=520.8333p
.param edge=50p
.param incm=1.0
.param inswing=0.45
.options method=trap
.csparam period={period}

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u

* CML divider output, 820 ohm source like its load resistors
vinp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vinn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp inp 820
rsn srcn inn 820

xdut inp inn out ibias vdd vss cml2cmos
xload out half vddload vddload vss tspc_div2

.control
tran 0.5p 16n 0 0.5p
let vin = v(inp) - v(inn)
let mid = v(vdd)[0] / 2
let start = 20 * period
let stop = 30 * period

meas tran high_time trig v(out) val=$&mid td=$&start rise=1 targ v(out) val=$&mid td=$&start fall=1
meas tran cycle trig v(out) val=$&mid td=$&start rise=1 targ v(out) val=$&mid td=$&start rise=2
meas tran delay_up trig vin val=0 td=$&start rise=1 targ v(out) val=$&mid td=$&start rise=1
meas tran delay_down trig vin val=0 td=$&start fall=1 targ v(out) val=$&mid td=$&start fall=1
meas tran supply avg i(vdd) from=$&start to=$&stop

let duty_pct = 100 * high_time / cycle
let delay_ps = 0.5e12 * (delay_up + delay_down)
let current_ma = -1000 * supply
print duty_pct delay_ps current_ma
.endc
.end
