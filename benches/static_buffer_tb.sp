static phase error with a buffered fb: a kit buffer (buf_2, buf_8) after the third TSPC stage driving the fb port, and matched buf_2 at both detector inputs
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
vclock clock_drive 0 pulse(0 {vdd} 0 30p 30p {period/16-30p} {period/8})
vrstb rstb_drive 0 pwl(0 0 1n 0 1.03n {vdd})
rrstb rstb_drive fb_rstb 200

* a buffer after the third stage drives the fb port
vref_fbbuf ref_fbbuf_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_fbbuf ref_fbbuf_drive ref_fbbuf 100
xw_ref_fbbuf ref_fbbuf vss cparasitic C=10f
xrefdiv_fbbuf ref_fbbuf clk_fbbuf en vdd vss refdiv
xw_clk_fbbuf clk_fbbuf vss cparasitic C=20f
rclock_fbbuf clock_drive f2cmos_fbbuf 100
xw_f2c_fbbuf f2cmos_fbbuf vss cparasitic C=5f
xfbdiv_fbbuf f2cmos_fbbuf third_fbbuf fb_rstb vdd vss fbdiv
xbuffer_fbbuf fb_fbbuf third_fbbuf vdd vss sg13g2_buf_2
xw_third_fbbuf third_fbbuf vss cparasitic C=2f
xw_fb_fbbuf fb_fbbuf vss cparasitic C=10f
vm_fbbuf vout_fbbuf lock 0
xfbbuf ref_fbbuf fb_fbbuf vout_fbbuf en pfd_en vdd vss front

* a stronger buffer there
vref_fbbuf8 ref_fbbuf8_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_fbbuf8 ref_fbbuf8_drive ref_fbbuf8 100
xw_ref_fbbuf8 ref_fbbuf8 vss cparasitic C=10f
xrefdiv_fbbuf8 ref_fbbuf8 clk_fbbuf8 en vdd vss refdiv
xw_clk_fbbuf8 clk_fbbuf8 vss cparasitic C=20f
rclock_fbbuf8 clock_drive f2cmos_fbbuf8 100
xw_f2c_fbbuf8 f2cmos_fbbuf8 vss cparasitic C=5f
xfbdiv_fbbuf8 f2cmos_fbbuf8 third_fbbuf8 fb_rstb vdd vss fbdiv
xbuffer_fbbuf8 fb_fbbuf8 third_fbbuf8 vdd vss sg13g2_buf_8
xw_third_fbbuf8 third_fbbuf8 vss cparasitic C=2f
xw_fb_fbbuf8 fb_fbbuf8 vss cparasitic C=10f
vm_fbbuf8 vout_fbbuf8 lock 0
xfbbuf8 ref_fbbuf8 fb_fbbuf8 vout_fbbuf8 en pfd_en vdd vss front

* the ports as in the whole IP, each followed by the same buffer before the detector
vref_bothbuf ref_bothbuf_drive 0 pulse(0 {vdd} {first-15p} 30p 30p {period/2-30p} {period})
rref_bothbuf ref_bothbuf_drive ref_bothbuf 100
xw_ref_bothbuf ref_bothbuf vss cparasitic C=10f
xrefdiv_bothbuf ref_bothbuf clk_bothbuf en vdd vss refdiv
xw_clk_bothbuf clk_bothbuf vss cparasitic C=20f
rclock_bothbuf clock_drive f2cmos_bothbuf 100
xw_f2c_bothbuf f2cmos_bothbuf vss cparasitic C=5f
xfbdiv_bothbuf f2cmos_bothbuf fb_bothbuf fb_rstb vdd vss fbdiv
xw_fb_bothbuf fb_bothbuf vss cparasitic C=10f
xbuffer_ref_bothbuf ref_in_bothbuf ref_bothbuf vdd vss sg13g2_buf_2
xbuffer_fb_bothbuf fb_in_bothbuf fb_bothbuf vdd vss sg13g2_buf_2
vm_bothbuf vout_bothbuf lock 0
xbothbuf ref_in_bothbuf fb_in_bothbuf vout_bothbuf en pfd_en vdd vss front

.control
set num_threads=1
let failed = 0
* vdd names the supply node once a transient has run, so its level is kept here
let high = vdd
let half = vdd/2
let width = period/2 - 30e-12

* first pass: where each slice's fb port has its edge, in coarse steps because the second pass
* measures the offset that is left
tran 20p 10.5n 0 20p
let edges = vector(3)
let index = 0
foreach point fbbuf fbbuf8 bothbuf
  let t_fb = -1
  meas tran t_fb when v(fb_$point)=$&half rise=1 td=8e-9
  if t_fb < 0
    echo no fb edge at $point
    let failed = failed + 1
    let t_fb = first
  end
  let edges[index] = t_fb
  let index = index + 1
end

* move each reference onto its fb edge, a whole number of periods away
let delay = edges[0] - floor((edges[0] - first)/period + 0.5)*period - 15e-12
alter @vref_fbbuf[pulse] = [ 0 $&high $&delay 30e-12 30e-12 $&width $&period ]
let delay = edges[1] - floor((edges[1] - first)/period + 0.5)*period - 15e-12
alter @vref_fbbuf8[pulse] = [ 0 $&high $&delay 30e-12 30e-12 $&width $&period ]
let delay = edges[2] - floor((edges[2] - first)/period + 0.5)*period - 15e-12
alter @vref_bothbuf[pulse] = [ 0 $&high $&delay 30e-12 30e-12 $&width $&period ]

* one whole period from the quiet middle of a cycle; single periods stay within about 0.06 uA of
* the mean after the first cycle
tran 10p 15.1n 0 10p
let stop = time[length(time) - 1]
if stop < 15e-9
  echo transient stopped early
  let failed = failed + 1
end
let from = first + 1.5*period
let to = from + period
let edge_from = from - period/2 - 200e-12
let low = 0.2*high
let top = 0.8*high
foreach point fbbuf fbbuf8 bothbuf
  let t_ref = -1
  let t_fbk = -1
  let t_fb_low = -1
  let t_fb_top = -1
  let current = 1
  meas tran t_ref when v(ref_$point)=$&half rise=1 td=$&edge_from
  meas tran t_fbk when v(fb_$point)=$&half rise=1 td=$&edge_from
  meas tran t_fb_low when v(fb_$point)=$&low rise=1 td=$&edge_from
  meas tran t_fb_top when v(fb_$point)=$&top rise=1 td=$&edge_from
  meas tran current avg i(vm_$point) from=$&from to=$&to
  if t_ref < 0 or t_fbk < 0 or t_fb_low < 0 or t_fb_top < 0 or current = 1
    echo measurement at $point failed
    let failed = failed + 1
  end

  * the error at which the pump nets nothing: fb's lag less the lag that the net current stands for
  let fb_rise_ps = (t_fb_top - t_fb_low)*1e12
  let offset_ps = (t_fbk - t_ref)*1e12
  let i_net_ua = current*1e6
  let static_error_ps = offset_ps - current/icp*period*1e12
  echo fb_rise_ps_$point = $&fb_rise_ps
  echo offset_ps_$point = $&offset_ps
  echo i_net_ua_$point = $&i_net_ua
  echo static_error_ps_$point = $&static_error_ps
end
echo failed_checks = $&failed
.endc
.end
