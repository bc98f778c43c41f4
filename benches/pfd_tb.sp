pfd testbench: reset pulse, pulse widths at +-100 ps and +-10 ps phase error, recovery after en
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/pfd.spice

.param vdd=1.2
.param period=4.1667n
.param edge=30p
.param start=1n

vdd vdd 0 {vdd}
vss vss 0 0

* clocks and enable through kit inverters
.subckt drive out vdd vss delay=0 period=4.1667n edge=30p start=1n
vsrc raw 0 pulse(0 {vdd} {start+delay} {edge} {edge} {period/2-edge} {period})
x1 out raw vdd vss sg13g2_inv_1
.ends

venable enraw 0 pulse({vdd} 0 3n 30p 30p 1 2)
xen en enraw vdd vss sg13g2_inv_1

xref0 ref0 vdd vss drive
xfb0 fb0 vdd vss drive
xref1 ref1 vdd vss drive
xfb1 fb1 vdd vss drive delay=100p
xref2 ref2 vdd vss drive delay=100p
xfb2 fb2 vdd vss drive
xref3 ref3 vdd vss drive
xfb3 fb3 vdd vss drive delay=10p
xref4 ref4 vdd vss drive delay=10p
xfb4 fb4 vdd vss drive

* detectors: zero, +100 ps, -100 ps, +10 ps, -10 ps
xpfd0 ref0 fb0 up0 upb0 dn0 dnb0 en vdd vss pfd
xpfd1 ref1 fb1 up1 upb1 dn1 dnb1 en vdd vss pfd
xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 en vdd vss pfd
xpfd3 ref3 fb3 up3 upb3 dn3 dnb3 en vdd vss pfd
xpfd4 ref4 fb4 up4 upb4 dn4 dnb4 en vdd vss pfd

* recovery after en: en rises a set time before the second rising ref edge (7.25 ns), fb 100 ps later
.subckt release en vdd vss ahead=1n second=7.25n
vsrc raw 0 pwl(0 {vdd} {second-ahead-30p} {vdd} {second-ahead} 0)
x1 en raw vdd vss sg13g2_inv_1
.ends
xen5 en5 vdd vss release ahead=2.08n
xen6 en6 vdd vss release ahead=1n
xen7 en7 vdd vss release ahead=0.6n
xen8 en8 vdd vss release ahead=0.3n
xen9 en9 vdd vss release ahead=0.15n
xref5 ref5 vdd vss drive
xfb5 fb5 vdd vss drive delay=100p
xpfd5 ref5 fb5 up5 upb5 dn5 dnb5 en5 vdd vss pfd
xpfd6 ref5 fb5 up6 upb6 dn6 dnb6 en6 vdd vss pfd
xpfd7 ref5 fb5 up7 upb7 dn7 dnb7 en7 vdd vss pfd
xpfd8 ref5 fb5 up8 upb8 dn8 dnb8 en8 vdd vss pfd
xpfd9 ref5 fb5 up9 upb9 dn9 dnb9 en9 vdd vss pfd

* 12 fF on each output stands for the estimated gate load of the pump switches
.subckt load a vss
xc a vss cap_cmim w=2.83u l=2.83u
.ends
xl0a up0 vss load
xl0b upb0 vss load
xl0c dn0 vss load
xl0d dnb0 vss load
xl1a up1 vss load
xl1b upb1 vss load
xl1c dn1 vss load
xl1d dnb1 vss load
xl2a up2 vss load
xl2b upb2 vss load
xl2c dn2 vss load
xl2d dnb2 vss load
xl3a up3 vss load
xl3b upb3 vss load
xl3c dn3 vss load
xl3d dnb3 vss load
xl4a up4 vss load
xl4b upb4 vss load
xl4c dn4 vss load
xl4d dnb4 vss load
xl5a up5 vss load
xl5b upb5 vss load
xl5c dn5 vss load
xl5d dnb5 vss load
xl6a up6 vss load
xl6b upb6 vss load
xl6c dn6 vss load
xl6d dnb6 vss load
xl7a up7 vss load
xl7b upb7 vss load
xl7c dn7 vss load
xl7d dnb7 vss load
xl8a up8 vss load
xl8b upb8 vss load
xl8c dn8 vss load
xl8d dnb8 vss load
xl9a up9 vss load
xl9b upb9 vss load
xl9c dn9 vss load
xl9d dnb9 vss load

.options method=trap
.tran 2p 30n

.control
run
let half = v(vdd)[0]/2
let tw = 19.5n
* a failed meas leaves the sentinel in place
let enlow_up_max = -1
let enlow_dn_max = -1
let ur0 = -1
let uf0 = -1
let dr0 = -1
let df0 = -1
let ubf0 = -1
let ubr0 = -1
let dbf0 = -1
let dbr0 = -1
let ur1 = -1
let uf1 = -1
let dr1 = -1
let df1 = -1
let ur2 = -1
let uf2 = -1
let dr2 = -1
let df2 = -1
let ur3 = -1
let uf3 = -1
let dr3 = -1
let df3 = -1
let ur4 = -1
let uf4 = -1
let dr4 = -1
let df4 = -1
meas tran enlow_up_max max v(up0) from=0 to=2.9n
meas tran enlow_dn_max max v(dn0) from=0 to=2.9n

* zero phase error
meas tran ur0 when v(up0)=half rise=1 td=tw
meas tran uf0 when v(up0)=half fall=1 td=tw
meas tran dr0 when v(dn0)=half rise=1 td=tw
meas tran df0 when v(dn0)=half fall=1 td=tw
meas tran ubf0 when v(upb0)=half fall=1 td=tw
meas tran ubr0 when v(upb0)=half rise=1 td=tw
meas tran dbf0 when v(dnb0)=half fall=1 td=tw
meas tran dbr0 when v(dnb0)=half rise=1 td=tw

* +-100 ps and +-10 ps
meas tran ur1 when v(up1)=half rise=1 td=tw
meas tran uf1 when v(up1)=half fall=1 td=tw
meas tran dr1 when v(dn1)=half rise=1 td=tw
meas tran df1 when v(dn1)=half fall=1 td=tw
meas tran ur2 when v(up2)=half rise=1 td=tw
meas tran uf2 when v(up2)=half fall=1 td=tw
meas tran dr2 when v(dn2)=half rise=1 td=tw
meas tran df2 when v(dn2)=half fall=1 td=tw
meas tran ur3 when v(up3)=half rise=1 td=tw
meas tran uf3 when v(up3)=half fall=1 td=tw
meas tran dr3 when v(dn3)=half rise=1 td=tw
meas tran df3 when v(dn3)=half fall=1 td=tw
meas tran ur4 when v(up4)=half rise=1 td=tw
meas tran uf4 when v(up4)=half fall=1 td=tw
meas tran dr4 when v(dn4)=half rise=1 td=tw
meas tran df4 when v(dn4)=half fall=1 td=tw

let failed = 0
foreach name enlow_up_max enlow_dn_max ur0 uf0 dr0 df0 ubf0 ubr0 dbf0 dbr0 ur1 uf1 dr1 df1 ur2 uf2 dr2 df2 ur3 uf3 dr3 df3 ur4 uf4 dr4 df4
  if $name < 0
    echo measurement $name failed
    let failed = failed + 1
  end
end

let start0 = ur0
if dr0 > ur0
  let start0 = dr0
end
let end0 = uf0
if df0 < uf0
  let end0 = df0
end
let reset_pulse_ps = (end0 - start0)*1e12
let up_width_ps = (uf1 - ur1)*1e12
let dn_width_ps = (df2 - dr2)*1e12
let up_gain_100_ps = ((uf1 - ur1) - (df1 - dr1))*1e12
let dn_gain_100_ps = ((df2 - dr2) - (uf2 - ur2))*1e12
let net_10_ps = ((uf3 - ur3) - (df3 - dr3))*1e12
let net_m10_ps = ((uf4 - ur4) - (df4 - dr4))*1e12
let up_dn_skew_ps = (ur0 - dr0)*1e12
let up_upb_skew_ps = (ur0 - ubf0)*1e12
let dn_dnb_skew_ps = (dr0 - dbf0)*1e12
let up_upb_trail_ps = (uf0 - ubr0)*1e12
let dn_dnb_trail_ps = (df0 - dbr0)*1e12
let enlow_up_max_v = enlow_up_max
let enlow_dn_max_v = enlow_dn_max
echo reset_pulse_ps = $&reset_pulse_ps
echo up_width_ps = $&up_width_ps
echo dn_width_ps = $&dn_width_ps
echo up_gain_100_ps = $&up_gain_100_ps
echo dn_gain_100_ps = $&dn_gain_100_ps
echo net_10_ps = $&net_10_ps
echo net_m10_ps = $&net_m10_ps
echo up_dn_skew_ps = $&up_dn_skew_ps
echo up_upb_skew_ps = $&up_upb_skew_ps
echo dn_dnb_skew_ps = $&dn_dnb_skew_ps
echo up_upb_trail_ps = $&up_upb_trail_ps
echo dn_dnb_trail_ps = $&dn_dnb_trail_ps
echo enlow_up_max_v = $&enlow_up_max_v
echo enlow_dn_max_v = $&enlow_dn_max_v

* recovery: the answer is correct when up rises within 0.5 ns of the ref edge and dn falls within 1.5 ns
let edge_after = 7n
let recovery_ps = -1
let ref5r = -1
meas tran ref5r when v(ref5)=half rise=1 td=edge_after
foreach k 9 8 7 6 5
  let ent = -1
  let upt = -1
  let dnf = -1
  meas tran ent when v(en$k)=half rise=1
  meas tran upt when v(up$k)=half rise=1 td=edge_after
  meas tran dnf when v(dn$k)=half fall=1 td=edge_after
  if ent < 0 | ref5r < 0
    echo recovery measurement $k failed
    let failed = failed + 1
  end
  let ahead_ps = (ref5r - ent)*1e12
  let answered = 0
  if upt > 0 & dnf > 0
    if upt - ref5r < 0.5n & dnf - ref5r < 1.5n
      let answered = 1
    end
  end
  echo en_to_ref_ps_$k = $&ahead_ps
  echo answered_$k = $&answered
  if answered = 1 & recovery_ps < 0
    let recovery_ps = ahead_ps
  end
end
echo recovery_ps = $&recovery_ps
echo failed_checks = $&failed
.endc
.end
