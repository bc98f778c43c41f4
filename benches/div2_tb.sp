div2 testbench: 7.68 GHz tank drive, I/Q trim range and steps, duty, current and sizing checks
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/div2.spice
.include build/cells/cml_buf.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include blocks/cml_div2.spice
.include build/cells/coil.spice
.include benches/div2_tank.spice

.param vdd=1.2
.param fin=7.68e9
.param vcm=0.70
.param code_iq=32
.param en_on=1
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdd vdd_dut 0

* bias block, kept on while the divider is disabled
ven_bias en_bias_src 0 {vdd}
ren_bias en_bias_src en_bias 1k
xbias en_bias ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_probe ibias_iqdet vmid vdd vss bias
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xw_vmid vmid vss cparasitic C=20f
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f
xw_bprobe ibias_probe vss cparasitic C=15f
ven en 0 {vdd*en_on}

* The tank starts from rest. Starting it at full swing with the coil's current
* held at the operating point, as div2_kick_tb does, leaves the coil's resistive
* drop on the load gates' coupling capacitors, and that offset took R3 C3 to
* leak away and moved I/Q by 3 deg at 2 ns and 0.5 deg at 6 ns (tt).
vct vcm_tap 0 {vcm}
itank ckn ckp sin(0 {iamp} {fin} 0 0 0)

* trim codes
vt_iq5 s_iq5 0 {vdd*(floor(code_iq/32)%2)}
vt_iq4 s_iq4 0 {vdd*(floor(code_iq/16)%2)}
vt_iq3 s_iq3 0 {vdd*(floor(code_iq/8)%2)}
vt_iq2 s_iq2 0 {vdd*(floor(code_iq/4)%2)}
vt_iq1 s_iq1 0 {vdd*(floor(code_iq/2)%2)}
vt_iq0 s_iq0 0 {vdd*(code_iq%2)}
rt_iq5 s_iq5 trim_iq5 1k
rt_iq4 s_iq4 trim_iq4 1k
rt_iq3 s_iq3 trim_iq3 1k
rt_iq2 s_iq2 trim_iq2 1k
rt_iq1 s_iq1 trim_iq1 1k
rt_iq0 s_iq0 trim_iq0 1k
* buffers' duty codes at their centre, 8
rduty_high vdd duty_high 1k
rduty_low vss duty_low 1k

xdut ck_dut_p ck_dut_n ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ ibias_div2 en vdd_dut vss div2

* The sources between I and its loads carry no current in the transient. In the
* load run they apply a differential test voltage, which gives C_L.
vload_ip ip ip_load dc 0 ac 0
vload_in in in_load dc 0 ac 0 180
xw_ip ip_load vss cparasitic C=5f
xw_in in_load vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* mixer-load buffers, 150 fF of mixer and 10 fF of wire per output
xbufi ip_load in_load lo_ip lo_in duty_high duty_low duty_low duty_low ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn duty_high duty_low duty_low duty_low ibias_bufq vdd vss cml_buf
xmix_ip lo_ip vss cap_cmim w=10u l=10u
xmix_in lo_in vss cap_cmim w=10u l=10u
xmix_qp lo_qp vss cap_cmim w=10u l=10u
xmix_qn lo_qn vss cap_cmim w=10u l=10u
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xw_loqp lo_qp vss cparasitic C=10f
xw_loqn lo_qn vss cparasitic C=10f

* feedback divider on I, its dummy on Q, both outputs with a cml2cmos input's load
rrst vss rst 1k
xfbcml ip_load in_load f2p f2n ibias_cmldiv rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=9f
xw_f2n f2n vss cparasitic C=9f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f

* Load resistance probe: a spare latch with both tails off, its load gates
* biased from a div2_bias of its own and both outputs held 0.1 V below vdd, so
* that the hold source carries only the load current. Its clocks copy the
* tank's without loading it, and its load legs sit at the slave's centre code.
xprobe_bias ibias_probe vdd vdd vss vss vss vss vss vss vdd vdd vdd vdd vdd
+ probe_vbias probe_pbias probe_vregen_m probe_vregen_s probe_itrack_m probe_itrack_s vdd vss div2_bias
bprobe_ck probe_ck 0 v = v(ckp)
bprobe_ckb probe_ckb 0 v = v(ckn)
vhold_q vdd_hold probe_q 0
vhold_qb vdd_hold probe_qb 0
vhold vdd_hold 0 {vdd-0.1}
xprobe vss vss probe_q probe_qb probe_ck probe_ckb vss vss probe_pbias
+ vdd vss vss vss vss vdd vdd vdd vss vdd vss div2_latch

.control
save ip in qp qn ckp ckn ip_load in_load probe_ck probe_ckb
+ vdut#branch vhold_q#branch vpin_p#branch vpin_n#branch vcoil#branch vload_ip#branch vload_in#branch
+ xdut.xmaster.gate_regen xdut.xslave.gate_regen xdut.xmaster.pckb xdut.xmaster.phold
+ xdut.vbias xdut.pbias xdut.vregen_m xdut.vregen_s

let tin = 1 / 7.68e9
let tout = 2 * tin
let tstep = tin / 50
* at ss and trim_iq 0 the first Q period after 4 ns was still 1.2% long
let t0 = 5e-9
let periods = 5
let t1 = t0 + periods * tout
let tstop = t1 + tout / 2
let f0 = 4.45e9

* case list: centre, trim_iq 0 1 31 33 62 63
compose case_iq values 32 0 1 31 33 62 63
let cases = length(case_iq)
let iq_error = vector(cases)
let duty_i = vector(cases)
let duty_q = vector(cases)
let regen_share_m = vector(cases)
let regen_share_s = vector(cases)
let vregen_m = vector(cases)
let vregen_s = vector(cases)
let step_max = 0
let failed = 0
let case = 0

while case < cases
  let code_iq = case_iq[case]
  alterparam code_iq = $&code_iq
.include benches/div2_retune.spice
  tran $&tstep $&tstop 0 $&tstep

  * rising and falling zero crossings over the window
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let ri = vector(periods)
  let fi = vector(periods - 1)
  let rq = vector(periods)
  let fq = vector(periods - 1)
  let k = 0
  let missing = 0
  while k < periods
    let kk = k + 1
    let tx = -1
    let ty = -1
    meas tran tx when vi=0 rise=$&kk td=$&t0
    meas tran ty when vq=0 rise=$&kk td=$&t0
    if (tx < 0) | (ty < 0)
      let missing = 1
    end
    let ri[k] = tx
    let rq[k] = ty
    if k < periods - 1
      let tx = -1
      let ty = -1
      let rise_i = ri[k]
      let rise_q = rq[k]
      meas tran tx when vi=0 fall=1 td=$&rise_i
      meas tran ty when vq=0 fall=1 td=$&rise_q
      if (tx < 0) | (ty < 0)
        let missing = 1
      end
      let fi[k] = tx
      let fq[k] = ty
    end
    let k = k + 1
  end
  if missing = 1
    echo "case $&case: no division after t0"
    let failed = failed + 1
    let iq_error[case] = 1000
    let duty_i[case] = 1000
    let duty_q[case] = 1000
  else
    let last = periods - 1
    let period_i = ri[1,last] - ri[0,last - 1]
    let period_q = rq[1,last] - rq[0,last - 1]
    if (maximum(abs(period_i / tout - 1)) > 0.005) | (maximum(abs(period_q / tout - 1)) > 0.005)
      echo "case $&case: output period off by more than 0.5%"
      let failed = failed + 1
    end
    let step_case = maximum(abs(period_i[1,last - 1] - period_i[0,last - 2]))
    let step_q = maximum(abs(period_q[1,last - 1] - period_q[0,last - 2]))
    if step_q > step_case
      let step_case = step_q
    end
    if step_case > step_max
      let step_max = step_case
    end
    let duty_i[case] = 100 * mean(fi - ri[0,last - 1]) / mean(period_i)
    let duty_q[case] = 100 * mean(fq - rq[0,last - 1]) / mean(period_q)

    * I/Q error from the phase of the 3.84 GHz fundamentals over the window, not from rising edges
    let wout = 2 * pi / tout
    let ci = vi * cos(wout * time)
    let si = vi * sin(wout * time)
    let cq = vq * cos(wout * time)
    let sq = vq * sin(wout * time)
    let ci_int = 0
    let si_int = 0
    let cq_int = 0
    let sq_int = 0
    meas tran ci_int integ ci from=$&t0 to=$&t1
    meas tran si_int integ si from=$&t0 to=$&t1
    meas tran cq_int integ cq from=$&t0 to=$&t1
    meas tran sq_int integ sq from=$&t0 to=$&t1
    * I times the conjugate of Q, whose angle is the lag of Q behind I
    let lag_re = ci_int * cq_int + si_int * sq_int
    let lag_im = ci_int * sq_int - si_int * cq_int
    if lag_im <= 0
      echo "case $&case: Q does not lag I by 0 to 180 degrees"
      let failed = failed + 1
      let iq_error[case] = 1000
    else
      let iq_error[case] = 180 / pi * atan(-lag_re / lag_im)
    end
  end

  * share of the clock on each regeneration tail gate, and the regeneration bias
  let ck_peak = -1
  let ck_mean = -1
  let gate_peak = -1
  let gate_mean = -1
  let slave_peak = -1
  let slave_mean = -1
  let level_m = -1
  let level_s = -1
  meas tran ck_peak max v(ckp) from=$&t0 to=$&t1
  meas tran ck_mean avg v(ckp) from=$&t0 to=$&t1
  meas tran gate_peak max v(xdut.xmaster.gate_regen) from=$&t0 to=$&t1
  meas tran gate_mean avg v(xdut.xmaster.gate_regen) from=$&t0 to=$&t1
  meas tran slave_peak max v(xdut.xslave.gate_regen) from=$&t0 to=$&t1
  meas tran slave_mean avg v(xdut.xslave.gate_regen) from=$&t0 to=$&t1
  meas tran level_m avg v(xdut.vregen_m) from=$&t0 to=$&t1
  meas tran level_s avg v(xdut.vregen_s) from=$&t0 to=$&t1
  let regen_share_m[case] = (gate_peak - gate_mean) / (ck_peak - ck_mean)
  let regen_share_s[case] = (slave_peak - slave_mean) / (ck_peak - ck_mean)
  let vregen_m[case] = 1000 * level_m
  let vregen_s[case] = 1000 * level_s

  if case = 0
    let isup = -1
    let vmax = -1
    let vmin = -1
    let ck_min = -1
    meas tran isup avg i(vdut) from=$&t0 to=$&t1
    meas tran vmax max v(ip) from=$&t0 to=$&t1
    meas tran vmin min v(ip) from=$&t0 to=$&t1
    meas tran ck_min min v(ckp) from=$&t0 to=$&t1
    let fout_mhz = 1e-6 / mean(period_i)
    let swing_mv = 1000 * (vmax - vmin)
    let common_mode_mv = 500 * (vmax + vmin)
    let current_ma = 1000 * isup
    let ck_amp_mv = 500 * (ck_peak - ck_min)
    print fout_mhz swing_mv common_mode_mv current_ma ck_amp_mv

    * load on-resistance over each half period, from the probe latch
    let track = v(probe_ck) gt v(probe_ckb)
    let hold = v(probe_ck) le v(probe_ckb)
    let load_track = -i(vhold_q) * track
    let load_hold = -i(vhold_q) * hold
    let qtrack = -1
    let ttrack = -1
    let qhold = -1
    let thold = -1
    meas tran qtrack integ load_track from=$&t0 to=$&t1
    meas tran ttrack integ track from=$&t0 to=$&t1
    meas tran qhold integ load_hold from=$&t0 to=$&t1
    meas tran thold integ hold from=$&t0 to=$&t1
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
    meas tran vbias_avg avg v(xdut.vbias) from=$&t0 to=$&t1
    meas tran pbias_avg avg v(xdut.pbias) from=$&t0 to=$&t1
    meas tran pckb_peak max v(xdut.xmaster.pckb) from=$&t0 to=$&t1
    meas tran pckb_mean avg v(xdut.xmaster.pckb) from=$&t0 to=$&t1
    meas tran phold_peak max v(xdut.xmaster.phold) from=$&t0 to=$&t1
    meas tran phold_mean avg v(xdut.xmaster.phold) from=$&t0 to=$&t1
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

* I/Q trim: trim_iq 0 1 31 32 33 62 63 are cases 1 2 3 0 4 5 6
let iq_error_deg = iq_error[0]
let iq_error_deg_code0 = iq_error[1]
let iq_error_deg_code1 = iq_error[2]
let iq_error_deg_code31 = iq_error[3]
let iq_error_deg_code32 = iq_error[0]
let iq_error_deg_code33 = iq_error[4]
let iq_error_deg_code62 = iq_error[5]
let iq_error_deg_code63 = iq_error[6]
print iq_error_deg iq_error_deg_code0 iq_error_deg_code1 iq_error_deg_code31 iq_error_deg_code32
print iq_error_deg_code33 iq_error_deg_code62 iq_error_deg_code63
let iq_steps = vector(4)
let iq_steps[0] = abs(iq_error[2] - iq_error[1])
let iq_steps[1] = abs(iq_error[0] - iq_error[3])
let iq_steps[2] = abs(iq_error[4] - iq_error[0])
let iq_steps[3] = abs(iq_error[6] - iq_error[5])
let iq_step_max_deg = maximum(iq_steps)
let iq_range_low_deg = minimum(iq_error[0,6])
let iq_range_high_deg = maximum(iq_error[0,6])
print iq_step_max_deg iq_range_low_deg iq_range_high_deg

* the divider's own duty at the centre code
let duty_i_pct = duty_i[0]
let duty_q_pct = duty_q[0]
print duty_i_pct duty_q_pct

* regeneration bias and M10's clock share at trim_iq 0, 32 and 63
let vregen_m_mv_code0 = vregen_m[1]
let vregen_m_mv_code32 = vregen_m[0]
let vregen_m_mv_code63 = vregen_m[6]
let vregen_s_mv_code0 = vregen_s[1]
let vregen_s_mv_code32 = vregen_s[0]
let vregen_s_mv_code63 = vregen_s[6]
let regen_share_master_code0 = regen_share_m[1]
let regen_share_master_code32 = regen_share_m[0]
let regen_share_master_code63 = regen_share_m[6]
let regen_share_slave_code0 = regen_share_s[1]
let regen_share_slave_code32 = regen_share_s[0]
let regen_share_slave_code63 = regen_share_s[6]
print vregen_m_mv_code0 vregen_m_mv_code32 vregen_m_mv_code63 vregen_s_mv_code0 vregen_s_mv_code32 vregen_s_mv_code63
print regen_share_master_code0 regen_share_master_code32 regen_share_master_code63
print regen_share_slave_code0 regen_share_slave_code32 regen_share_slave_code63

let period_step_max_ps = 1e12 * step_max
print period_step_max_ps
* every output period within 1 ps of the one before, at every code
if step_max > 1e-12
  let failed = failed + 1
end

* C_L: the next stages and their wire, seen through the sources on I at f0
* with a differential test voltage, plus the slave's input gate and the
* cell's own wire on ip, at the centre codes
alterparam code_iq = 32
reset
alter iac acmag = 0
alter vload_ip acmag = 0.5
alter vload_in acmag = 0.5
ac lin 1 $&f0 $&f0
let load_y = (i(vload_ip) - i(vload_in)) / (v(ip_load) - v(in_load))
let cnext_ff = 1e15 * imag(load_y) / (2 * pi * f0)
let cgate = @n.xdut.xslave.xm7.nsg13_lv_nmos[cgg] + @n.xdut.xslave.xm7.nsg13_lv_nmos[cgsol] + @n.xdut.xslave.xm7.nsg13_lv_nmos[cgdol]
let cwire_ff = 1e15 * @c.xdut.xw_ip.c1[capacitance]
let cload_ff = cnext_ff + cwire_ff + 1e15 * cgate
let ron23_limit_ohm = 1 / (2 * pi * f0 * cload_ff * 1e-15)
print cnext_ff cwire_ff cload_ff ron23_limit_ohm
if (cnext_ff <= 0) | (cload_ff <= 0)
  echo "load capacitance: a measurement failed"
  let failed = failed + 1
end

* disabled, clock running, then clock stopped
alterparam en_on = 0
reset
tran $&tstep 3n 0 $&tstep
let ioff = -1
meas tran ioff avg i(vdut) from=1n to=3n
let off_running_ua = 1e6 * ioff
echo "off_running_ua = $&off_running_ua"
alterparam iamp = 0
reset
op
let off_stopped_ua = 1e6 * i(vdut)
echo "off_stopped_ua = $&off_stopped_ua"

* size order of the large-signal method, S = W/L. S23 counts every load leg
* of one output, all of which are on at the master's code 0.
let l_min = @n.xdut.xmaster.xm9.nsg13_lv_nmos[l]
let s9 = @n.xdut.xmaster.xm9.nsg13_lv_nmos[w] / l_min
let s78 = @n.xdut.xmaster.xm7.nsg13_lv_nmos[w] / l_min
let s23_low = @n.xdut.xmaster.xm2.nsg13_lv_pmos[w] / l_min
let s14 = @n.xdut.xmaster.xm1.nsg13_lv_pmos[w] / l_min
let s10 = @n.xdut.xmaster.xm10.nsg13_lv_nmos[w] / l_min
let s56 = @n.xdut.xmaster.xm5.nsg13_lv_nmos[w] / l_min
let legs_q = @n.xdut.xmaster.xq0.nsg13_lv_pmos[w] + @n.xdut.xmaster.xq1.nsg13_lv_pmos[w] + @n.xdut.xmaster.xq2.nsg13_lv_pmos[w] + @n.xdut.xmaster.xq3.nsg13_lv_pmos[w]
let s23_high = s23_low + legs_q / l_min
print s9 s78 s23_low s23_high s14 s10 s56
let size_order_ok = (s9 gt s78) & (s78 gt s23_high) & (s23_low gt s14) & (s14 gt s10) & (s10 gt s56)
print size_order_ok
if size_order_ok = 0
  let failed = failed + 1
end

echo "failed_checks = $&failed"
.endc
.end
