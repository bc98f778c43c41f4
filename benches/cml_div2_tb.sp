cml_div2 testbench: 3.84 GHz from a divider-like source, reset held then released, cml2cmos load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include build/cells/cml_buf.spice
.include blocks/cml_div2.spice

.param vdd=1.2
.param period=260.4167p
.param edge=30p
* the divide-by-two's I output at tt, ss and ff (div2_tb), picked by the supply; R_on,23 of its loads as the source
.param inswing={vdd < 1.17 ? 0.360 : (vdd > 1.23 ? 0.529 : 0.541)}
.param incm={vdd < 1.17 ? 0.787 : (vdd > 1.23 ? 1.004 : 0.854)}
.param rsource={vdd < 1.17 ? 377 : (vdd > 1.23 ? 179 : 266)}
.param release=3n
.options method=trap
.csparam period={period}
.csparam release={release}

vdd vdd 0 {vdd}
vss vss 0 0
* the bias block, the load and the I buffer have their own supplies, so current_ma is the divider's alone
vddbias vddbias 0 {vdd}
vddload vddload 0 {vdd}

* bias block, the outputs of the other blocks into their own diodes
ren en vddbias 1k
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias ibias_cmldum ibias_c2c ibias_iqdet vmid vddbias vss bias
xw_bias ibias vss cparasitic C=15f
xw_bc2 ibias_c2c vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* divide-by-two I output, which also feeds the I buffer and its mixer load
vckp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vckn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp ckp {rsource}
rsn srcn ckn {rsource}
xw_ckp ckp vss cparasitic C=5f
xw_ckn ckn vss cparasitic C=5f
xbufi ckp ckn lo_ip lo_in ibias_bufi vddload vss cml_buf
xmixp lo_ip vss cap_cmim w=10u l=10u
xmixn lo_in vss cap_cmim w=10u l=10u

* reset from logic, 1 kohm source
vrst rstsrc 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rstsrc rst 1k

xdut ckp ckn outp outn ibias rst vdd vss cml_div2
xw_outp outp vss cparasitic C=5f
xw_outn outn vss cparasitic C=5f
xload outp outn out ibias_c2c vddload vss cml2cmos
xw_out out vss cparasitic C=5f

.control
set num_threads=1
tran 0.5p 10n 0 0.5p
let vout = v(outp) - v(outn)
let hold_start = release - 1n
let start = release + 3n
let stop = 10n

meas tran held_max max vout from=$&hold_start to=$&release
meas tran held_min min vout from=$&hold_start to=$&release
meas tran first_edge when vout=0 rise=1 td=$&release
meas tran cycles trig vout val=0 td=$&start rise=1 targ vout val=0 td=$&start rise=6
meas tran high max v(outp) from=$&start to=$&stop
meas tran low min v(outp) from=$&start to=$&stop
let low20 = low + 0.2 * (high - low)
let high80 = low + 0.8 * (high - low)
meas tran rise trig v(outp) val=$&low20 td=$&start rise=1 targ v(outp) val=$&high80 td=$&start rise=1
meas tran fall trig v(outp) val=$&high80 td=$&start fall=1 targ v(outp) val=$&low20 td=$&start fall=1
meas tran supply avg i(vdd) from=$&start to=$&stop
meas tran inhigh max v(ckp) from=$&start to=$&stop
meas tran inlow min v(ckp) from=$&start to=$&stop

let fout_mhz = 5 / cycles / 1e6
let swing_mv = 1000 * (high - low)
let in_swing_mv = 1000 * (inhigh - inlow)
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let current_ma = -1000 * supply
let reset_max_mv = 1000 * held_max
let reset_min_mv = 1000 * held_min
let release_to_edge_ps = 1e12 * (first_edge - release)
print fout_mhz swing_mv in_swing_mv rise_ps fall_ps current_ma reset_max_mv reset_min_mv release_to_edge_ps
.endc
.end
