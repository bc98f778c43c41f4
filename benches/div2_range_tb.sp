div2 range testbench: division at 6.6 GHz and 8.9 GHz with the oscillator's start, the bias block and the real loads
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
.param fin=6.6e9
.param vcm_start=0.64
.param vcm_run=0.70
.param tau_start=0.5n
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
vdut vdd vdd_dut 0
ven en_src 0 {vdd}
ren en_src en 1k

* bias block; outputs without a block here sink into diodes of their loads' size
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_c2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f

* Oscillator start: the tank's current grows and its common mode rises from
* 0.64 V to 0.70 V with the oscillator's start-up time constant, as the
* complementary tank does at ss.
bct vcm_tap 0 v = {vcm_start} + ({vcm_run} - {vcm_start}) * (1 - exp(-time / {tau_start}))
btank ckn ckp i = {iamp} * (1 - exp(-time / {tau_start})) * sin(2 * pi * {fin} * time)

* centre codes: trim_iq 100000, trim_duty 1000
vhigh high 0 {vdd}
rhigh high code_high 1k
rlow vss code_low 1k

xdut ck_dut_p ck_dut_n ip in qp qn code_high code_low code_low code_low code_low code_low
+ ibias_div2 en vdd_dut vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* mixer-load buffers, 150 fF of mixer and 10 fF of wire per output
xbufi ip in lo_ip lo_in code_high code_low code_low code_low ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn code_high code_low code_low code_low ibias_bufq vdd vss cml_buf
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
xfbcml ip in f2p f2n ibias_cmldiv rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=9f
xw_f2n f2n vss cparasitic C=9f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f

.control
save ip in qp qn ckp ckn vpin_p#branch vpin_n#branch vcoil#branch

let failed = 0
let case = 0
let fin_case = vector(2)
let fin_case[0] = 6.6e9
let fin_case[1] = 8.9e9

while case < 2
  let f = fin_case[case]
  let tstep = 1 / (50 * f)
  let tstop = 3e-9 + 19 / f
  alterparam fin = $&f
.include benches/div2_retune.spice
  tran $&tstep $&tstop 0 $&tstep

  * eight I and Q periods from 3 ns must each hold two input periods
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let tin = 1 / f
  let ti = vector(9)
  let tq = vector(9)
  let k = 0
  let missing = 0
  while k < 9
    let kk = k + 1
    let tx = -1
    let ty = -1
    meas tran tx when vi=0 rise=$&kk td=3n
    meas tran ty when vq=0 rise=$&kk td=3n
    if (tx < 0) | (ty < 0)
      let missing = 1
    end
    let ti[k] = tx
    let tq[k] = ty
    let k = k + 1
  end
  let vmax = -1
  let vmin = -1
  let cmax = -1
  let cmin = -1
  meas tran vmax max v(ip) from=3n to=$&tstop
  meas tran vmin min v(ip) from=3n to=$&tstop
  meas tran cmax max v(ckp) from=3n to=$&tstop
  meas tran cmin min v(ckp) from=3n to=$&tstop
  let swing = 1000 * (vmax - vmin)
  let ck_amp = 500 * (cmax - cmin)
  let period_error = 100
  let step_ps = 1000
  if (missing = 0) & (vmin > 0) & (cmin > 0)
    let pi_all = ti[1,8] - ti[0,7]
    let pq_all = tq[1,8] - tq[0,7]
    let err_i = maximum(abs(pi_all / (2 * tin) - 1))
    let err_q = maximum(abs(pq_all / (2 * tin) - 1))
    let period_error = 100 * err_i
    if err_q > err_i
      let period_error = 100 * err_q
    end
    let step_i = maximum(abs(pi_all[1,7] - pi_all[0,6]))
    let step_q = maximum(abs(pq_all[1,7] - pq_all[0,6]))
    let step_ps = 1e12 * step_i
    if step_q > step_i
      let step_ps = 1e12 * step_q
    end
  else
    echo "case $&case: no division found after 3 ns"
  end
  * every period within 1% of two input periods, and 150 mV of single-ended swing at I
  if (period_error > 1) | (swing < 150)
    let failed = failed + 1
  end
  if case = 0
    echo "ck_amp_low_mv = $&ck_amp"
    echo "period_error_low_pct = $&period_error"
    echo "period_step_low_ps = $&step_ps"
    echo "swing_low_mv = $&swing"
  else
    echo "ck_amp_high_mv = $&ck_amp"
    echo "period_error_high_pct = $&period_error"
    echo "period_step_high_ps = $&step_ps"
    echo "swing_high_mv = $&swing"
  end
  let case = case + 1
end
echo "failed_checks = $&failed"
.endc
.end
