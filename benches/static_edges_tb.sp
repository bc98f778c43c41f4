static phase error share of the detector's input edges: ref through 100 ohm against fb from the TSPC stages and from the settling run's model, each aligned at mid-supply, against the equal edges of offset_tb
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/pfd.spice
.include build/cells/cp.spice
.include build/cells/tspc_div2.spice
.include blocks/fbdiv.spice
.include blocks/refdiv.spice
.include benches/fbchain.spice

.param vdd=1.2
* lock point of the lock bench's fit at tt, band 9 (CI run 11)
.param vlock=0.5208
* pump current at the lock point, from cp_tb at tt (263 uA at 0.6 V, 240 uA at 0.3 V)
.param icp=257u
.param period=4.16667n
* reference edges cross mid-supply at first + k periods
.param first=4.5n
.options method=trap
.csparam icp={icp}
.csparam period={period}
.csparam first={first}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
ven en_drive 0 {vdd}
ren en_drive en 1k
vpfd_en pfd_en_drive 0 pwl(0 0 2n 0 2.03n {vdd})
rpfd_en pfd_en_drive pfd_en 200

* detector and pump at gain 01 with their bias block, vout held at the lock point
.subckt front ref fb vout en pfd_en vdd vss
rgain1 gain1 vss 1k
rgain0 gain0 vdd 1k
rpreset preset vss 1k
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

vlock lock 0 {vlock}

* equal edges, as offset_tb
vref_equal ref_equal_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_equal ref_equal_drive ref_equal 100
vfb_equal fb_equal_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rfb_equal fb_equal_drive fb_equal 100
xw_ref_equal ref_equal vss cparasitic C=10f
xw_fb_equal fb_equal vss cparasitic C=10f
vm_equal vout_equal lock 0
xequal ref_equal fb_equal vout_equal en pfd_en vdd vss front

* as in the whole IP: ref also clocks refdiv, fb comes from the third TSPC stage
vref_tspc ref_tspc_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_tspc ref_tspc_drive ref_tspc 100
xw_ref_tspc ref_tspc vss cparasitic C=10f
xrefdiv ref_tspc clk en vdd vss refdiv
xw_clk clk vss cparasitic C=20f
vclock clock_drive 0 pulse(0 {vdd} 0 30p 30p {period/16-30p} {period/8})
rclock clock_drive f2cmos 100
vrstb rstb_drive 0 pwl(0 0 1n 0 1.03n {vdd})
rrstb rstb_drive fb_rstb 200
xfbdiv f2cmos fb_tspc fb_rstb vdd vss fbdiv
xw_f2c f2cmos vss cparasitic C=5f
xw_fb_tspc fb_tspc vss cparasitic C=10f
vm_tspc vout_tspc lock 0
xtspc ref_tspc fb_tspc vout_tspc en pfd_en vdd vss front

* as in the settling run: the model's fb through its 200 ohm, no wire on ref
vref_model ref_model_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_model ref_model_drive ref_model 100
xchain lock fb_model vdd vss fbchain f0={1/period} v0={vlock} k1=0 k2=0 i0=0 i1=0 cvt=1f t0={first-period/2}
xw_fb_model fb_model vss cparasitic C=10f
vm_model vout_model lock 0
xmodel ref_model fb_model vout_model en pfd_en vdd vss front
.ic v(xchain.ph)=0

.control
set num_threads=1
let failed = 0
* vdd names the supply node once a transient has run, so its level is kept here
let high = vdd
let half = vdd/2

* first pass: where the TSPC stages put their fb edge
tran 10p 10.5n 0 10p
let t_fb = -1
meas tran t_fb when v(fb_tspc)=$&half rise=1 td=8e-9
if t_fb < 0
  echo no fb edge from the TSPC stages
  let failed = failed + 1
  let t_fb = first
end

* move that slice's reference onto it, a whole number of periods away
let whole = floor((t_fb - first)/period + 0.5)
let delay = t_fb - whole*period - 15e-12
let width = period/2 - 30e-12
alter @vref_tspc[pulse] = [ 0 $&high $&delay 30e-12 30e-12 $&width $&period ]

tran 10p 19.2n 0 10p
let stop = time[length(time) - 1]
if stop < 19.1e-9
  echo transient stopped early
  let failed = failed + 1
end

* two whole periods from the quiet middle of a cycle, and the edge offset at its start
let from = first + 1.5*period
let to = from + 2*period
let edge_from = from - period/2 - 200e-12
let errors = vector(3)
let index = 0
foreach point equal tspc model
  let t_ref = -1
  let t_fbk = -1
  let current = 1
  meas tran t_ref when v(ref_$point)=$&half rise=1 td=$&edge_from
  meas tran t_fbk when v(fb_$point)=$&half rise=1 td=$&edge_from
  meas tran current avg i(vm_$point) from=$&from to=$&to
  if t_ref < 0 or t_fbk < 0 or current = 1
    echo measurement at $point failed
    let failed = failed + 1
  end

  * edges as the detector sees them
  let low = 0.2*high
  let top = 0.8*high
  let t_ref_low = -1
  let t_ref_top = -1
  let t_fb_low = -1
  let t_fb_top = -1
  meas tran t_ref_low when v(ref_$point)=$&low rise=1 td=$&edge_from
  meas tran t_ref_top when v(ref_$point)=$&top rise=1 td=$&edge_from
  meas tran t_fb_low when v(fb_$point)=$&low rise=1 td=$&edge_from
  meas tran t_fb_top when v(fb_$point)=$&top rise=1 td=$&edge_from
  if t_ref_low < 0 or t_ref_top < 0 or t_fb_low < 0 or t_fb_top < 0
    echo edge measurement at $point failed
    let failed = failed + 1
  end
  let ref_rise_ps = (t_ref_top - t_ref_low)*1e12
  let fb_rise_ps = (t_fb_top - t_fb_low)*1e12
  echo ref_rise_ps_$point = $&ref_rise_ps
  echo fb_rise_ps_$point = $&fb_rise_ps

  * the error at which the pump nets nothing: fb's lag less the lag that the net current stands for
  let offset_ps = (t_fbk - t_ref)*1e12
  let i_net_ua = current*1e6
  let static_error_ps = offset_ps - current/icp*period*1e12
  echo offset_ps_$point = $&offset_ps
  echo i_net_ua_$point = $&i_net_ua
  echo static_error_ps_$point = $&static_error_ps
  let errors[index] = static_error_ps
  let index = index + 1
end
* dn's lag behind up at the detector's outputs
let t_up = -1
let t_dn = -1
meas tran t_up when v(xequal.up)=$&half rise=1 td=$&edge_from
meas tran t_dn when v(xequal.dn)=$&half rise=1 td=$&edge_from
if t_up < 0 or t_dn < 0
  echo detector outputs at equal failed
  let failed = failed + 1
end
let dn_lag_ps_equal = (t_dn - t_up)*1e12
echo dn_lag_ps_equal = $&dn_lag_ps_equal
let t_up = -1
let t_dn = -1
meas tran t_up when v(xtspc.up)=$&half rise=1 td=$&edge_from
meas tran t_dn when v(xtspc.dn)=$&half rise=1 td=$&edge_from
if t_up < 0 or t_dn < 0
  echo detector outputs at tspc failed
  let failed = failed + 1
end
let dn_lag_ps_tspc = (t_dn - t_up)*1e12
echo dn_lag_ps_tspc = $&dn_lag_ps_tspc
let t_up = -1
let t_dn = -1
meas tran t_up when v(xmodel.up)=$&half rise=1 td=$&edge_from
meas tran t_dn when v(xmodel.dn)=$&half rise=1 td=$&edge_from
if t_up < 0 or t_dn < 0
  echo detector outputs at model failed
  let failed = failed + 1
end
let dn_lag_ps_model = (t_dn - t_up)*1e12
echo dn_lag_ps_model = $&dn_lag_ps_model

let edge_share_ps = errors[1] - errors[0]
let model_edge_share_ps = errors[2] - errors[0]
echo edge_share_ps = $&edge_share_ps
echo model_edge_share_ps = $&model_edge_share_ps
echo failed_checks = $&failed
.endc
.end
