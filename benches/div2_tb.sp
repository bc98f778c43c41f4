div2 testbench: 7.68 GHz oscillator drive, trim ranges and sizing checks
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/div2.spice

.param vdd=1.2
.param fin=7.68e9
.param amp=0.45
.param code_iq=32
.param code_i=16
.param code_q=16
.param en_on=1
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdd vdd_dut 0

* bias block; the divider takes ibias_div2, the load probe's bias takes ibias_c2c,
* and the outputs without a load here sink into diodes of their loads' size
ven_bias en_bias_src 0 {vdd}
ren_bias en_bias_src en_bias 1k
xbias en_bias ibias_cp ibias_vtmon ibias_vco ibias ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_probe ibias_iqdet vmid vdd vss bias
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_bufi ibias_bufi ibias_bufi vss vss sg13_lv_nmos w=1u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldiv ibias_cmldiv ibias_cmldiv vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xw_vmid vmid vss cparasitic C=20f
xw_bdiv ibias vss cparasitic C=15f
xw_bprobe ibias_probe vss cparasitic C=15f
ven en 0 {vdd*en_on}

* oscillator drive, 50 ohm per side stands for the tank
vckp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vckn srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
rckp srcp ckp 50
rckn srcn ckn 50

* trim codes
vt_iq5 s_iq5 0 {vdd*(floor(code_iq/32)%2)}
vt_iq4 s_iq4 0 {vdd*(floor(code_iq/16)%2)}
vt_iq3 s_iq3 0 {vdd*(floor(code_iq/8)%2)}
vt_iq2 s_iq2 0 {vdd*(floor(code_iq/4)%2)}
vt_iq1 s_iq1 0 {vdd*(floor(code_iq/2)%2)}
vt_iq0 s_iq0 0 {vdd*(code_iq%2)}
vt_i4 s_i4 0 {vdd*(floor(code_i/16)%2)}
vt_i3 s_i3 0 {vdd*(floor(code_i/8)%2)}
vt_i2 s_i2 0 {vdd*(floor(code_i/4)%2)}
vt_i1 s_i1 0 {vdd*(floor(code_i/2)%2)}
vt_i0 s_i0 0 {vdd*(code_i%2)}
vt_q4 s_q4 0 {vdd*(floor(code_q/16)%2)}
vt_q3 s_q3 0 {vdd*(floor(code_q/8)%2)}
vt_q2 s_q2 0 {vdd*(floor(code_q/4)%2)}
vt_q1 s_q1 0 {vdd*(floor(code_q/2)%2)}
vt_q0 s_q0 0 {vdd*(code_q%2)}
rt_iq5 s_iq5 trim_iq5 1k
rt_iq4 s_iq4 trim_iq4 1k
rt_iq3 s_iq3 trim_iq3 1k
rt_iq2 s_iq2 trim_iq2 1k
rt_iq1 s_iq1 trim_iq1 1k
rt_iq0 s_iq0 trim_iq0 1k
rt_i4 s_i4 trim_duty_i4 1k
rt_i3 s_i3 trim_duty_i3 1k
rt_i2 s_i2 trim_duty_i2 1k
rt_i1 s_i1 trim_duty_i1 1k
rt_i0 s_i0 trim_duty_i0 1k
rt_q4 s_q4 trim_duty_q4 1k
rt_q3 s_q3 trim_duty_q3 1k
rt_q2 s_q2 trim_duty_q2 1k
rt_q1 s_q1 trim_duty_q1 1k
rt_q0 s_q0 trim_duty_q0 1k

xdut ckp ckn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ trim_duty_i4 trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0
+ trim_duty_q4 trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 ibias en vdd_dut vss div2

* I feeds one cml_buf and the cml_div2 clock input, Q one cml_buf and the
* dummy cml_div2. Each output is loaded with an estimated 30 fF input
* capacitance (MIM, 4.42 um square) and 5 fF of wire.
xload_ip ip vss cap_cmim w=4.42u l=4.42u
xload_in in vss cap_cmim w=4.42u l=4.42u
xload_qp qp vss cap_cmim w=4.42u l=4.42u
xload_qn qn vss cap_cmim w=4.42u l=4.42u
xwire_ip ip vss cparasitic C=5f
xwire_in in vss cparasitic C=5f
xwire_qp qp vss cparasitic C=5f
xwire_qn qn vss cparasitic C=5f

* load resistance probe: a spare latch with both tails off (vbias at vss), its
* load gates biased from a div2_bias of its own and both outputs held 0.1 V below vdd, so that
* the hold source carries only the load current. Its clocks come from their
* own copy of the drive, and its load legs are wired at the centre code
* (16 on each side).
xprobe_bias ibias_probe vdd probe_vbias probe_pbias vdd vss div2_bias
vprobep probe_srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vproben probe_srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
rprobep probe_srcp probe_ck 50
rproben probe_srcn probe_ckb 50
vhold_q vdd_hold probe_q 0
vhold_qb vdd_hold probe_qb 0
vhold vdd_hold 0 {vdd-0.1}
xprobe vss vss probe_q probe_qb probe_ck probe_ckb vss probe_pbias
+ trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 vss
+ vss vdd vdd vdd vdd vdd vss vss vss vss vdd vss div2_latch

.control
set f0 = 4.45e9
* two input periods, must follow fin
let period_expected = 2 / 7.68e9
let failed = 0
let case = 0

let step_max = 0
let tstep = 1 / (50 * 7.68e9)

* centre, trim_iq 0 and 63, trim_duty_i 0 and 31, trim_duty_q 0 and 31
while case < 7
  if case = 1
    alterparam code_iq = 0
  end
  if case = 2
    alterparam code_iq = 63
  end
  if case = 3
    alterparam code_iq = 32
    alterparam code_i = 0
  end
  if case = 4
    alterparam code_i = 31
  end
  if case = 5
    alterparam code_i = 16
    alterparam code_q = 0
  end
  if case = 6
    alterparam code_q = 31
  end
  reset
  tran $&tstep 9n 0 $&tstep

  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tq1 = -1
  let tqf = -1
  let tq2 = -1
  let isup = -1
  let vmax = -1
  let vmin = -1
  meas tran tr1 when vi=0 rise=1 td=6.5n
  meas tran tf1 when vi=0 fall=1 td=tr1
  meas tran tr2 when vi=0 rise=1 td=tf1
  meas tran tq1 when vq=0 rise=1 td=tr1
  meas tran tqf when vq=0 fall=1 td=tq1
  meas tran tq2 when vq=0 rise=1 td=tqf
  meas tran isup avg i(vdut) from=6.5n to=9n
  meas tran vmax max v(ip) from=6.5n to=9n
  meas tran vmin min v(ip) from=6.5n to=9n
  * largest step between successive I and Q periods over six periods
  let ti = vector(7)
  let tq = vector(7)
  let k = 0
  let missing = 0
  while k < 7
    let kk = k + 1
    let tx = -1
    let ty = -1
    meas tran tx when vi=0 rise=$&kk td=6.5n
    meas tran ty when vq=0 rise=$&kk td=6.5n
    if (tx < 0) | (ty < 0)
      let missing = 1
    end
    let ti[k] = tx
    let tq[k] = ty
    let k = k + 1
  end
  if missing = 0
    let pi_all = ti[1,6] - ti[0,5]
    let pq_all = tq[1,6] - tq[0,5]
    let step_case = maximum(abs(pi_all[1,5] - pi_all[0,4]))
    let step_q = maximum(abs(pq_all[1,5] - pq_all[0,4]))
    if step_q > step_case
      let step_case = step_q
    end
    if step_case > step_max
      let step_max = step_case
    end
  else
    let step_max = 1
  end
  if (tr1 < 0) | (tf1 < 0) | (tr2 < 0) | (tq1 < 0) | (tqf < 0) | (tq2 < 0) | (isup < 0) | (vmin < 0)
    echo "case $&case: a measurement failed"
    let failed = failed + 1
  else
    let period = tr2 - tr1
    let fout_mhz = 1e-6 / period
    let iq_error_deg = 360 * (tq1 - tr1) / period - 90
    let duty_i_pct = 100 * (tf1 - tr1) / period
    let duty_q_pct = 100 * (tqf - tq1) / (tq2 - tq1)
    let swing_mv = 1000 * (vmax - vmin)
    let current_ma = 1000 * isup
    if (abs(period / period_expected - 1) > 0.005) | (abs((tq2 - tq1) / period_expected - 1) > 0.005)
      echo "case $&case: output period off by more than 0.5%"
      let failed = failed + 1
    end
    if case = 0
      print fout_mhz iq_error_deg duty_i_pct duty_q_pct swing_mv current_ma
      let common_mode_mv = 500 * (vmax + vmin)
      print common_mode_mv
    end
    if case = 1
      echo "iq_error_deg_code0 = $&iq_error_deg"
    end
    if case = 2
      echo "iq_error_deg_code63 = $&iq_error_deg"
    end
    if case = 3
      echo "duty_i_pct_code0 = $&duty_i_pct"
      echo "iq_error_deg_duty_code0 = $&iq_error_deg"
    end
    if case = 4
      echo "duty_i_pct_code31 = $&duty_i_pct"
      echo "iq_error_deg_duty_code31 = $&iq_error_deg"
    end
    if case = 5
      echo "duty_q_pct_code0 = $&duty_q_pct"
    end
    if case = 6
      echo "duty_q_pct_code31 = $&duty_q_pct"
    end
  end

  * share of the clock on the regeneration tail gate at centre code and at trim_iq 0 and 63
  if case < 3
    let gate_peak = -1
    meas tran gate_peak max v(xdut.xmaster.gate_regen) from=6.5n to=9n
    let ck_peak = -1
    meas tran ck_peak max v(ckp) from=6.5n to=9n
    let ck_mean = -1
    meas tran ck_mean avg v(ckp) from=6.5n to=9n
    let gate_mean = -1
    meas tran gate_mean avg v(xdut.xmaster.gate_regen) from=6.5n to=9n
    let regen_share = (gate_peak - gate_mean) / (ck_peak - ck_mean)
    if case = 0
      echo "regen_clock_share_code32 = $&regen_share"
    end
    if case = 1
      echo "regen_clock_share_code0 = $&regen_share"
    end
    if case = 2
      echo "regen_clock_share_code63 = $&regen_share"
    end
  end

  * load on-resistance over each half period, from the probe latch
  if case = 0
    let half = v(vdd) / 2
    let track = v(probe_ckb) lt half
    let hold = v(probe_ck) lt half
    let itrack = -i(vhold_q) * track
    let ihold = -i(vhold_q) * hold
    let qtrack = -1
    let ttrack = -1
    let qhold = -1
    let thold = -1
    meas tran qtrack integ itrack from=6.5n to=9n
    meas tran ttrack integ track from=6.5n to=9n
    meas tran qhold integ ihold from=6.5n to=9n
    meas tran thold integ hold from=6.5n to=9n
    if (qtrack <= 0) | (ttrack <= 0) | (qhold <= 0) | (thold <= 0)
      echo "load probe: a measurement failed"
      let failed = failed + 1
    else
      let ron23_ohm = 0.1 * ttrack / qtrack
      let ron14_ohm = 0.1 * thold / qhold
      print ron23_ohm ron14_ohm
    end

    * bias levels, and the share of the clock on the master's load and holding gates
    let vbias_avg = -1
    let pbias_avg = -1
    let pckb_peak = -1
    let pckb_mean = -1
    let phold_peak = -1
    let phold_mean = -1
    meas tran vbias_avg avg v(xdut.vbias) from=6.5n to=9n
    meas tran pbias_avg avg v(xdut.pbias) from=6.5n to=9n
    meas tran pckb_peak max v(xdut.xmaster.pckb) from=6.5n to=9n
    meas tran pckb_mean avg v(xdut.xmaster.pckb) from=6.5n to=9n
    meas tran phold_peak max v(xdut.xmaster.phold) from=6.5n to=9n
    meas tran phold_mean avg v(xdut.xmaster.phold) from=6.5n to=9n
    if (vbias_avg <= 0) | (pbias_avg <= 0) | (pckb_mean <= 0) | (phold_mean <= 0)
      echo "gate levels: a measurement failed"
      let failed = failed + 1
    else
      let vbias_mv = 1000 * vbias_avg
      let pbias_mv = 1000 * pbias_avg
      let load_clock_share = (pckb_peak - pckb_mean) / (ck_peak - ck_mean)
      let hold_clock_share = (phold_peak - phold_mean) / (ck_peak - ck_mean)
      print vbias_mv pbias_mv load_clock_share hold_clock_share
    end
  end
  let case = case + 1
end

let period_step_max_ps = 1e12 * step_max
print period_step_max_ps
* every output period within 1 ps of the one before, at every code
if step_max > 1e-12
  let failed = failed + 1
end

* disabled, clock running, then clock stopped
alterparam code_q = 16
alterparam en_on = 0
reset
tran $&tstep 3n 0 $&tstep
let ioff = -1
meas tran ioff avg i(vdut) from=1n to=3n
let off_running_ua = 1e6 * ioff
echo "off_running_ua = $&off_running_ua"
alterparam amp = 0
reset
op
let off_stopped_ua = 1e6 * i(vdut)
echo "off_stopped_ua = $&off_stopped_ua"
alterparam amp = 0.45
alterparam en_on = 1

* The device probes below read the schematic's own transistors, which the
* extraction renumbers, so this deck runs only with --schematic.
* load capacitance: 30 fF input, 5 fF wire, the slave input gate with overlaps
reset
op
let cgate = @n.xdut.xslave.xm7.nsg13_lv_nmos[cgg] + @n.xdut.xslave.xm7.nsg13_lv_nmos[cgsol] + @n.xdut.xslave.xm7.nsg13_lv_nmos[cgdol]
let cload_ff = 35 + 1e15 * cgate
let ron23_limit_ohm = 1 / (2 * 3.14159265 * $f0 * cload_ff * 1e-15)
print cload_ff ron23_limit_ohm
let w9 = @n.xdut.xmaster.xm9.nsg13_lv_nmos[w]
let w78 = @n.xdut.xmaster.xm7.nsg13_lv_nmos[w]
let w23 = @n.xdut.xmaster.xm2.nsg13_lv_pmos[w]
let w14 = @n.xdut.xmaster.xm1.nsg13_lv_pmos[w]
let w56 = @n.xdut.xmaster.xm5.nsg13_lv_nmos[w]
let w10 = @n.xdut.xmaster.xm10.nsg13_lv_nmos[w]
let l_min = @n.xdut.xmaster.xm9.nsg13_lv_nmos[l]
let l_tail_leg = @n.xdut.xmaster.xm20.nsg13_lv_nmos[l]

* size order of the large-signal method at every code, S = W/L, a leg and its
* switch in series counted as 1 / (1/S_leg + 1/S_switch)
let s9 = w9 / l_min
let s78 = w78 / l_min
let s14 = w14 / l_min
let s56 = w56 / l_min
let unit_tail = 1 / (l_tail_leg / 0.15e-6 + l_min / 0.3e-6)
let unit_load = 1 / (l_min / 0.15e-6 + l_min / 0.3e-6)
let s10_low = w10 / l_min
let s10_high = w10 / l_min + 64 * unit_tail
let s23_low = w23 / l_min
let s23_high = w23 / l_min + 32 * unit_load
print s9 s78 s23_low s23_high s14 s10_low s10_high s56
let order_ok = (s9 gt s78) & (s78 gt s23_high) & (s23_low gt s14) & (s14 gt s10_high) & (s10_low gt s56)
echo "size_order_ok = $&order_ok"
if order_ok = 0
  let failed = failed + 1
end

echo "failed_checks = $&failed"
.endc
.end
