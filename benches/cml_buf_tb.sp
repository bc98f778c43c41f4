cml_buf testbench: 3.84 GHz into the mixer load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/cml_buf.spice

.param vdd=1.2
.param period=260.4167p
.param edge=30p
.param incm=0.7
.param inswing=0.5
.options method=trap
.csparam period={period}

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u

* divide-by-two output, 150 ohm source
vinp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vinn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp inp 150
rsn srcn inn 150

xdut inp inn outp outn ibias vdd vss cml_buf

* mixer input, 10 um x 10 um MIM (about 150 fF)
xmixp outp vss cap_cmim w=10u l=10u
xmixn outn vss cap_cmim w=10u l=10u
* one iqdet sense buffer per output, estimated 10 fF
xsensep outp vss cap_cmim w=2.6u l=2.6u
xsensen outn vss cap_cmim w=2.6u l=2.6u

.control
tran 0.5p 10.4167n 0 0.5p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let start = 28 * period
let stop = 40 * period

meas tran high max v(outp) from=$&start to=$&stop
meas tran low min v(outp) from=$&start to=$&stop
let low20 = low + 0.2 * (high - low)
let high80 = low + 0.8 * (high - low)
meas tran rise trig v(outp) val=$&low20 td=$&start rise=1 targ v(outp) val=$&high80 td=$&start rise=1
meas tran fall trig v(outp) val=$&high80 td=$&start fall=1 targ v(outp) val=$&low20 td=$&start fall=1
meas tran delay_up trig vin val=0 td=$&start rise=1 targ vout val=0 td=$&start rise=1
meas tran delay_down trig vin val=0 td=$&start fall=1 targ vout val=0 td=$&start fall=1
meas tran supply avg i(vdd) from=$&start to=$&stop
meas tran cm avg v(outp) from=$&start to=$&stop

let swing_mv = 1000 * (high - low)
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let delay_ps = 0.5e12 * (delay_up + delay_down)
let current_ma = -1000 * supply
let out_cm_mv = 1000 * cm
print swing_mv rise_ps fall_ps delay_ps current_ma out_cm_mv
.endc
.end
