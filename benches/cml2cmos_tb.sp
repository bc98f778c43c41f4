cml2cmos testbench: 1.92 GHz from a cml_div2-like source into the first fbdiv stage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml2cmos.spice
.include build/cells/tspc_div2.spice

.param vdd=1.2
.param period=520.8333p
.param edge=50p
* cml_div2 output swing at tt, ss and ff (cml_div2_tb), picked by the supply; its high level sits at vdd
.param inswing={vdd < 1.17 ? 0.411 : (vdd > 1.23 ? 0.464 : 0.466)}
.param incm={vdd - inswing/2}
.options method=trap
.csparam period={period}

vdd vdd 0 {vdd}
vss vss 0 0
* the bias block and the load have their own supplies, so current_ma is the buffer's alone
vddbias vddbias 0 {vdd}
vddload vddload 0 {vdd}

* bias block, the outputs of the other blocks into their own diodes
ren en vddbias 1k
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias ibias_iqdet vmid vddbias vss bias
xw_bias ibias vss cparasitic C=15f
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufi ibias_bufi ibias_bufi vss vss sg13_lv_nmos w=1u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* CML divider output, 820 ohm source like its rppd loads, with its output wire
vinp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vinn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp inp 820
rsn srcn inn 820
xw_inp inp vss cparasitic C=5f
xw_inn inn vss cparasitic C=5f

xdut inp inn out ibias vdd vss cml2cmos
xw_out out vss cparasitic C=5f
xload out half vddload vddload vss tspc_div2
xw_half half vss cparasitic C=2f

.control
set num_threads=1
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
meas tran high max v(out) from=$&start to=$&stop
meas tran low min v(out) from=$&start to=$&stop
let low20 = low + 0.2 * (high - low)
let high80 = low + 0.8 * (high - low)
* each edge is searched from the end of the one before, so that a window opening mid-edge cannot pair two edges
meas tran settled when v(out)=$&low20 fall=1 td=$&start
meas tran rise trig v(out) val=$&low20 td=$&settled rise=1 targ v(out) val=$&high80 td=$&settled rise=1
meas tran risen when v(out)=$&high80 rise=1 td=$&settled
meas tran fall trig v(out) val=$&high80 td=$&risen fall=1 targ v(out) val=$&low20 td=$&risen fall=1

let duty_pct = 100 * high_time / cycle
let delay_ps = 0.5e12 * (delay_up + delay_down)
let current_ma = -1000 * supply
let swing_mv = 1000 * (high - low)
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
print duty_pct delay_ps current_ma swing_mv rise_ps fall_ps
.endc
.end
