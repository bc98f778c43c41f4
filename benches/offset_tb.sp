offset testbench: net pump current with ref and fb aligned, vout held at 0.3 V, vdd/2 and vdd - 0.3 V
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/pfd.spice
.include build/cells/cp.spice

.param vdd=1.2
.param period=4.1667n
.param first=4n
.options method=trap
.csparam period={period}
.csparam first={first}

vdd vdd 0 {vdd}
vss vss 0 0

* one loop front end: bias block, detector and pump at gain 01
.subckt slice vout vdd vss
ren en vdd 1k
rgain1 gain1 vss 1k
rgain0 gain0 vdd 1k
rpreset preset vss 1k

* pfd_en rises half a reference period before the first edges
vpfd_en pfd_en_drive 0 pwl(0 0 {first-period/2-15p} 0 {first-period/2+15p} {vdd})
rpfd_en pfd_en_drive pfd_en 200

* ref and fb from identical sources, crossing mid-supply together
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

* bias outputs of the other blocks, each into the diode of its own block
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

vlow low 0 0.3
vmiddle middle 0 {vdd/2}
vhigh high 0 {vdd-0.3}
xlow low vdd vss slice
xmiddle middle vdd vss slice
xhigh high vdd vss slice

.control
set num_threads=1
* 10 ps steps give the same average as 2 ps within 2 nA, at a fifth of the time
tran 10p 27n 0 10p

* four whole periods, from a quiet point after the first cycle
let from = first + 1.5*period
let to = from + 4*period
let icp = 250e-6
let worst = 0
let failed = 0

* an aborted run leaves a short time vector and zero averages
let stop = time[length(time) - 1]
if stop < 26.9e-9
  echo transient stopped early
  let failed = failed + 1
end
foreach point low middle high
  let net_current = 1
  meas tran net_current avg i(v$point) from=$&from to=$&to
  if net_current = 1
    echo measurement at $point failed
    let failed = failed + 1
  end
  * current into vout raises vtune; the loop then settles with fb leading, a negative error
  let i_net_ua = net_current*1e6
  let static_error_ps = -net_current/icp*period*1e12
  echo i_net_ua_$point = $&i_net_ua
  echo static_error_ps_$point = $&static_error_ps
  if abs(static_error_ps) > worst
    let worst = abs(static_error_ps)
  end
end
let static_error_abs_ps = worst
echo static_error_abs_ps = $&static_error_abs_ps
echo failed_checks = $&failed
.endc
.end
