* behavioural blocks of the loop model, XSPICE and B-sources around the OpenVAF oscillator
* every gate and bridge has the 1 ps least delay of XSPICE, so the detector sees fb 2 ps late against ref

.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2p t_fall=2p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* reference divider: clk = ref / 4, rising `delay` after ref
.subckt refdiv ref clk delay=0.2n
aref_div ref clk divider
.model divider d_fdiv(div_factor=4 high_cycles=2 i_count=1p rise_delay={delay} fall_delay={delay})
.ends refdiv

* TSPC stages: fb held low in reset, the early edge `early` after the release, then the regular
* edges from the oscillator's phase (fbr) once the first of them has passed
.subckt fbdiv fbr_a rstb fb early=0.6n width=1n armed=0
abridge [fbr_a] [fbr] bridge_in
anot_rstb rstb clear gate_not
anot_fbr fbr fbr_low gate_not
aarm one fbr_low null clear armed null arm_flop
.model arm_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={armed})
aone_source [one_a] [one] bridge_in
vone one_a 0 1
aregular [fbr armed] regular gate_and
aearly_on rstb early_on shift_on
aearly_off rstb early_off shift_off
.model shift_on d_buffer(rise_delay={early} fall_delay=1p)
.model shift_off d_buffer(rise_delay={early + width} fall_delay=1p)
anot_off early_off early_end gate_not
apulse [early_on early_end] early_pulse gate_and
aout [regular early_pulse] fb gate_or
.ends fbdiv

* tri-state detector: up on ref, dn on fb, both cleared `reset` after both are high, and held
* clear while pfd_en is low; up_a and dn_a drive the pump
.subckt pfd ref fb pfd_en up dn up_a dn_a reset=350p
aone_source [one_a] [one] bridge_in
vone one_a 0 1
aup one ref null clear up null flop
adn one fb null clear dn null flop
aboth [up dn] both both_gate
.model both_gate d_and(rise_delay={reset - 2p} fall_delay=1p)
anot_en pfd_en off gate_not
aclear [both off] clear gate_or
adrive [up dn] [up_a dn_a] bridge_out

* The bridge's ramps end between time points unless something stops there, and the pump's
* charge then errs by up to a quarter fC an edge. A second bridge switched at each ramp's end
* puts a time point on it.
aup_end up up_end ramp_end
adn_end dn dn_end ramp_end
.model ramp_end d_buffer(rise_delay=2p fall_delay=2p)
amark [up_end dn_end] [up_mark dn_mark] bridge_out
rup_mark up_mark 0 1k
rdn_mark dn_mark 0 1k
.ends pfd

* pump: currents of the gain code in use, soft compliance at the rails, preset to vmid through
* its output resistance, and the static currents of the blocks in lock and in power-down
.subckt pump up_a dn_a g1 g0 en preset vco_en vtune vdd=1.2 vmid=0.6
+ u00=0 u01=0 u02=0 u10=0 u11=0 u12=0 u20=0 u21=0 u22=0 u30=0 u31=0 u32=0
+ d00=0 d01=0 d02=0 d10=0 d11=0 d12=0 d20=0 d21=0 d22=0 d30=0 d31=0 d32=0
+ rpreset=3k static=0 off=0 knee=0.1
bgain gsel 0 v=2*(v(g1)>0.5)+(v(g0)>0.5)
bx x 0 v=v(vtune)-{vmid}
bup 0 vtune i=v(up_a)*v(en)*tanh(max({vdd}-v(vtune),0)/{knee})*(
+ v(gsel)<0.5 ? {u00}+v(x)*({u01}+v(x)*{u02}) : v(gsel)<1.5 ? {u10}+v(x)*({u11}+v(x)*{u12}) :
+ v(gsel)<2.5 ? {u20}+v(x)*({u21}+v(x)*{u22}) : {u30}+v(x)*({u31}+v(x)*{u32}))
bdn vtune 0 i=v(dn_a)*v(en)*tanh(max(v(vtune),0)/{knee})*(
+ v(gsel)<0.5 ? {d00}+v(x)*({d01}+v(x)*{d02}) : v(gsel)<1.5 ? {d10}+v(x)*({d11}+v(x)*{d12}) :
+ v(gsel)<2.5 ? {d20}+v(x)*({d21}+v(x)*{d22}) : {d30}+v(x)*({d31}+v(x)*{d32}))
bpreset 0 vtune i=v(preset)*v(en)*({vmid}-v(vtune))/{rpreset}
bstatic 0 vtune i=v(en)*(v(vco_en)*{static}+(1-v(vco_en))*{off})
.ends pump

* loop filter, with the oscillator's own capacitance in the oscillator model
.subckt lpf vtune r=9.3k c1=24p c2=1.2p cwire=20f
rlpf vtune mid {r}
clpf1 mid 0 {c1}
clpf2 vtune 0 {c2}
cwire vtune 0 {cwire}
.ends lpf

* vtune monitor: each threshold is the vtune at which its output rises or falls, hysteresis on both,
* outputs `delay` late, low while en is low
.subckt vtmon vtune en hi lo hi_rise=0.75 hi_fall=0.73 lo_rise=0.45 lo_fall=0.47 delay=50n
ahi_set [vtune] [above_rise] cmp_hi_rise
ahi_keep [vtune] [above_fall] cmp_hi_fall
alo_set [vtune] [above_lo_rise] cmp_lo_rise
alo_keep [vtune] [above_lo_fall] cmp_lo_fall
.model cmp_hi_rise adc_bridge(in_low={hi_rise} in_high={hi_rise} rise_delay=1p fall_delay=1p)
.model cmp_hi_fall adc_bridge(in_low={hi_fall} in_high={hi_fall} rise_delay=1p fall_delay=1p)
.model cmp_lo_rise adc_bridge(in_low={lo_rise} in_high={lo_rise} rise_delay=1p fall_delay=1p)
.model cmp_lo_fall adc_bridge(in_low={lo_fall} in_high={lo_fall} rise_delay=1p fall_delay=1p)
anot_hi above_fall hi_clear gate_not
anot_lo_set above_lo_rise lo_set gate_not
aone_source [one_a] [one] bridge_in
vone one_a 0 1
ahi_latch above_rise hi_clear one null null hi_state null latch
alo_latch lo_set above_lo_fall one null null lo_state null latch
.model latch d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
ahi_gate [hi_state en] hi_now gate_and
alo_gate [lo_state en] lo_now gate_and
ahi_delay hi_now hi late
alo_delay lo_now lo late
.model late d_buffer(rise_delay={delay} fall_delay={delay})
.ends vtmon

* I/Q detector: the selected error in degrees against the offset, sign turned by swap, registered
* on clk; codes arrive as 0/1 analog levels
.subckt iqdet clk en i5 i4 i3 i2 i1 i0 di3 di2 di1 di0 dq3 dq2 dq1 dq0
+ o6 o5 o4 o3 o2 o1 o0 swap sel1 sel0 iq_out
+ iq_centre=1p iq_step=-0.19 duty_i_step=0.40 duty_q_step=0.40 duty_i_error=1p duty_q_error=0
+ offset=1p offset_step=0.06 duty_gain=2.2
biq iq 0 v={iq_centre}+{iq_step}*(32*v(i5)+16*v(i4)+8*v(i3)+4*v(i2)+2*v(i1)+v(i0)-32)
bdi dutyi 0 v={duty_i_error}+{duty_i_step}*(8*v(di3)+4*v(di2)+2*v(di1)+v(di0)-8)
bdq dutyq 0 v={duty_q_error}+{duty_q_step}*(8*v(dq3)+4*v(dq2)+2*v(dq1)+v(dq0)-8)
boff trim 0 v={offset}+{offset_step}*(64*v(o6)+32*v(o5)+16*v(o4)+8*v(o3)+4*v(o2)+2*v(o1)+v(o0)-64)
bsense sense 0 v=(1-2*v(swap))*(v(sel0)>0.5 ? {duty_gain}*v(dutyi) : v(sel1)>0.5 ? {duty_gain}*v(dutyq) : v(iq))
+ +v(trim)
adecide [sense] [high] cmp_zero
.model cmp_zero adc_bridge(in_low=1p in_high=1p rise_delay=1p fall_delay=1p)
aregister high clk null null iq_raw null flop
aen_gate [iq_raw en] iq_out gate_and
.ends iqdet

* oscillator start: it runs, divides and loads vtune `delay` after vco_en rises, and stops with it
.subckt wake vco_en running delay=15n
astart vco_en started start_delay
.model start_delay d_buffer(rise_delay={delay} fall_delay=1p)
abridge [started] [running] bridge_out
.ends wake
