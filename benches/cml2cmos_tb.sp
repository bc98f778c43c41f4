cml2cmos testbench: 1.92 GHz from a cml_div2-like source into the first fbdiv stage, then the input swing stepped down at the same corner
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml2cmos.spice
.include build/cells/tspc_div2.spice

.param vdd=1.2
.param period=520.8333p
* the smallest cml_div2 swing at each supply (cml_div2_tb at the corners and crossings); its high level sits at vdd
.param step_mv=0
.param inswing={step_mv > 0 ? 1e-3 * step_mv : (vdd < 1.17 ? 0.350 : (vdd > 1.23 ? 0.506 : 0.520))}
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

* CML divider output as a sine behind its 2 kohm rppd loads, with its output wire
vinp srcp 0 sin({incm} {inswing/2} {1/period} 0 0 0)
vinn srcn 0 sin({incm} {inswing/2} {1/period} 0 0 180)
rsp srcp inp 2k
rsn srcn inn 2k
xw_inp inp vss cparasitic C=5f
xw_inn inn vss cparasitic C=5f

xdut inp inn out ibias vdd vss cml2cmos
xw_out out vss cparasitic C=5f
xload out half vddload vddload vss tspc_div2
xw_half half vss cparasitic C=2f

.control
set num_threads=1
tran 2p 12n 0 2p
let vin = v(inp) - v(inn)
let mid = v(vdd)[0] / 2
let start = 20 * period
let stop = 30 * period

meas tran up1 when v(out)=$&mid rise=1 td=$&start
meas tran down1 when v(out)=$&mid fall=1 td=$&up1
meas tran up2 when v(out)=$&mid rise=1 td=$&down1
meas tran down2 when v(out)=$&mid fall=1 td=$&up2
meas tran up3 when v(out)=$&mid rise=1 td=$&down2
* each output edge is taken after its input edge, since the delay is near half a period
meas tran in_up when vin=0 rise=1 td=$&start
meas tran out_up when v(out)=$&mid rise=1 td=$&in_up
meas tran in_down when vin=0 fall=1 td=$&start
meas tran out_down when v(out)=$&mid fall=1 td=$&in_down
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

let duty_pct = 100 * (down1 - up1 + down2 - up2) / (up3 - up1)
let delay_ps = 0.5e12 * (out_up - in_up + out_down - in_down)
let current_ma = -1000 * supply
let swing_mv = 1000 * (high - low)
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
print duty_pct delay_ps current_ma swing_mv rise_ps fall_ps

* sensitivity: the smallest stepped-down swing that still gives a rail-to-rail output with 45 to 55% duty
set sensitivity = 0
set passing = 1
foreach level 300 250 225 200 175 150 100
  alterparam step_mv=$level
  reset
  tran 2p 8n 0 2p
  let half = v(vdd)[0] / 2
  let begin = 10 * period
  let finish = 15 * period
  meas tran s_high max v(out) from=$&begin to=$&finish
  meas tran s_low min v(out) from=$&begin to=$&finish
  let s_duty = 0
  let s_swinging = (s_high gt 1.5 * half) and (s_low lt 0.5 * half)
  if s_swinging
    meas tran s_up1 when v(out)=$&half rise=1 td=$&begin
    meas tran s_down1 when v(out)=$&half fall=1 td=$&s_up1
    meas tran s_up2 when v(out)=$&half rise=1 td=$&s_down1
    meas tran s_down2 when v(out)=$&half fall=1 td=$&s_up2
    meas tran s_up3 when v(out)=$&half rise=1 td=$&s_down2
    let s_duty = 100 * (s_down1 - s_up1 + s_down2 - s_up2) / (s_up3 - s_up1)
  end
  let s_ok = (s_duty gt 45) and (s_duty lt 55) and (s_high gt 1.8 * half) and (s_low lt 0.2 * half)
  echo step $level mV duty $&s_duty high $&s_high low $&s_low
  let s_pass = s_ok * $passing
  if s_pass
    set sensitivity = $level
  else
    set passing = 0
    break
  end
end
let sens_mv = $sensitivity
print sens_mv
.endc
.end
