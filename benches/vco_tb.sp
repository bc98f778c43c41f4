oscillator start-up, frequency, current and swing at one band
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/vco_core.spice
.include build/cells/coil.spice
.include blocks/vco.spice
.param vdd=1.2
.param band=16
.options method=trap

vsup vdd 0 {vdd}
vbias bias 0 {vdd}
ib bias ibias 20u
ven enable 0 {vdd}
ren enable en 1k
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

xvco vtune band4 band3 band2 band1 band0 outp outn ibias en vdd 0 vco

* 25 fF kit capacitors stand in for the divide-by-two clock inputs
xloadp outp 0 cap_cmim w=4.03u l=4.03u
xloadn outn 0 cap_cmim w=4.03u l=4.03u

* one 20 ps edge through a small kit capacitor starts the oscillation
vkick kick 0 pulse(0 {vdd} 10p 20p 20p 10n 20n)
xkick kick outp cap_cmim w=2u l=2u

.control
save outp outn vtune vsup#branch vtune#branch xvco.xcore.tail xvco.xcore.varp xvco.xcore.varn
tran 1p 10n 0 1p
let vdiff = v(outp) - v(outn)
let isup = -i(vsup)

* period over 20 cycles after settling
meas tran first_s when vdiff=0 rise=1 from=3n
meas tran last_s when vdiff=0 rise=21 from=3n
let freq_mhz = 20 / (last_s - first_s) / 1e6

meas tran isup_a avg isup from=3n to=6n
let current_ma = isup_a * 1e3
meas tran swing_v pp vdiff from=4n to=6n
let swing_diff_mv = swing_v * 1e3
meas tran tail_v avg v(xvco.xcore.tail) from=3n to=6n
let tail_mv = tail_v * 1e3
meas tran gate_v max v(xvco.xcore.varp) from=3n to=6n
let varactor_gate_max_mv = gate_v * 1e3

* vtune current over whole periods once the varactor bias has settled
meas tran hold_start when vdiff=0 rise=1 from=6n
meas tran hold_end when vdiff=0 rise=25 from=6n
meas tran itune_a avg vtune#branch from=hold_start to=hold_end
let vtune_current_ua = -itune_a * 1e6

* gate peaks to bulk (vss) and to channel (vtune) on both varactors
meas tran peakp max v(xvco.xcore.varp) from=3n to=10n
meas tran peakn max v(xvco.xcore.varn) from=3n to=10n
meas tran lowp min v(xvco.xcore.varp) from=3n to=10n
meas tran lown min v(xvco.xcore.varn) from=3n to=10n
meas tran vtune_v avg v(vtune) from=3n to=10n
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

* start-up: first time the swing reaches 90 % of its final peak
let threshold = 0.45 * swing_v
meas tran reached_s when vdiff=$&threshold rise=1
let startup_ps = (reached_s - 10e-12) * 1e12

echo "freq_mhz = $&freq_mhz"
echo "current_ma = $&current_ma"
echo "swing_diff_mv = $&swing_diff_mv"
echo "startup_ps = $&startup_ps"
echo "tail_mv = $&tail_mv"
echo "varactor_gate_max_mv = $&varactor_gate_max_mv"
echo "vtune_current_ua = $&vtune_current_ua"
echo "varactor_peak_gb_v = $&varactor_peak_gb_v"
echo "varactor_peak_gc_v = $&varactor_peak_gc_v"

* en low
destroy all
alter ven dc=0
op
let current_off_ua = -i(vsup) * 1e6
echo "current_off_ua = $&current_off_ua"
.endc
.end
