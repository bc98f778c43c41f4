div2 kick testbench: escape from the balanced state at full swing, 7.68 GHz, centre and end trim codes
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
.param ihold=20m
.param vcm=0.70
.param vbal=0.9
.param code_iq=32
.param code_i=8
.param code_q=8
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

* Full swing from the first cycle. At the operating point ihold carries the
* coil's peak current, and when it is released at time zero the tank starts
* from the zero crossing of its swing as in steady state, in phase with the
* drive. The clock pins then differ only by the coil's resistive drop, which
* the divider's coupling capacitors take up.
vct vcm_tap 0 {vcm}
itank ckn ckp sin(0 {iamp} {fin} 0 0 0)
ihold ckp ckn pwl(0 {ihold} 1p 0)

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
+ ibias_div2 en vdd_dut vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* Both latches start balanced. The only seed is the thermal noise of each
* latch's load (4kT/R with R 300 ohm at 125 C, 1.4 uA rms over 25 GHz).
.ic v(ip)={vbal} v(in)={vbal} v(qp)={vbal} v(qn)={vbal}
inoise_i ip in dc 0 trrandom(2 20p 0 1.4u 0)
inoise_q qp qn dc 0 trrandom(2 20p 0 1.4u 0)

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

* the coil's current at the peak of the target swing, from the tank's retune at 7.68 GHz
let ihold = -swing_target * coil_b
alterparam ihold = $&ihold

let tstep = 1 / (50 * 7.68e9)
let tin = 1 / 7.68e9
let tstop = 8e-9
let escape_max = 0
let failed = 0
let case = 0

* centre codes, every code at 0, every code at full scale
while case < 3
  if case = 1
    alterparam code_iq = 0
    alterparam code_i = 0
    alterparam code_q = 0
  end
  if case = 2
    alterparam code_iq = 63
    alterparam code_i = 15
    alterparam code_q = 15
  end
.include benches/div2_retune.spice

  * balanced level: the mean of the four outputs at the operating point
  alterparam vbal = 0.9
  reset
  op
  let level = (v(ip) + v(in) + v(qp) + v(qn)) / 4
  let level_mv = 1000 * level
  set level_mv = $&level_mv
  alterparam vbal = $&level
  reset
  tran $&tstep $&tstop 0 $&tstep

  * every rising zero crossing of I
  let vi = v(ip) - v(in)
  let tr = vector(80)
  let n = 0
  let k = 1
  let more = 1
  while (more = 1) & (n < 80)
    let tx = -1
    meas tran tx when vi=0 rise=$&k
    if tx > 0
      let tr[n] = tx
      let n = n + 1
      let k = k + 1
    else
      let more = 0
    end
  end

  * from the end back: periods within 1% of two input periods, and each
  * period's differential peak at least 90% of the last one's
  let escape = 1000
  let peak_final = 0
  if n > 4
    let last = n - 1
    let ta = tr[last - 1]
    let tb = tr[last]
    meas tran peak_final max vi from=$&ta to=$&tb
    let first_good = last
    let j = last - 1
    let good = 1
    while (good = 1) & (j >= 0)
      let ta = tr[j]
      let tb = tr[j + 1]
      let period = tb - ta
      let peak = -1
      meas tran peak max vi from=$&ta to=$&tb
      if (abs(period / (2 * tin) - 1) < 0.01) & (peak > 0.9 * peak_final)
        let first_good = j
        let j = j - 1
      else
        let good = 0
      end
    end
    * at least ten good periods before the end, and 150 mV of differential peak
    if ((last - first_good) >= 10) & (peak_final > 0.15)
      let escape = 1e9 * tr[first_good]
    end
  end
  let peak_mv = 1000 * peak_final
  let cmax = -1
  let cmin = -1
  meas tran cmax max v(ckp) from=1n to=$&tstop
  meas tran cmin min v(ckp) from=1n to=$&tstop
  let ck_amp = 500 * (cmax - cmin)
  if escape > escape_max
    let escape_max = escape
  end
  if case = 0
    echo "balanced_level_mv = $level_mv"
    echo "ck_amp_mv = $&ck_amp"
    echo "escape_ns_centre = $&escape"
    echo "i_peak_mv_centre = $&peak_mv"
  end
  if case = 1
    echo "escape_ns_code0 = $&escape"
    echo "i_peak_mv_code0 = $&peak_mv"
  end
  if case = 2
    echo "escape_ns_full = $&escape"
    echo "i_peak_mv_full = $&peak_mv"
  end
  let case = case + 1
end
echo "escape_ns = $&escape_max"
.endc
.end
