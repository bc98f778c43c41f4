cml_buf testbench: 3.84 GHz from a divider-like source into the mixer load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml_buf.spice

.param vdd=1.2
.param period=260.4167p
.param edge=30p
* the divide-by-two's I output at tt, ss and ff (div2_tb), picked by the supply; R_on,23 of its loads as the source
.param inswing={vdd < 1.17 ? 0.360 : (vdd > 1.23 ? 0.529 : 0.541)}
.param incm={vdd < 1.17 ? 0.787 : (vdd > 1.23 ? 1.004 : 0.854)}
.param rsource={vdd < 1.17 ? 377 : (vdd > 1.23 ? 179 : 266)}
.options method=trap
.csparam period={period}

vdd vdd 0 {vdd}
vss vss 0 0
* the bias block has its own supply, so current_ma is the buffer's alone
vddbias vddbias 0 {vdd}

* bias block, the outputs of the other blocks into their own diodes
ren en vddbias 1k
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vddbias vss bias
xw_bias ibias vss cparasitic C=15f
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* divide-by-two output
vinp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vinn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp inp {rsource}
rsn srcn inn {rsource}
xw_inp inp vss cparasitic C=5f
xw_inn inn vss cparasitic C=5f

* duty code at its centre, 8
rduty_high vdd duty_high 1k
rduty_low vss duty_low 1k
xdut inp inn outp outn duty_high duty_low duty_low duty_low ibias vdd vss cml_buf

* mixer input, 10 um x 10 um MIM (about 150 fF), its wire, and one iqdet sense buffer per output (about 10 fF)
xmixp outp vss cap_cmim w=10u l=10u
xmixn outn vss cap_cmim w=10u l=10u
xw_outp outp vss cparasitic C=10f
xw_outn outn vss cparasitic C=10f
xsensep outp vss cap_cmim w=2.6u l=2.6u
xsensen outn vss cap_cmim w=2.6u l=2.6u

.control
set num_threads=1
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
meas tran inhigh max v(inp) from=$&start to=$&stop
meas tran inlow min v(inp) from=$&start to=$&stop
meas tran tail1 avg v(xdut.tail1) from=$&start to=$&stop
meas tran tail2 avg v(xdut.tail2) from=$&start to=$&stop

let swing_mv = 1000 * (high - low)
let in_swing_mv = 1000 * (inhigh - inlow)
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let delay_ps = 0.5e12 * (delay_up + delay_down)
let current_ma = -1000 * supply
let out_cm_mv = 1000 * cm
let tail1_mv = 1000 * tail1
let tail2_mv = 1000 * tail2
print swing_mv in_swing_mv rise_ps fall_ps delay_ps current_ma out_cm_mv tail1_mv tail2_mv
.endc
.end
