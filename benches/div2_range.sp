div2 range: highest and lowest input frequency at which the drawn divide-by-two divides, at three trim codes
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/cml_buf.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include blocks/cml_div2.spice
.include build/cells/coil.spice
.include benches/div2_tank.spice

.param vdd=1.2
.param fin=8.9e9
.param vcm_start=0.64
.param vcm_run=0.70
.param tau_start=0.5n
.param code_iq=32
.param code_i=8
.param code_q=8
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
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

* oscillator start of div2_range_tb: the tank's current and common mode rise with the
* start-up time constant
bct vcm_tap 0 v = {vcm_start} + ({vcm_run} - {vcm_start}) * (1 - exp(-time / {tau_start}))
btank ckn ckp i = {iamp} * (1 - exp(-time / {tau_start})) * sin(2 * pi * {fin} * time)

* trim codes
vt_iq5 s_iq5 0 {vdd*(floor(code_iq/32)%2)}
vt_iq4 s_iq4 0 {vdd*(floor(code_iq/16)%2)}
vt_iq3 s_iq3 0 {vdd*(floor(code_iq/8)%2)}
vt_iq2 s_iq2 0 {vdd*(floor(code_iq/4)%2)}
vt_iq1 s_iq1 0 {vdd*(floor(code_iq/2)%2)}
vt_iq0 s_iq0 0 {vdd*(code_iq%2)}
vt_i3 s_i3 0 {vdd*(floor(code_i/8)%2)}
vt_i2 s_i2 0 {vdd*(floor(code_i/4)%2)}
vt_i1 s_i1 0 {vdd*(floor(code_i/2)%2)}
vt_i0 s_i0 0 {vdd*(code_i%2)}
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
rt_i3 s_i3 trim_duty_i3 1k
rt_i2 s_i2 trim_duty_i2 1k
rt_i1 s_i1 trim_duty_i1 1k
rt_i0 s_i0 trim_duty_i0 1k
rt_q3 s_q3 trim_duty_q3 1k
rt_q2 s_q2 trim_duty_q2 1k
rt_q1 s_q1 trim_duty_q1 1k
rt_q0 s_q0 trim_duty_q0 1k

xdut ck_dut_p ck_dut_n ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ ibias_div2 en vdd vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* mixer-load buffers, 150 fF of mixer and 10 fF of wire per output
xbufi ip in lo_ip lo_in trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 ibias_bufq vdd vss cml_buf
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
let limit_high = 8.9e9
let limit_low = 6.6e9

* Each search runs at the limit and then once more, halfway to the far end of its bracket.
* The bracket ends 10% beyond the limit, or inside it if the limit fails, and that end is
* never run, so the printed margin is 5, 0, -5 or, where no run divides, -100%. Three codes
* and two sides make twelve runs.
let reach = 0.1
let halvings = 1
let settle = 3e-9
let margin = 100
let runs = 0

* Vectors made after a tran belong to its plot and are gone after the next one, so
* everything that a search carries from run to run is made here.
let limit = 0
let outer = 0
let inner = 0
let good = 0
let bad = 0
let found = 0
let step = 0
let f = 0
let tstep = 0
let tstop = 0
let divides = 0
let f_high = 0
let f_low = 0
let side_margin = 0
let high_ghz = 0
let low_ghz = 0
let side = 0
let ck_amp = 0
let ck_good = 0
let ck_high = 0
let ck_low = 0

* codes: all zero, centre (trim_iq 100000, duty 1000), full scale
let code = 0
while code < 3
  if code = 0
    alterparam code_iq = 0
    alterparam code_i = 0
    alterparam code_q = 0
  end
  if code = 1
    alterparam code_iq = 32
    alterparam code_i = 8
    alterparam code_q = 8
  end
  if code = 2
    alterparam code_iq = 63
    alterparam code_i = 15
    alterparam code_q = 15
  end

  * side 0 looks for the highest frequency, side 1 for the lowest
  let side = 0
  while side < 2
    if side = 0
      let limit = limit_high
      let outer = limit_high * (1 + reach)
      let inner = limit_high * (1 - reach)
    else
      let limit = limit_low
      let outer = limit_low * (1 - reach)
      let inner = limit_low * (1 + reach)
    end
    let good = inner
    let bad = outer
    let found = 0
    let step = 0
    while step <= halvings
      if step = 0
        let f = limit
      else
        let f = (good + bad) / 2
      end
      let tstep = 1 / (50 * f)
      let tstop = settle + 19 / f
      alterparam fin = $&f
.include benches/div2_retune.spice
      tran $&tstep $&tstop 0 $&tstep
      let runs = runs + 1

      * rises after the settling time, counted first so that no crossing measure can fail
      let vi = v(ip) - v(in)
      let vq = v(qp) - v(qn)
      let late = time ge settle
      let last = length(time) - 1
      let before = last - 1
      let si = vi gt 0
      let sq = vq gt 0
      let di = (si[1,$&last] - si[0,$&before]) * late[0,$&before]
      let dq = (sq[1,$&last] - sq[0,$&before]) * late[0,$&before]
      let rises_i = mean((di + abs(di)) / 2) * length(di)
      let rises_q = mean((dq + abs(dq)) / 2) * length(dq)

      let divides = 0
      let error_i = -1
      let error_q = -1
      let swing_i = -1
      let swing_q = -1
      if (rises_i > 8.5) & (rises_q > 8.5)
        let ti = vector(9)
        let tq = vector(9)
        let k = 0
        while k < 9
          let kk = k + 1
          let tx = -1
          let ty = -1
          meas tran tx when vi=0 rise=$&kk td=$&settle
          meas tran ty when vq=0 rise=$&kk td=$&settle
          let ti[k] = tx
          let tq[k] = ty
          let k = k + 1
        end
        let imax = -1
        let imin = -1
        let qmax = -1
        let qmin = -1
        meas tran imax max v(ip) from=$&settle to=$&tstop
        meas tran imin min v(ip) from=$&settle to=$&tstop
        meas tran qmax max v(qp) from=$&settle to=$&tstop
        meas tran qmin min v(qp) from=$&settle to=$&tstop

        * eight I and Q periods, each within 1% of two input periods, and 150 mV of single-ended swing
        if (minimum(ti) > 0) & (minimum(tq) > 0) & (imin > 0) & (qmin > 0)
          let error_i = maximum(abs((ti[1,8] - ti[0,7]) * f / 2 - 1))
          let error_q = maximum(abs((tq[1,8] - tq[0,7]) * f / 2 - 1))
          let swing_i = imax - imin
          let swing_q = qmax - qmin
          if (error_i <= 0.01) & (error_q <= 0.01) & (swing_i >= 0.15) & (swing_q >= 0.15)
            let divides = 1
          end
        end
      end

      let cmax = -1
      let cmin = -1
      meas tran cmax max v(ckp) from=$&settle to=$&tstop
      meas tran cmin min v(ckp) from=$&settle to=$&tstop
      let ck_amp = 500 * (cmax - cmin)

      echo "code set $&code, side $&side: $&f Hz, divides $&divides, rises $&rises_i $&rises_q, period error $&error_i $&error_q, swing $&swing_i $&swing_q V, clock $&ck_amp mV, tuning $&tune_c F"
      if divides
        let found = 1
        let good = f
        let ck_good = ck_amp
      else
        let bad = f
      end
      let step = step + 1
    end

    * a side with no dividing run prints its frequency as 0
    let side_margin = -100
    if side = 0
      let f_high = 0
      let ck_high = 0
      if found
        let f_high = good
        let ck_high = ck_good
        let side_margin = 100 * (f_high / limit_high - 1)
      end
    else
      let f_low = 0
      let ck_low = 0
      if found
        let f_low = good
        let ck_low = ck_good
        let side_margin = 100 * (1 - f_low / limit_low)
      end
    end
    if side_margin < margin
      let margin = side_margin
    end
    let side = side + 1
  end

  let high_ghz = f_high / 1e9
  let low_ghz = f_low / 1e9
  if code = 0
    echo "f_high_ghz_code0 = $&high_ghz"
    echo "f_low_ghz_code0 = $&low_ghz"
    echo "ck_amp_high_mv_code0 = $&ck_high"
    echo "ck_amp_low_mv_code0 = $&ck_low"
  end
  if code = 1
    echo "f_high_ghz_centre = $&high_ghz"
    echo "f_low_ghz_centre = $&low_ghz"
    echo "ck_amp_high_mv_centre = $&ck_high"
    echo "ck_amp_low_mv_centre = $&ck_low"
  end
  if code = 2
    echo "f_high_ghz_full = $&high_ghz"
    echo "f_low_ghz_full = $&low_ghz"
    echo "ck_amp_high_mv_full = $&ck_high"
    echo "ck_amp_low_mv_full = $&ck_low"
  end
  let code = code + 1
end
echo "runs = $&runs"
echo "margin_pct = $&margin"
.endc
.end
