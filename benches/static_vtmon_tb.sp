static phase error share of the vtune monitor: its input current at the lock point, without and with the varactors' ripple
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/vtmon.spice

.param vdd=1.2
* lock point of the lock bench's fit at tt, band 9 (CI run 11)
.param vlock=0.5208
* pump current at the lock point, from cp_tb at tt (263 uA at 0.6 V, 240 uA at 0.3 V)
.param icp=257u
.param period=4.1667n
* twice the oscillator frequency, 64 reference periods
.param fripple=15.36g
.param ripple=10m
.options method=trap
.csparam icp={icp}
.csparam period={period}
.csparam fripple={fripple}

vdd vdd 0 {vdd}
vss vss 0 0
ren en vdd 1k

xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xw_vmid vmid vss cparasitic C=20f
xw_bvt ibias_vtmon vss cparasitic C=15f
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=2u l=1u
xd_bufi ibias_bufi ibias_bufi vss vss sg13_lv_nmos w=2u l=1u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=2u l=1u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=2u l=1u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=2u l=1u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=2u l=1u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=1u

* vtune at the lock point with the ripple at twice the oscillator frequency
* 20 ohm stands in for the filter's own resistance
vtune vtune_drive 0 dc {vlock} sin({vlock} {ripple} {fripple})
vmon vtune_drive vtune_feed 0
rfeed vtune_feed vtune 20
xdut vtune vmid hi lo ibias_vtmon en vdd vss vtmon

* a linear capacitor on its own feed gives the floor of the averaging
vfloor vtune_drive floor_feed 0
rfloor floor_feed floor 20
cfloor floor vss 70f
xload_hi hi_b hi vdd vss sg13g2_inv_1
xload_lo lo_b lo vdd vss sg13g2_inv_1

.control
set num_threads=1
let failed = 0

op
let i_vtmon_dc_pa = i(vmon)*1e12
echo i_vtmon_dc_pa = $&i_vtmon_dc_pa

* 40 ripple periods from 8 ns and from 18 ns, to show that the monitor has settled to the ripple.
* Each window starts and ends where its current crosses zero, because meas avg does not split the
* end steps and a window ending at the current's peak is off by tens of nA.
tran 1p 21n 0 1p
let stop = time[length(time) - 1]
let span = 39.9/fripple
* monitor, early
let t_from = -1
let t_to = -1
let result = 1
meas tran t_from when i(vmon)=0 rise=1 td=8e-9
if t_from > 0
  let td_end = t_from + span
  meas tran t_to when i(vmon)=0 rise=1 td=$&td_end
end
if t_to > t_from
  meas tran result avg i(vmon) from=$&t_from to=$&t_to
end
if result = 1
  echo window from 8e-9 on vmon failed
  let failed = failed + 1
end
let early = result

* monitor, late
let t_from = -1
let t_to = -1
let result = 1
meas tran t_from when i(vmon)=0 rise=1 td=18e-9
if t_from > 0
  let td_end = t_from + span
  meas tran t_to when i(vmon)=0 rise=1 td=$&td_end
end
if t_to > t_from
  meas tran result avg i(vmon) from=$&t_from to=$&t_to
end
if result = 1
  echo window from 18e-9 on vmon failed
  let failed = failed + 1
end
let late = result

* capacitor
let t_from = -1
let t_to = -1
let result = 1
meas tran t_from when i(vfloor)=0 rise=1 td=18e-9
if t_from > 0
  let td_end = t_from + span
  meas tran t_to when i(vfloor)=0 rise=1 td=$&td_end
end
if t_to > t_from
  meas tran result avg i(vfloor) from=$&t_from to=$&t_to
end
if result = 1
  echo window from 18e-9 on vfloor failed
  let failed = failed + 1
end
let floor = result

let i_ripple = late
let i_vtmon_ripple_early_pa = early*1e12
let i_vtmon_ripple_pa = late*1e12
let i_floor_pa = floor*1e12
echo i_vtmon_ripple_early_pa = $&i_vtmon_ripple_early_pa
echo i_floor_pa = $&i_floor_pa

* current into the monitor leaves vtune, as the oscillator's drawn current does
let static_error_ps = i_ripple/icp*period*1e12
echo i_vtmon_ripple_pa = $&i_vtmon_ripple_pa
echo static_error_ps = $&static_error_ps
echo failed_checks = $&failed
.endc
.end
