bias testbench: output currents, vmid, pump current times filter resistance, start-up
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice

.param vdd=1.2
.options method=gear

* each output sinks into a diode of the size its block uses (cp and vtmon: 2u/1u as in the lock bench)
.subckt loads cp vtmon vco div2 bufi bufq cmldiv cmldum c2c iqdet vss
vcp cp dcp 0
xcp dcp dcp vss vss sg13_lv_nmos w=2u l=1u
vvtmon vtmon dvtmon 0
xvtmon dvtmon dvtmon vss vss sg13_lv_nmos w=2u l=1u
vvco vco dvco 0
xvco dvco dvco vss vss sg13_lv_nmos w=1u l=0.26u
vdiv2 div2 ddiv2 0
xdiv2 ddiv2 ddiv2 vss vss sg13_lv_nmos w=2u l=0.13u
vbufi bufi dbufi 0
xbufi dbufi dbufi vss vss sg13_lv_nmos w=1u l=0.13u
vbufq bufq dbufq 0
xbufq dbufq dbufq vss vss sg13_lv_nmos w=1u l=0.13u
vcmldiv cmldiv dcmldiv 0
xcmldiv dcmldiv dcmldiv vss vss sg13_lv_nmos w=1u l=0.13u
vcmldum cmldum dcmldum 0
xcmldum dcmldum dcmldum vss vss sg13_lv_nmos w=1u l=0.13u
vc2c c2c dc2c 0
xc2c dc2c dc2c vss vss sg13_lv_nmos w=1u l=0.13u
* the compliance sweep shifts this output by vshift around its diode voltage
vshift iqdet diqdet 0
xiqdet diqdet diqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends

* steady supply
vdd vdd 0 {vdd}
ren en vdd 1k
xdut en o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vmid vdd 0 bias
xload o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 0 loads

* disabled, then enabled at 100 us on a steady supply
vdd_off vdd_off 0 {vdd}
ven_off en_drive 0 pwl(0 0 100u 0 100.00005u {vdd})
ren_off en_off en_drive 1k
xoff en_off f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 vmid_off vdd_off 0 bias
xload_off f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 0 loads

* supply ramps of 1 us and 100 us, enable tied to the supply
vdd_fast vdd_fast 0 pwl(0 0 1u {vdd})
ren_fast en_fast vdd_fast 1k
xfast en_fast a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vmid_fast vdd_fast 0 bias
xload_fast a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 0 loads
vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
ren_slow en_slow vdd_slow 1k
xslow en_slow s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 vmid_slow vdd_slow 0 bias
xload_slow s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 0 loads

* filter resistor of the pump's loop filter geometry, read with 1 uA
xrlpf rlpf 0 0 rppd w=2u l=71.86u
irlpf 0 rlpf 1u

.control
op
let i_cp_ua = i(v.xload.vcp) * 1e6
let i_vtmon_ua = i(v.xload.vvtmon) * 1e6
let i_vco_ua = i(v.xload.vvco) * 1e6
let i_div2_ua = i(v.xload.vdiv2) * 1e6
let i_bufi_ua = i(v.xload.vbufi) * 1e6
let i_bufq_ua = i(v.xload.vbufq) * 1e6
let i_cmldiv_ua = i(v.xload.vcmldiv) * 1e6
let i_cmldum_ua = i(v.xload.vcmldum) * 1e6
let i_c2c_ua = i(v.xload.vc2c) * 1e6
let i_iqdet_ua = i(v.xload.vshift) * 1e6
let outputs = vector(10)
let outputs[0] = i_cp_ua
let outputs[1] = i_vtmon_ua
let outputs[2] = i_vco_ua
let outputs[3] = i_div2_ua
let outputs[4] = i_bufi_ua
let outputs[5] = i_bufq_ua
let outputs[6] = i_cmldiv_ua
let outputs[7] = i_cmldum_ua
let outputs[8] = i_c2c_ua
let outputs[9] = i_iqdet_ua
let i_min_ua = vecmin(outputs)
let i_max_ua = vecmax(outputs)
let levels = vector(10)
let levels[0] = v(o1)
let levels[1] = v(o2)
let levels[2] = v(o3)
let levels[3] = v(o4)
let levels[4] = v(o5)
let levels[5] = v(o6)
let levels[6] = v(o7)
let levels[7] = v(o8)
let levels[8] = v(o9)
let levels[9] = v(o10)
let v_out_min_v = vecmin(levels)
let v_out_max_v = vecmax(levels)
let vmid_v = v(vmid)
let vmid_offset_mv = (v(vmid) - v(vdd) / 2) * 1e3
let current_ua = -i(vdd) * 1e6
let current_off_ua = -i(vdd_off) * 1e6
let i_off_na = abs(i(v.xload_off.vcp)) * 1e9
let r_lpf_kohm = v(rlpf) / 1e-6 / 1e3
let icp_r_product_v = 12.5 * i(v.xload.vcp) * v(rlpf) / 1e-6
echo "i_cp_ua = $&i_cp_ua"
echo "i_vtmon_ua = $&i_vtmon_ua"
echo "i_vco_ua = $&i_vco_ua"
echo "i_div2_ua = $&i_div2_ua"
echo "i_bufi_ua = $&i_bufi_ua"
echo "i_bufq_ua = $&i_bufq_ua"
echo "i_cmldiv_ua = $&i_cmldiv_ua"
echo "i_cmldum_ua = $&i_cmldum_ua"
echo "i_c2c_ua = $&i_c2c_ua"
echo "i_iqdet_ua = $&i_iqdet_ua"
echo "i_min_ua = $&i_min_ua"
echo "i_max_ua = $&i_max_ua"
echo "v_out_min_v = $&v_out_min_v"
echo "v_out_max_v = $&v_out_max_v"
echo "vmid_v = $&vmid_v"
echo "vmid_offset_mv = $&vmid_offset_mv"
echo "current_ua = $&current_ua"
echo "current_off_ua = $&current_off_ua"
echo "i_off_na = $&i_off_na"
echo "r_lpf_kohm = $&r_lpf_kohm"
echo "icp_r_product_v = $&icp_r_product_v"
set reference = $&i_cp_ua

* output current against output voltage, the iqdet output moved around its diode voltage
dc v.xload.vshift -0.3 0.5 0.005
let i_low = -1
let i_high = -1
meas dc i_low find i(v.xload.vshift) when v(o10)=0.4
meas dc i_high find i(v.xload.vshift) when v(o10)=0.7
let compliance_pct = (i_low - i_high) / ($reference * 1e-6) * 100
if i_low lt 0 or i_high lt 0
  let compliance_pct = 100
end
echo "compliance_pct = $&compliance_pct"

* ramps and the late enable: the current must reach its steady value and hold it
tran 10n 110u
let i_fast = -1
let i_slow = -1
let i_enable = -1
let t_fast = -1
meas tran i_fast find i(v.xload_fast.vcp) at=5u
meas tran i_slow find i(v.xload_slow.vcp) at=110u
meas tran i_enable find i(v.xload_off.vcp) at=110u
meas tran t_fast when i(v.xload_fast.vcp)=$reference*0.9e-6 cross=1
let startup_fast_us = t_fast * 1e6
let fast_ok = abs(i_fast * 1e6 / $reference - 1) lt 0.02
let slow_ok = abs(i_slow * 1e6 / $reference - 1) lt 0.02
let enable_ok = abs(i_enable * 1e6 / $reference - 1) lt 0.02
let startup_ok = fast_ok * slow_ok * enable_ok * (t_fast gt 0)
echo "startup_fast_us = $&startup_fast_us"
echo "startup_ok = $&startup_ok"
.endc
.end
