* alcove: the whole LO, pump to mixer-load buffers

.subckt alcove ref en vco_en pfd_en preset fb_rst fb_rstb
+ band4 band3 band2 band1 band0
+ trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0
+ trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0
+ gain1 gain0 swap sel1 sel0
+ lo_ip lo_in lo_qp lo_qn fb clk hi lo iqout vtune vdd vss

* bias
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vdd vss bias
xw_vmid vmid vss cparasitic C=20f
xw_bcp ibias_cp vss cparasitic C=15f
xw_bvt ibias_vtmon vss cparasitic C=15f
xw_bvco ibias_vco vss cparasitic C=15f
xw_bdiv ibias_div2 vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xw_bbq ibias_bufq vss cparasitic C=15f
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bcm ibias_cmldum vss cparasitic C=15f
xw_bc2 ibias_c2c vss cparasitic C=15f
xw_biq ibias_iqdet vss cparasitic C=15f

* detector, pump, filter
xpfd ref fb up upb dn dnb pfd_en vdd vss pfd
xw_up up vss cparasitic C=3f
xw_upb upb vss cparasitic C=3f
xw_dn dn vss cparasitic C=3f
xw_dnb dnb vss cparasitic C=3f
xcp up upb dn dnb vtune ibias_cp en preset vmid gain1 gain0 vdd vss cp
xlpf vtune vss lpf
xw_vtune vtune vss cparasitic C=20f
xvtmon vtune vmid hi lo ibias_vtmon en vdd vss vtmon

* oscillator and divide-by-two
xvco vtune band4 band3 band2 band1 band0 tankp tankn ibias_vco vco_en vdd vss vco
xdiv2 tankp tankn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0 ibias_div2 vco_en vdd vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* mixer-load buffers
xbufi ip in lo_ip lo_in trim_duty_i3 trim_duty_i2 trim_duty_i1 trim_duty_i0 ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn trim_duty_q3 trim_duty_q2 trim_duty_q1 trim_duty_q0 ibias_bufq vdd vss cml_buf
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xw_loqp lo_qp vss cparasitic C=10f
xw_loqn lo_qn vss cparasitic C=10f

* feedback from I, matched dummy on Q
xfbcml ip in f2p f2n ibias_cmldiv fb_rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum fb_rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=5f
xw_f2n f2n vss cparasitic C=5f
xc2c f2p f2n f2cmos ibias_c2c vdd vss cml2cmos
* the dummy's outputs see the load of a cml2cmos input and the same wire
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f
xfbdiv f2cmos fb fb_rstb vdd vss fbdiv
xw_f2c f2cmos vss cparasitic C=5f
xw_fb fb vss cparasitic C=10f
xrefdiv ref clk en vdd vss refdiv
xw_ref ref vss cparasitic C=10f
xw_clk clk vss cparasitic C=20f

* i/q detector at the mixer load
xiqdet lo_ip lo_in lo_qp lo_qn swap sel1 sel0 clk iqout ibias_iqdet en vdd vss iqdet
.ends alcove
