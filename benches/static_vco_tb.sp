static phase error share of the oscillator: its mean vtune current with vtune fed through the filter as in lock, or held by a source with feed=1m
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/vco_core.spice
.include build/cells/coil.spice
.include build/cells/div2.spice
.include build/cells/cml_buf.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include build/cells/tspc_div2.spice
.include build/cells/lpf.spice
.include blocks/vco.spice
.include blocks/cml_div2.spice
.include blocks/fbdiv.spice

.param vdd=1.2
* lock point of the lock bench's fit at tt, band 9 (CI run 11)
.param vlock=0.5208
* pump current at the lock point, from cp_tb at tt (263 uA at 0.6 V, 240 uA at 0.3 V)
.param icp=257u
.param period=4.1667n
* feed resistance from the lock point; 1m holds vtune as the lock bench's fit does
.param feed=1k
.options method=trap
.csparam icp={icp}
.csparam period={period}

vdd vdd 0 {vdd}
vss vss 0 0

* static codes of the lock bench: band 9, trims at mid-scale
ren en vdd 1k
rvco_en vco_en vdd 1k
rband4 band4 vss 1k
rband3 band3 vdd 1k
rband2 band2 vss 1k
rband1 band1 vss 1k
rband0 band0 vdd 1k
rtrim_iq5 trim_iq5 vdd 1k
rtrim_iq4 trim_iq4 vss 1k
rtrim_iq3 trim_iq3 vss 1k
rtrim_iq2 trim_iq2 vss 1k
rtrim_iq1 trim_iq1 vss 1k
rtrim_iq0 trim_iq0 vss 1k
rtrim_di3 trim_duty_i3 vdd 1k
rtrim_di2 trim_duty_i2 vss 1k
rtrim_di1 trim_duty_i1 vss 1k
rtrim_di0 trim_duty_i0 vss 1k
rtrim_dq3 trim_duty_q3 vdd 1k
rtrim_dq2 trim_duty_q2 vss 1k
rtrim_dq1 trim_duty_q1 vss 1k
rtrim_dq0 trim_duty_q0 vss 1k

* divider release
vfb_rst fb_rst_drive 0 pwl(0 {vdd} 3n {vdd} 3.03n 0)
rfb_rst fb_rst_drive fb_rst 200
vfb_rstb fb_rstb_drive 0 pwl(0 0 3n 0 3.03n {vdd})
rfb_rstb fb_rstb_drive fb_rstb 200

* vtune feed from the lock point into the filter's node
vfeed lock 0 {vlock}
rfeed lock vtune {feed}
xlpf vtune vss lpf
xw_vtune vtune vss cparasitic C=20f
* stands in for the pump's output and the monitor's gates
xw_loads vtune vss cparasitic C=40f
vosc vtune vtosc 0

* the chain of the lock bench, oscillator to fb
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xvco vtosc band4 band3 band2 band1 band0 tankp tankn ibias_vco vco_en vdd vss vco
xdiv2 tankp tankn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ ibias_div2 vco_en vdd vss div2
xbufi ip in lo_ip lo_in trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 ibias_bufq vdd vss cml_buf
xfbcml ip in f2p f2n ibias_cmldiv fb_rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum fb_rst vdd vss cml_div2
xc2c f2p f2n f2cmos ibias_c2c vdd vss cml2cmos
xfbdiv f2cmos fb fb_rstb vdd vss fbdiv

* wire loads of the top level
xw_vmid vmid vss cparasitic C=20f
xw_bcp ibias_cp vss cparasitic C=15f
xw_bvt ibias_vtmon vss cparasitic C=15f
xw_bvco ibias_vco vss cparasitic C=15f
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f
xw_bc2 ibias_c2c vss cparasitic C=15f
xw_biq ibias_iqdet vss cparasitic C=15f
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xw_loqp lo_qp vss cparasitic C=10f
xw_loqn lo_qn vss cparasitic C=10f
xw_f2p f2p vss cparasitic C=5f
xw_f2n f2n vss cparasitic C=5f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f
xw_f2c f2cmos vss cparasitic C=5f
xw_fb fb vss cparasitic C=10f

* mixer load and the bias outputs that feed no block here
xload_ip lo_ip vss cap_cmim w=10u l=10u
xload_in lo_in vss cap_cmim w=10u l=10u
xload_qp lo_qp vss cap_cmim w=10u l=10u
xload_qn lo_qn vss cap_cmim w=10u l=10u
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=1u

* about 60 fC across the tank breaks the symmetry of the enabled operating point
ikick tankn tankp pulse(0 2m 10p 10p 10p 10p 1)

.ic v(vtune)={vlock} v(xlpf.mid)={vlock}

.control
set num_threads=1
let failed = 0
tran 2.5p 30n 0 2.5p
let stop = time[length(time) - 1]
if stop < 30e-9 - 1e-12
  echo transient stopped early
  let failed = failed + 1
end

* whole oscillator periods of 4 ns windows, to show the start's charge leaving vtune. Each window
* is moved to a zero of the varactors' current at twice the oscillator frequency,
* because meas avg does not split the end steps and tank zeros left up to 0.1 uA in the average.
let tank = v(tankp) - v(tankn)
let trend = vector(6)
let index = 0
foreach start 6e-9 10e-9 14e-9 18e-9 22e-9 26e-9
  let t_from = -1
  let t_to = -1
  let i_from = -1
  let i_to = -1
  let result = 1
  let td_end = $start + 3.9e-9
  meas tran t_from when tank=0 rise=1 td=$start
  meas tran t_to when tank=0 rise=1 td=$&td_end
  if t_from > 0 and t_to > t_from
    let span = t_to - t_from
    meas tran i_from when i(vosc)=0 rise=1 td=$&t_from
    let td_end = i_from + span - 3e-12
    meas tran i_to when i(vosc)=0 rise=1 td=$&td_end
    meas tran result avg i(vosc) from=$&i_from to=$&i_to
  end
  if result = 1
    echo window from $start failed
    let failed = failed + 1
  end
  let trend[index] = result
  let index = index + 1
end
let i_osc_6ns_ua = trend[0]*1e6
let i_osc_10ns_ua = trend[1]*1e6
let i_osc_14ns_ua = trend[2]*1e6
let i_osc_18ns_ua = trend[3]*1e6
let i_osc_22ns_ua = trend[4]*1e6
let i_osc_26ns_ua = trend[5]*1e6
echo i_osc_6ns_ua = $&i_osc_6ns_ua
echo i_osc_10ns_ua = $&i_osc_10ns_ua
echo i_osc_14ns_ua = $&i_osc_14ns_ua
echo i_osc_18ns_ua = $&i_osc_18ns_ua
echo i_osc_22ns_ua = $&i_osc_22ns_ua
echo i_osc_26ns_ua = $&i_osc_26ns_ua

* the share from whole periods of the last 16 ns, with vtune and its ripple
let t_from = -1
let t_to = -1
let i_from = -1
let i_to = -1
let i_osc = 1
let i_osc_tank = 1
let vt_pp = -1
let vt_mean = -1
meas tran t_from when tank=0 rise=1 td=14e-9
meas tran t_to when tank=0 rise=last
if t_from > 0 and t_to > t_from
  let span = t_to - t_from
  meas tran i_from when i(vosc)=0 rise=1 td=$&t_from
  let td_end = i_from + span - 3e-12
  meas tran i_to when i(vosc)=0 rise=1 td=$&td_end
  meas tran i_osc avg i(vosc) from=$&i_from to=$&i_to
  meas tran i_osc_tank avg i(vosc) from=$&t_from to=$&t_to
  meas tran vt_pp pp v(vtune) from=$&t_from to=$&t_to
  meas tran vt_mean avg v(vtune) from=$&t_from to=$&t_to
end
if i_osc = 1 or i_osc_tank = 1 or vt_pp < 0 or vt_mean < 0
  echo measurement from 14 ns failed
  let failed = failed + 1
end

* the same periods between tank zeros; the 2f current's drifting amplitude puts the difference into
* any window
let i_osc_ua = i_osc*1e6
let i_osc_tank_ua = i_osc_tank*1e6
echo i_osc_ua = $&i_osc_ua
echo i_osc_tank_ua = $&i_osc_tank_ua
let ripple_pp_mv = vt_pp*1e3
let vtune_mean_v = vt_mean
echo ripple_pp_mv = $&ripple_pp_mv
echo vtune_mean_v = $&vtune_mean_v

* drawn current leaves vtune; the pump must supply it, so the loop settles with fb lagging
let static_error_ps = i_osc/icp*period*1e12
echo static_error_ps = $&static_error_ps
echo failed_checks = $&failed
.endc
.end
