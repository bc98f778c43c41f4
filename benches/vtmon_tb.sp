vtmon testbench: switching levels, hysteresis, leakage and kickback into vtune, current
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/vtmon.spice

.param vdd=1.2
.options method=trap

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}

* the bias block is stood in for by a 20 uA source on its own supply, so that current_ua is the monitor's own
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
ren en vdd 1k

* vtune 0.2 V to vdd-0.2 V and back at 0.02 mV/ns. The comparators take 50 to 90 ns to switch, which at this
* slope moves each switching point by up to 2 mV. A 10 us sweep adds 6 to 11 mV to the hysteresis at tt.
vtune vtune 0 pwl(0 0.2 1u 0.2 41u {vdd-0.2} 81u 0.2 82u 0.2)
xdut vtune vmid hi lo ibias en vdd 0 vtmon

* outputs drive logic inputs
xload_hi hi_b hi vdd 0 sg13g2_inv_1
xload_lo lo_b lo vdd 0 sg13g2_inv_1

* disabled copy, its bias source still running
vdd_off vdd_off 0 {vdd}
ibias_off bias_supply ibias_off 20u
ren_off en_off 0 1k
vtune_off vtune_off 0 {vdd/2}
xoff vtune_off vmid hi_off lo_off ibias_off en_off vdd_off 0 vtmon

.control
op
let half = v(vdd) / 2
let vmid_level = v(vmid)
set half = "$&half"
set vmid_level = "$&vmid_level"

* gate leakage over the vtune range
dc vtune 0.2 1.06 0.02
let leak_max_pa = vecmax(abs(i(vtune))) * 1e12
echo "leak_max_pa = $&leak_max_pa"

tran 4n 82u
let hi_rise_v = -1
let hi_fall_v = -1
let lo_fall_v = -1
let lo_rise_v = -1
meas tran hi_rise_v find v(vtune) when v(hi)=$half rise=1
meas tran hi_fall_v find v(vtune) when v(hi)=$half fall=1
meas tran lo_fall_v find v(vtune) when v(lo)=$half fall=1
meas tran lo_rise_v find v(vtune) when v(lo)=$half rise=1
let measured_ok = (hi_rise_v gt 0) * (hi_fall_v gt 0) * (lo_fall_v gt 0) * (lo_rise_v gt 0)
let hi_threshold_mv = ((hi_rise_v + hi_fall_v) / 2 - $vmid_level) * 1e3
let lo_threshold_mv = ((lo_fall_v + lo_rise_v) / 2 - $vmid_level) * 1e3
let hi_hysteresis_mv = (hi_rise_v - hi_fall_v) * 1e3
let lo_hysteresis_mv = (lo_fall_v - lo_rise_v) * 1e3
echo "hi_threshold_mv = $&hi_threshold_mv"
echo "lo_threshold_mv = $&lo_threshold_mv"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"

* charge into vtune around each output edge, less the steady displacement current of the ramp
let t_hi = -1
let t_lo = -1
meas tran t_hi when v(hi)=$half rise=1
meas tran t_lo when v(lo)=$half fall=1
let window = 200e-9
let measured_ok = measured_ok * (t_hi gt 0) * (t_lo gt 0)
let from_hi = t_hi - 3 * window
let base_hi = t_hi - window
let to_hi = t_hi + window
let from_lo = t_lo - 3 * window
let base_lo = t_lo - window
let to_lo = t_lo + window
set from_hi = "$&from_hi"
set base_hi = "$&base_hi"
set to_hi = "$&to_hi"
set from_lo = "$&from_lo"
set base_lo = "$&base_lo"
set to_lo = "$&to_lo"
let q_hi = 0
let i_hi = 0
let q_lo = 0
let i_lo = 0
meas tran i_hi avg i(vtune) from=$from_hi to=$base_hi
meas tran q_hi integ i(vtune) from=$base_hi to=$to_hi
meas tran i_lo avg i(vtune) from=$from_lo to=$base_lo
meas tran q_lo integ i(vtune) from=$base_lo to=$to_lo
let kick_hi_fc = abs(q_hi - i_hi * 2 * window) * 1e15
let kick_lo_fc = abs(q_lo - i_lo * 2 * window) * 1e15
echo "kick_hi_fc = $&kick_hi_fc"
echo "kick_lo_fc = $&kick_lo_fc"
echo "measured_ok = $&measured_ok"

let current = 1
let current_off = 1
meas tran current avg i(vdd) from=0.5u to=1u
meas tran current_off avg i(vdd_off) from=0.5u to=1u
let current_ua = -current * 1e6
let current_off_ua = -current_off * 1e6
echo "current_ua = $&current_ua"
echo "current_off_ua = $&current_off_ua"
let off_outputs_max_v = vecmax(v(hi_off)) + vecmax(v(lo_off))
echo "off_outputs_max_v = $&off_outputs_max_v"
.endc
.end
