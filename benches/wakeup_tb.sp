wake-up testbench: oscillator and divide-by-two enabled together from the disabled state, time until I divides
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/vco_core.spice
.include build/cells/coil.spice
.include build/cells/div2.spice
.include build/cells/cml_buf.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include blocks/vco.spice
.include blocks/cml_div2.spice

.param vdd=1.2
.param t_enable=0.5n
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
ven_bias en_src 0 {vdd}
ren_bias en_src en 1k

* vco_en rises through a 30 ps edge and 1 kohm, and enables the divider too
ven vco_en_src 0 pwl(0 0 {t_enable} 0 {t_enable+30p} {vdd})
rven vco_en_src vco_en 1k

xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=2u l=1u
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
xw_vmid vmid vss cparasitic C=20f
xw_bvco ibias_vco vss cparasitic C=15f
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f
xw_bc2 ibias_c2c vss cparasitic C=15f

* band 9 and vtune at vmid, the typical corner's lock point; the filter holds vtune
vb_high band_high 0 {vdd}
rb_high band_high code_b_high 1k
rb_low vss code_b_low 1k
rvtune vmid vtune 10k
xw_vtune vtune vss cparasitic C=20f
xvco vtune code_b_low code_b_high code_b_low code_b_low code_b_high tankp tankn ibias_vco vco_en vdd vss vco

* The tank starts from its own thermal noise, a current of 4kT/Rp with Rp the
* coil's 290 ohm differential loss resistance, sampled every 20 ps (1.7 uA rms
* over 25 GHz). trrandom repeats with the run's seed.
itank tankp tankn dc 0 trrandom(2 20p 0 1.7u 0)

* The divider's loads are noisy too (4kT/R with R 300 ohm at 125 C, 1.4 uA rms
* over 25 GHz). The tank's noise is differential on the clock and reaches both
* sides of each latch alike, so without these a symmetric schematic could hold
* its balanced state for as long as rounding allows.
inoise_i ip in dc 0 trrandom(2 20p 0 1.4u 0)
inoise_q qp qn dc 0 trrandom(2 20p 0 1.4u 0)

* divide-by-two at centre codes
vhigh high 0 {vdd}
rhigh high code_high 1k
rlow vss code_low 1k
xdiv2 tankp tankn ip in qp qn code_high code_low code_low code_low code_low code_low
+ ibias_div2 vco_en vdd vss div2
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

* feedback divider and cml2cmos on I, dummy on Q
rrst vss rst 1k
xfbcml ip in f2p f2n ibias_cmldiv rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=5f
xw_f2n f2n vss cparasitic C=5f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f
xc2c f2p f2n f2cmos ibias_c2c vdd vss cml2cmos
xw_f2c f2cmos vss cparasitic C=5f
xload_f2c f2cmos vss cap_cmim w=2.6u l=2.6u

.control
set num_threads=1
save tankp tankn ip in qp qn vco_en xvco.xcore.gate

* 35 ns: the slowest corner divides by about 20 ns, and the judgement below needs
* 20 good periods (5.2 ns) before the end
let tstop = 35e-9
tran 2.6p $&tstop 0 2.6p

let vt = v(tankp) - v(tankn)
let vi = v(ip) - v(in)
let t_en = -1
meas tran t_en when v(vco_en)=0.6 rise=1

* oscillator period and swing over the last 2 ns
let tosc = -1
let tosc_end = -1
let vt_pp = -1
let tfinal = tstop - 3e-9
let tfinal2 = tstop - 2e-9
meas tran tosc when vt=0 rise=1 td=$&tfinal
meas tran tosc_end when vt=0 rise=11 td=$&tfinal
meas tran vt_pp pp vt from=$&tfinal2 to=$&tstop
let osc_period = (tosc_end - tosc) / 10
let osc_start_ns = 1000
let divide_ns = 1000
if (t_en > 0) & (tosc > 0) & (tosc_end > 0)
  let osc_mhz = 1e-6 / osc_period
  let t90 = -1
  let level = 0.45 * vt_pp
  meas tran t90 when vt=$&level rise=1
  if t90 > 0
    let osc_start_ns = 1e9 * (t90 - t_en)
  end
  echo "osc_mhz = $&osc_mhz"

  * every rising zero crossing of I after the enable edge
  let tr = vector(400)
  let n = 0
  let k = 1
  let more = 1
  while (more = 1) & (n < 400)
    let tx = -1
    meas tran tx when vi=0 rise=$&k td=$&t_en
    if tx > 0
      let tr[n] = tx
      let n = n + 1
      let k = k + 1
    else
      let more = 0
    end
  end

  * from the end back: periods within 1% of two oscillator periods, and the
  * differential peak of each period at least 90% of the last one's
  if n > 6
    let last = n - 1
    let peak_final = -1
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
      if (abs(period / (2 * osc_period) - 1) < 0.01) & (peak > 0.9 * peak_final)
        let first_good = j
        let j = j - 1
      else
        let good = 0
      end
    end
    * the good run must reach back from the end of the run by at least 20 periods
    if (last - first_good) >= 20
      let divide_ns = 1e9 * (tr[first_good] - t_en)
    end
    let peak_final_mv = 1000 * peak_final
    echo "i_peak_final_mv = $&peak_final_mv"
  end
end
echo "osc_start_ns = $&osc_start_ns"
echo "divide_ns = $&divide_ns"
.endc
.end
