cml_div2 testbench: the divide-by-two's I waveform at 3.84 GHz, reset held then released, cml2cmos and the first TSPC stage as load
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include build/cells/cml_buf.spice
.include build/cells/tspc_div2.spice
.include blocks/cml_div2.spice

.param vdd=1.2
.param period=260.4167p
* I of the divide-by-two, near-sinusoidal, picked by the supply: tt and ff from div2_tb, ss from the
* lock bench's chain at ss, each behind R_on,23 of the divider's loads
.param inswing={vdd < 1.17 ? 0.375 : (vdd > 1.23 ? 0.529 : 0.541)}
.param incm={vdd < 1.17 ? 0.850 : (vdd > 1.23 ? 1.004 : 0.854)}
.param rsource={vdd < 1.17 ? 377 : (vdd > 1.23 ? 179 : 266)}
.param release=2n
.options method=trap
.csparam period={period}
.csparam release={release}

vdd vdd 0 {vdd}
vss vss 0 0
* the bias block, the I buffer and the loads have their own supplies, so current_ma is the divider's alone
vddbias vddbias 0 {vdd}
vddload vddload 0 {vdd}
vddc2c vddc2c 0 {vdd}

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
vckp srcp 0 sin({incm} {inswing/2} {1/period} 0 0 0)
vckn srcn 0 sin({incm} {inswing/2} {1/period} 0 0 180)
rsp srcp ckp {rsource}
rsn srcn ckn {rsource}
xw_ckp ckp vss cparasitic C=5f
xw_ckn ckn vss cparasitic C=5f
rduty_high vddload duty_high 1k
rduty_low vss duty_low 1k
xbufi ckp ckn lo_ip lo_in duty_high duty_low duty_low duty_low ibias_bufi vddload vss cml_buf
xmixp lo_ip vss cap_cmim w=10u l=10u
xmixn lo_in vss cap_cmim w=10u l=10u

* reset from logic, 1 kohm source
vrst rstsrc 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rstsrc rst 1k

xdut ckp ckn outp outn ibias rst vdd vss cml_div2
xw_outp outp vss cparasitic C=5f
xw_outn outn vss cparasitic C=5f
xc2c outp outn cmos ibias_c2c vddc2c vss cml2cmos
xw_cmos cmos vss cparasitic C=5f
xtspc cmos half vddload vddload vss tspc_div2
xw_half half vss cparasitic C=2f

.control
set num_threads=1
tran 2p 11n 0 2p
let vout = v(outp) - v(outn)
let mid = v(vdd)[0] / 2
let hold_start = release - 1n
let start = release + 4n
let settle = release + 6n
let stop = 11n

meas tran held_max max vout from=$&hold_start to=$&release
meas tran held_min min vout from=$&hold_start to=$&release
meas tran first_edge when vout=0 rise=1 td=$&release
meas tran cycles trig vout val=0 td=$&start rise=1 targ vout val=0 td=$&start rise=4
meas tran high max v(outp) from=$&start to=$&stop
meas tran low min v(outp) from=$&start to=$&stop
meas tran supply avg i(vdd) from=$&start to=$&stop
meas tran inhigh max v(ckp) from=$&start to=$&stop
meas tran inlow min v(ckp) from=$&start to=$&stop
meas tran div_up1 when vout=0 rise=1 td=$&settle
meas tran div_down1 when vout=0 fall=1 td=$&div_up1
meas tran div_up2 when vout=0 rise=1 td=$&div_down1
meas tran cmos_up1 when v(cmos)=$&mid rise=1 td=$&settle
meas tran cmos_down1 when v(cmos)=$&mid fall=1 td=$&cmos_up1
meas tran cmos_up2 when v(cmos)=$&mid rise=1 td=$&cmos_down1
meas tran cmos_down2 when v(cmos)=$&mid fall=1 td=$&cmos_up2
meas tran cmos_up3 when v(cmos)=$&mid rise=1 td=$&cmos_down2
meas tran cmos_high max v(cmos) from=$&start to=$&stop
meas tran cmos_low min v(cmos) from=$&start to=$&stop
meas tran half_cycle trig v(half) val=$&mid td=$&start rise=1 targ v(half) val=$&mid td=$&start rise=2

let fout_mhz = 3 / cycles / 1e6
let swing_mv = 1000 * (high - low)
let in_swing_mv = 1000 * (inhigh - inlow)
let current_ma = -1000 * supply
let reset_max_mv = 1000 * held_max
let reset_min_mv = 1000 * held_min
let release_to_edge_ps = 1e12 * (first_edge - release)
let div_duty_pct = 100 * (div_down1 - div_up1) / (div_up2 - div_up1)
let duty_pct = 100 * (cmos_down1 - cmos_up1 + cmos_down2 - cmos_up2) / (cmos_up3 - cmos_up1)
let cmos_high_mv = 1000 * cmos_high
let cmos_low_mv = 1000 * cmos_low
let tspc_mhz = 1 / half_cycle / 1e6
print fout_mhz swing_mv in_swing_mv current_ma reset_max_mv reset_min_mv release_to_edge_ps div_duty_pct duty_pct cmos_high_mv cmos_low_mv tspc_mhz
.endc
.end
