cp testbench: up and down currents over vout, mismatch, preset settling
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/cp.spice
.include build/cells/lpf.spice

.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* static controls through kit inverters, sources give the inverse level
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

* bias block stand-in and vmid through the divider impedance of the bias block
ibias vdd ibias 20u
vmidsrc vmidraw 0 {vdd/2}
rmid vmidraw vmid 50k

* pump into a forced output for the current figures
vout vout 0 0.6
xcp up upb dn dnb vout ibias en preset vmid gain1 gain0 vdd vss cp

* second pump for preset: output on the loop filter, starting from 0 V
vpre2 pre2 0 pulse({vdd} 0 20n 30p 30p 10u 20u)
xpre2 preset2 pre2 vdd vss sg13g2_inv_1
ibias2 vdd ibias2 20u
xcp2 upb2 up2 dnb2 dn2 vtune ibias2 en preset2 vmid gain1 gain0 vdd vss cp
vupb2 upb2 0 0
vup2 up2 0 {vdd}
vdn2 dnb2 0 0
vdnb2 dn2 0 {vdd}
xlpf vtune vss lpf
* the oscillator varactors and the monitor inputs stand as 0.38 pF on vtune
xcvt vtune vss cap_cmim w=15.9u l=15.9u
.ic v(vtune)=0 v(xlpf.mid)=0

.options method=trap

.control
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
let idd_ua = -i(vdd)*1e6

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

tran 0.2n 3u uic
* a failed meas leaves the sentinel in place
let tpre = -1
let tset = -1
let tcap = -1
let vend = -1
let vmidv = -1
meas tran vmidv find v(vmid) at=2.9u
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
