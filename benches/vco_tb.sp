oscillator start at enable, frequency drift after the start, current and swing at one band
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/vco_core.spice
.include build/cells/coil.spice
.include blocks/vco.spice
.param vdd=1.2
.param t_enable=0.5n
.options method=trap

vsup vdd 0 {vdd}
vbias_sup vddb 0 {vdd}
ven_bias en_src 0 {vdd}
ren_bias en_src en 1k

* vco_en rises through a 30 ps edge and 1 kohm
ven vco_en_src 0 pwl(0 0 {t_enable} 0 {t_enable+30p} {vdd})
rven vco_en_src vco_en 1k

* the bias block runs from the start, its other outputs into diodes like their loads
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c
+ ibias_iqdet vmid vddb 0 bias
xd_cp ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_vtmon ibias_vtmon ibias_vtmon 0 0 sg13_lv_nmos w=2u l=1u
xd_iqdet ibias_iqdet ibias_iqdet 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_div2 ibias_div2 ibias_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_bufi ibias_bufi ibias_bufi 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_bufq ibias_bufq ibias_bufq 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_cmldiv ibias_cmldiv ibias_cmldiv 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_cmldum ibias_cmldum ibias_cmldum 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xd_c2c ibias_c2c ibias_c2c 0 0 sg13_lv_nmos w=2u l=0.5u ng=2
xw_bvco ibias_vco 0 cparasitic C=15f
vtune vtune 0 {vdd/2}

* band code 16
vb4 drive4 0 {vdd}
vb3 drive3 0 0
vb2 drive2 0 0
vb1 drive1 0 0
vb0 drive0 0 0
rb4 drive4 band4 1k
rb3 drive3 band3 1k
rb2 drive2 band2 1k
rb1 drive1 band1 1k
rb0 drive0 band0 1k

xvco vtune band4 band3 band2 band1 band0 outp outn ibias_vco vco_en vdd 0 vco

* 25 fF kit capacitors stand in for the divide-by-two clock inputs
xloadp outp 0 cap_cmim w=4.03u l=4.03u
xloadn outn 0 cap_cmim w=4.03u l=4.03u

* the tank starts from the coil's thermal noise, 4kT/Rp with Rp about 290 ohm differential,
* sampled every 20 ps; trrandom repeats with the run's seed
itank outp outn dc 0 trrandom(2 20p 0 1.7u 0)

.control
save outp outn vtune vco_en vsup#branch vtune#branch xvco.xcore.tail xvco.xcore.gate xvco.xcore.varp xvco.xcore.varn
tran 2.6p 42n 0 2.6p
let vdiff = v(outp) - v(outn)
let isup = -i(vsup)
meas tran t_en when v(vco_en)=0.6 rise=1

* time to 90 % of the final peak
let t_final = t_en + 39n
let t_stop = t_en + 41n
meas tran swing_v pp vdiff from=$&t_final to=$&t_stop
let swing_diff_mv = swing_v * 1e3
let level = 0.45 * swing_v
meas tran reached_s when vdiff=$&level rise=1
let start_ns = (reached_s - t_en) * 1e9

* frequency over 20 periods from 10 ns and up to 40 ns after the edge
let t_early = t_en + 10n
let t_late = t_en + 37.4n
meas tran early_first when vdiff=0 rise=1 from=$&t_early
meas tran early_last when vdiff=0 rise=21 from=$&t_early
meas tran late_first when vdiff=0 rise=1 from=$&t_late
meas tran late_last when vdiff=0 rise=21 from=$&t_late
let freq_early_mhz = 20 / (early_last - early_first) / 1e6
let freq_mhz = 20 / (late_last - late_first) / 1e6
let drift_mhz = freq_mhz - freq_early_mhz
meas tran gate_early avg v(xvco.xcore.gate) from=early_first to=early_last
meas tran gate_late avg v(xvco.xcore.gate) from=late_first to=late_last
let gate_drift_mv = (gate_late - gate_early) * 1e3

meas tran isup_a avg isup from=late_first to=late_last
let current_ma = isup_a * 1e3
meas tran tail_v avg v(xvco.xcore.tail) from=late_first to=late_last
let tail_mv = tail_v * 1e3

* vtune current over whole periods once the varactor bias has settled
meas tran itune_a avg vtune#branch from=early_first to=late_last
let vtune_current_ua = -itune_a * 1e6

* gate peaks to bulk (vss) and to channel (vtune) on both varactors, after the start
meas tran peakp max v(xvco.xcore.varp) from=$&t_early to=$&t_stop
meas tran peakn max v(xvco.xcore.varn) from=$&t_early to=$&t_stop
meas tran lowp min v(xvco.xcore.varp) from=$&t_early to=$&t_stop
meas tran lown min v(xvco.xcore.varn) from=$&t_early to=$&t_stop
meas tran vtune_v avg v(vtune) from=$&t_early to=$&t_stop
let varactor_peak_gb_v = peakp
if peakn > peakp
  let varactor_peak_gb_v = peakn
end
let lowest = lowp
if lown < lowp
  let lowest = lown
end
let varactor_peak_gc_v = varactor_peak_gb_v - vtune_v
if vtune_v - lowest > varactor_peak_gc_v
  let varactor_peak_gc_v = vtune_v - lowest
end

echo "start_ns = $&start_ns"
echo "drift_mhz = $&drift_mhz"
echo "freq_mhz = $&freq_mhz"
echo "gate_drift_mv = $&gate_drift_mv"
echo "current_ma = $&current_ma"
echo "swing_diff_mv = $&swing_diff_mv"
echo "tail_mv = $&tail_mv"
echo "vtune_current_ua = $&vtune_current_ua"
echo "varactor_peak_gb_v = $&varactor_peak_gb_v"
echo "varactor_peak_gc_v = $&varactor_peak_gc_v"

* vco_en low
destroy all
* the source is low at time zero
op
let current_off_ua = -i(vsup) * 1e6
echo "current_off_ua = $&current_off_ua"
.endc
.end
