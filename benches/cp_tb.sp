cp testbench: up and down currents over vout, mismatch, preset settling, from the bias block
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/pfd.spice
.include build/cells/cp.spice
.include build/cells/lpf.spice

.param vdd=1.2

vdd vdd 0 {vdd}
* the first pump has its own supply for idd_ua
vddcp vddcp 0 {vdd}
vss vss 0 0

* The current figures need a switch held on. The detector holds one only during a pulse, and a pulse
* long enough to settle lets the dummy node run away (see the design notes), so static controls through
* kit inverters drive the first pump. Sources give the inverse level.
vupn upn 0 0
vupp upp 0 {vdd}
vdnn dnn 0 {vdd}
vdnp dnp 0 0
xup up upn vdd vss sg13g2_inv_1
xupb upb upp vdd vss sg13g2_inv_1
xdn dn dnn vdd vss sg13g2_inv_1
xdnb dnb dnp vdd vss sg13g2_inv_1
venn enn 0 0
xen en enn vdd vss sg13g2_inv_1
vg1n g1n 0 {vdd}
vg0n g0n 0 0
xg1 gain1 g1n vdd vss sg13g2_inv_1
xg0 gain0 g0n vdd vss sg13g2_inv_1
vpre pre 0 {vdd}
xpre preset pre vdd vss sg13g2_inv_1

* bias block, the outputs of the other blocks into their own diodes
ren enbias vdd 1k
xbias enbias ibias ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xw_bcp ibias vss cparasitic C=15f
xw_vmid vmid vss cparasitic C=20f
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufi ibias_bufi ibias_bufi vss vss sg13_lv_nmos w=1u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* pump into a forced output for the current figures
vout vout 0 0.6
xcp up upb dn dnb vout ibias en preset vmid gain1 gain0 vddcp vss cp

* second pump for preset: output on the loop filter, starting from 0 V, with its own bias block and the
* detector held off as the sequence holds it
vpre2 pre2 0 pulse({vdd} 0 20n 30p 30p 10u 20u)
xpre2 preset2 pre2 vdd vss sg13g2_inv_1
xbias2 enbias ibias2 b2vt b2vco b2div2 b2bi b2bq b2cd b2cm b2c2 b2iq vmid2 vdd vss bias
xw_b2 ibias2 vss cparasitic C=15f
xw_vmid2 vmid2 vss cparasitic C=20f
xd2vt b2vt b2vt vss vss sg13_lv_nmos w=2u l=1u
xd2vco b2vco b2vco vss vss sg13_lv_nmos w=1u l=0.26u
xd2div2 b2div2 b2div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd2bi b2bi b2bi vss vss sg13_lv_nmos w=1u l=0.13u
xd2bq b2bq b2bq vss vss sg13_lv_nmos w=1u l=0.13u
xd2cd b2cd b2cd vss vss sg13_lv_nmos w=1u l=0.13u
xd2cm b2cm b2cm vss vss sg13_lv_nmos w=1u l=0.13u
xd2c2 b2c2 b2c2 vss vss sg13_lv_nmos w=1u l=0.13u
xd2iq b2iq b2iq vss vss sg13_lv_nmos w=2u l=0.5u ng=2
rref2 ref2 vss 1k
rfb2 fb2 vss 1k
rpfd_en2 pfd_en2 vss 1k
xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 pfd_en2 vdd vss pfd
xw_up2 up2 vss cparasitic C=3f
xw_upb2 upb2 vss cparasitic C=3f
xw_dn2 dn2 vss cparasitic C=3f
xw_dnb2 dnb2 vss cparasitic C=3f
xcp2 up2 upb2 dn2 dnb2 vtune ibias2 en preset2 vmid2 gain1 gain0 vdd vss cp
xlpf vtune vss lpf
xw_vtune vtune vss cparasitic C=20f
* the oscillator varactors and the monitor inputs stand as 0.38 pF on vtune
xcvt vtune vss cap_cmim w=15.9u l=15.9u
.ic v(vtune)=0 v(xlpf.mid)=0

.options method=trap

.control
set num_threads=1
op
let supply = v(vdd)
set high = "$&supply"
* up on, then down on, at vout 0.3 V
set up_0v3 = 0
set dn_0v3 = 0
alter vout dc = 0.3
alter vupn dc = 0
alter vupp dc = $high
alter vdnn dc = $high
alter vdnp dc = 0
op
let current = i(vout)*1e6
set up_0v3 = "$&current"
alter vupn dc = $high
alter vupp dc = 0
alter vdnn dc = 0
alter vdnp dc = $high
op
let current = -i(vout)*1e6
set dn_0v3 = "$&current"

* up on, then down on, at vout 0.6 V
set up_0v6 = 0
set dn_0v6 = 0
alter vout dc = 0.6
alter vupn dc = 0
alter vupp dc = $high
alter vdnn dc = $high
alter vdnp dc = 0
op
let current = i(vout)*1e6
set up_0v6 = "$&current"
alter vupn dc = $high
alter vupp dc = 0
alter vdnn dc = 0
alter vdnp dc = $high
op
let current = -i(vout)*1e6
set dn_0v6 = "$&current"

* up on, then down on, at vout 0.9 V (outside the window at ss)
set up_0v9 = 0
set dn_0v9 = 0
alter vout dc = 0.9
alter vupn dc = 0
alter vupp dc = $high
alter vdnn dc = $high
alter vdnp dc = 0
op
let current = i(vout)*1e6
set up_0v9 = "$&current"
alter vupn dc = $high
alter vupp dc = 0
alter vdnn dc = 0
alter vdnp dc = $high
op
let current = -i(vout)*1e6
set dn_0v9 = "$&current"

* up on, then down on, at the top of the window, vdd - 0.3 V
set up_top = 0
set dn_top = 0
let edge = $high - 0.3
set edge = "$&edge"
alter vout dc = $edge
alter vupn dc = 0
alter vupp dc = $high
alter vdnn dc = $high
alter vdnp dc = 0
op
let current = i(vout)*1e6
set up_top = "$&current"
alter vupn dc = $high
alter vupp dc = 0
alter vdnn dc = 0
alter vdnp dc = $high
op
let current = -i(vout)*1e6
set dn_top = "$&current"

* both off at vout 0.6 V, outputs steered to the dummy node
alter vout dc = 0.6
alter vdnn dc = $high
alter vdnp dc = 0
op
let idle_out_ua = i(vout)*1e6
let idd_ua = -i(vddcp)*1e6

let failed = 0
let worst = 0
let icp_up_ua = $up_0v3
let icp_dn_ua = $dn_0v3
if icp_up_ua < 10 | icp_dn_ua < 10
  echo pump current at 0v3 missing
  let failed = failed + 1
else
  let mismatch_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
  echo icp_up_ua_0v3 = $&icp_up_ua
  echo icp_dn_ua_0v3 = $&icp_dn_ua
  echo mismatch_pct_0v3 = $&mismatch_pct
  if abs(mismatch_pct) > worst
    let worst = abs(mismatch_pct)
  end
end
let icp_up_ua = $up_0v6
let icp_dn_ua = $dn_0v6
if icp_up_ua < 10 | icp_dn_ua < 10
  echo pump current at 0v6 missing
  let failed = failed + 1
else
  let mismatch_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
  echo icp_up_ua_0v6 = $&icp_up_ua
  echo icp_dn_ua_0v6 = $&icp_dn_ua
  echo mismatch_pct_0v6 = $&mismatch_pct
  if abs(mismatch_pct) > worst
    let worst = abs(mismatch_pct)
  end
end
let icp_up_ua = $up_0v9
let icp_dn_ua = $dn_0v9
if icp_up_ua < 10 | icp_dn_ua < 10
  echo pump current at 0v9 missing
  let failed = failed + 1
else
  let mismatch_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
  echo icp_up_ua_0v9 = $&icp_up_ua
  echo icp_dn_ua_0v9 = $&icp_dn_ua
  echo mismatch_pct_0v9 = $&mismatch_pct
end
let icp_up_ua = $up_top
let icp_dn_ua = $dn_top
if icp_up_ua < 10 | icp_dn_ua < 10
  echo pump current at top missing
  let failed = failed + 1
else
  let mismatch_pct = 200*(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
  echo icp_up_ua_top = $&icp_up_ua
  echo icp_dn_ua_top = $&icp_dn_ua
  echo mismatch_pct_top = $&mismatch_pct
  if abs(mismatch_pct) > worst
    let worst = abs(mismatch_pct)
  end
end
let mismatch_max_pct = worst
echo mismatch_max_pct = $&mismatch_max_pct
echo idle_out_ua = $&idle_out_ua
echo idd_ua = $&idd_ua
set failed_now = "$&failed"

tran 0.2n 3u
* a failed meas leaves the sentinel in place
let tpre = -1
let tset = -1
let tcap = -1
let vend = -1
let vmidv = -1
meas tran vmidv find v(vmid2) at=2.9u
let goal = vmidv - 0.01
meas tran tpre when v(preset2)=0.5 rise=1
meas tran tset when v(vtune)=$&goal rise=1
meas tran tcap when v(xlpf.mid)=$&goal rise=1
meas tran vend find v(vtune) at=2.9u
let failed = 0
if tpre < 0 | tset < 0 | tcap < 0 | vend < 0 | vmidv < 0
  echo preset measurement failed
  let failed = 1
else
  let preset_settle_ns = (tset - tpre)*1e9
  let preset_cap_settle_ns = (tcap - tpre)*1e9
  let preset_error_mv = (vend - vmidv)*1e3
  echo preset_settle_ns = $&preset_settle_ns
  echo preset_cap_settle_ns = $&preset_cap_settle_ns
  echo preset_error_mv = $&preset_error_mv
end
let failed = $failed_now + failed
echo failed_checks = $&failed
.endc
.end
