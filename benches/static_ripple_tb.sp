static phase error share of the varactors' ripple at the pump: net pump current with ref and fb aligned, vout at the lock point with and without the ripple
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/pfd.spice
.include build/cells/cp.spice

.param vdd=1.2
* lock point of the lock bench's fit at tt, band 9 (CI run 11)
.param vlock=0.5208
* pump current at the lock point, from cp_tb at tt (263 uA at 0.6 V, 240 uA at 0.3 V)
.param icp=257u
.param period=4.16667n
.param first=4n
* twice the oscillator frequency, 64 reference periods, and its amplitude on vtune from static_vco_tb
.param fripple={64/period}
.param ripple=10m
.options method=trap
.csparam icp={icp}
.csparam period={period}
.csparam first={first}
.csparam fripple={fripple}

vdd vdd 0 {vdd}
vss vss 0 0

* one loop front end as in offset_tb: bias block, detector and pump at gain 01
.subckt slice vout vdd vss
ren en vdd 1k
rgain1 gain1 vss 1k
rgain0 gain0 vdd 1k
rpreset preset vss 1k
vpfd_en pfd_en_drive 0 pwl(0 0 {first-period/2-15p} 0 {first-period/2+15p} {vdd})
rpfd_en pfd_en_drive pfd_en 200
vref ref_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref ref_drive ref 100
vfb fb_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rfb fb_drive fb 100
xw_ref ref vss cparasitic C=10f
xw_fb fb vss cparasitic C=10f
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xw_vmid vmid vss cparasitic C=20f
xw_bcp ibias_cp vss cparasitic C=15f
xpfd ref fb up upb dn dnb pfd_en vdd vss pfd
xw_up up vss cparasitic C=3f
xw_upb upb vss cparasitic C=3f
xw_dn dn vss cparasitic C=3f
xw_dnb dnb vss cparasitic C=3f
xcp up upb dn dnb vout ibias_cp en preset vmid gain1 gain0 vdd vss cp
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufi ibias_bufi ibias_bufi vss vss sg13_lv_nmos w=1u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends

* vout at the lock point through 20 ohm, which stands in for the filter's own resistance
vnone none_drive 0 {vlock}
vmnone none_feed none_drive 0
rnone none_feed none 20
xnone none vdd vss slice

* the ripple at 0, 90 and 180 degrees against the reference edge
vphase0 phase0_drive 0 sin({vlock} {ripple} {fripple} 0 0 0)
vmphase0 phase0_feed phase0_drive 0
rphase0 phase0_feed phase0 20
xphase0 phase0 vdd vss slice
vphase90 phase90_drive 0 sin({vlock} {ripple} {fripple} 0 0 90)
vmphase90 phase90_feed phase90_drive 0
rphase90 phase90_feed phase90 20
xphase90 phase90 vdd vss slice
vphase180 phase180_drive 0 sin({vlock} {ripple} {fripple} 0 0 180)
vmphase180 phase180_feed phase180_drive 0
rphase180 phase180_feed phase180 20
xphase180 phase180 vdd vss slice

.control
set num_threads=1
tran 4p 18.8n 0 4p

* two whole periods after the first cycle. With the ripple each window starts and ends at a zero of
* its own current in the quiet part of the period, because meas avg does not split the end steps.
let failed = 0
let stop = time[length(time) - 1]
if stop < 18.7e-9
  echo transient stopped early
  let failed = failed + 1
end
let from = first + 1.5*period
let span = 2*period - 0.5/fripple
let current = vector(4)
let index = 0
foreach point none phase0 phase90 phase180
  let t_from = -1
  let t_to = -1
  let result = 1
  if index = 0
    let t_from = from
    let t_to = from + 2*period
  else
    meas tran t_from when i(vm$point)=0 rise=1 td=$&from
    if t_from > 0
      let td_end = t_from + span
      meas tran t_to when i(vm$point)=0 rise=1 td=$&td_end
    end
  end
  if t_to > t_from
    meas tran result avg i(vm$point) from=$&t_from to=$&t_to
  end
  if result = 1
    echo measurement at $point failed
    let failed = failed + 1
  end

  * current into vout raises vtune; the loop then settles with fb leading, a negative error
  let i_net_ua = result*1e6
  let static_error_ps = -result/icp*period*1e12
  echo i_net_ua_$point = $&i_net_ua
  echo static_error_ps_$point = $&static_error_ps
  let current[index] = result
  let index = index + 1
end

* the ripple's share: its even part, and the largest over the phase of its odd part
let even = (current[1] + current[3])/2 - current[0]
let cosine = (current[1] - current[3])/2
let sine = current[2] - current[0] - even
let odd = sqrt(cosine^2 + sine^2)
let ripple_share_ps = -even/icp*period*1e12
let ripple_phase_ps = odd/icp*period*1e12
echo ripple_share_ps = $&ripple_share_ps
echo ripple_phase_ps = $&ripple_phase_ps
echo failed_checks = $&failed
.endc
.end
