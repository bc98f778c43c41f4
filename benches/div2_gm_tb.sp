div2 regeneration testbench: g_m,56 R_on,14 of both latches at the running divider's balanced point, trim_iq 0, 32 and 63
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/bias.spice
.include build/cells/div2_latch.spice
.include build/cells/div2_bias.spice
.include build/cells/div2_inv.spice
.include build/cells/cml_buf.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include blocks/div2.spice
.include blocks/cml_div2.spice

.param vdd=1.2
.param fin=7.68e9
.param amp=0.465
.param rtank=145
.param vcm=0.70
.param code_iq=32
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
ven_src en_src 0 {vdd}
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

* the clock of div2_kick_tb: full swing through the coil's loss resistance per side
vckp srcp 0 sin({vcm} {amp} {fin} 0 0 0)
vckn srcn 0 sin({vcm} {amp} {fin} 0 0 180)
rckp srcp ckp {rtank}
rckn srcn ckn {rtank}

* trim_iq from code_iq, duty codes at their centre (16)
vt_iq5 s_iq5 0 {vdd*(floor(code_iq/32)%2)}
vt_iq4 s_iq4 0 {vdd*(floor(code_iq/16)%2)}
vt_iq3 s_iq3 0 {vdd*(floor(code_iq/8)%2)}
vt_iq2 s_iq2 0 {vdd*(floor(code_iq/4)%2)}
vt_iq1 s_iq1 0 {vdd*(floor(code_iq/2)%2)}
vt_iq0 s_iq0 0 {vdd*(code_iq%2)}
rt_iq5 s_iq5 trim_iq5 1k
rt_iq4 s_iq4 trim_iq4 1k
rt_iq3 s_iq3 trim_iq3 1k
rt_iq2 s_iq2 trim_iq2 1k
rt_iq1 s_iq1 trim_iq1 1k
rt_iq0 s_iq0 trim_iq0 1k
vhigh high 0 {vdd}
rhigh high code_high 1k
rlow vss code_low 1k

xdut ckp ckn ip in qp qn trim_iq5 trim_iq4 trim_iq3 trim_iq2 trim_iq1 trim_iq0
+ code_high code_low code_low code_low code_low
+ code_high code_low code_low code_low code_low ibias_div2 en vdd vss div2
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
xw_qp qp vss cparasitic C=5f
xw_qn qn vss cparasitic C=5f

* The ties hold each latch on its balanced trajectory with the clock running.
* By symmetry that trajectory carries no current through them, so it is the
* one that the free divider leaves only by regeneration.
vtie_i ip in 0
vtie_q qp qn 0

* the loads of div2_kick_tb
xbufi ip in lo_ip lo_in ibias_bufi vdd vss cml_buf
xbufq qp qn lo_qp lo_qn ibias_bufq vdd vss cml_buf
xmix_ip lo_ip vss cap_cmim w=10u l=10u
xmix_in lo_in vss cap_cmim w=10u l=10u
xmix_qp lo_qp vss cap_cmim w=10u l=10u
xmix_qn lo_qn vss cap_cmim w=10u l=10u
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xw_loqp lo_qp vss cparasitic C=10f
xw_loqn lo_qn vss cparasitic C=10f
rrst vss rst 1k
xfbcml ip in f2p f2n ibias_cmldiv rst vdd vss cml_div2
xdumcml qp qn d2p d2n ibias_cmldum rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=9f
xw_f2n f2n vss cparasitic C=9f
xw_d2p d2p vss cparasitic C=9f
xw_d2n d2n vss cparasitic C=9f

.control
set num_threads=1
let tstep = 1 / (50 * 7.68e9)
let tstop = 2e-9
* the last two output periods
let tfrom = tstop - 4 / 7.68e9
let product_min = 100
let incremental_min = 100
let failed = 0
let case = 0

while case < 3
  if case = 0
    alterparam code_iq = 32
  end
  if case = 1
    alterparam code_iq = 0
  end
  if case = 2
    alterparam code_iq = 63
  end
  reset
  save vdd ip qp ckp ckn i(vtie_i) i(vtie_q)
  save @n.xdut.xmaster.xm5.nsg13_lv_nmos[gm] @n.xdut.xmaster.xm1.nsg13_lv_pmos[gds] @n.xdut.xmaster.xm1.nsg13_lv_pmos[ids]
  save @n.xdut.xslave.xm5.nsg13_lv_nmos[gm] @n.xdut.xslave.xm1.nsg13_lv_pmos[gds] @n.xdut.xslave.xm1.nsg13_lv_pmos[ids]
  tran $&tstep $&tstop 0 $&tstep

  * The master latches while ckn is above ckp, the slave in the other half.
  * g_m,56 is the mean of g_m of M5 over the latch's latching half. R_on,14
  * is the mean V_SD of M1 over that half divided by its mean current, as the
  * on-resistance of the large-signal method. 1/g_ds of M1 over the same half
  * reads about three times higher and is printed beside it.
  let latch_m = v(ckn) gt v(ckp)
  let latch_s = v(ckp) gt v(ckn)
  let gm_m = @n.xdut.xmaster.xm5.nsg13_lv_nmos[gm] * latch_m
  let gm_s = @n.xdut.xslave.xm5.nsg13_lv_nmos[gm] * latch_s
  let gds_m = @n.xdut.xmaster.xm1.nsg13_lv_pmos[gds] * latch_m
  let gds_s = @n.xdut.xslave.xm1.nsg13_lv_pmos[gds] * latch_s
  let vsd_m = (v(vdd) - v(ip)) * latch_m
  let vsd_s = (v(vdd) - v(qp)) * latch_s
  let ids_m = abs(@n.xdut.xmaster.xm1.nsg13_lv_pmos[ids]) * latch_m
  let ids_s = abs(@n.xdut.xslave.xm1.nsg13_lv_pmos[ids]) * latch_s
  let tie = abs(i(vtie_i)) + abs(i(vtie_q))
  let t_m = -1
  let t_s = -1
  let qgm_m = -1
  let qgm_s = -1
  let qgds_m = -1
  let qgds_s = -1
  let qvsd_m = -1
  let qvsd_s = -1
  let qids_m = -1
  let qids_s = -1
  let level_i = -1
  let level_q = -1
  let tie_max = -1
  meas tran t_m integ latch_m from=$&tfrom to=$&tstop
  meas tran t_s integ latch_s from=$&tfrom to=$&tstop
  meas tran qgm_m integ gm_m from=$&tfrom to=$&tstop
  meas tran qgm_s integ gm_s from=$&tfrom to=$&tstop
  meas tran qgds_m integ gds_m from=$&tfrom to=$&tstop
  meas tran qgds_s integ gds_s from=$&tfrom to=$&tstop
  meas tran qvsd_m integ vsd_m from=$&tfrom to=$&tstop
  meas tran qvsd_s integ vsd_s from=$&tfrom to=$&tstop
  meas tran qids_m integ ids_m from=$&tfrom to=$&tstop
  meas tran qids_s integ ids_s from=$&tfrom to=$&tstop
  meas tran level_i avg v(ip) from=$&tfrom to=$&tstop
  meas tran level_q avg v(qp) from=$&tfrom to=$&tstop
  meas tran tie_max max tie from=$&tfrom to=$&tstop

  let lost = (t_m <= 0) | (t_s <= 0) | (qgm_m <= 0) | (qgm_s <= 0) | (qgds_m <= 0) | (qgds_s <= 0)
  let lost = lost | (qvsd_m <= 0) | (qvsd_s <= 0) | (qids_m <= 0) | (qids_s <= 0) | (level_i <= 0) | (level_q <= 0) | (tie_max < 0)
  if lost
    echo "case $&case: a measurement failed"
    let failed = failed + 1
    let product_min = 0
    let incremental_min = 0
  else
    let gm56_m = qgm_m / t_m
    let gm56_s = qgm_s / t_s
    let ron14_m = qvsd_m / qids_m
    let ron14_s = qvsd_s / qids_s
    let product_m = gm56_m * ron14_m
    let product_s = gm56_s * ron14_s
    let incremental_m = qgm_m / qgds_m
    let incremental_s = qgm_s / qgds_s
    if product_m < product_min
      let product_min = product_m
    end
    if product_s < product_min
      let product_min = product_s
    end
    if incremental_m < incremental_min
      let incremental_min = incremental_m
    end
    if incremental_s < incremental_min
      let incremental_min = incremental_s
    end
    if case = 0
      let level_mv = 500 * (level_i + level_q)
      let tie_ua = 1e6 * tie_max
      let gm56_ms = 1000 * gm56_m
      let ron14_ohm = ron14_m
      let ron14_incremental_ohm = t_m / qgds_m
      echo "balanced_level_mv = $&level_mv"
      echo "tie_current_ua = $&tie_ua"
      echo "gm56_ms_code32 = $&gm56_ms"
      echo "ron14_ohm_code32 = $&ron14_ohm"
      echo "ron14_incremental_ohm_code32 = $&ron14_incremental_ohm"
      echo "gm56_ron14_master_code32 = $&product_m"
      echo "gm56_ron14_slave_code32 = $&product_s"
    end
    if case = 1
      echo "gm56_ron14_master_code0 = $&product_m"
      echo "gm56_ron14_slave_code0 = $&product_s"
    end
    if case = 2
      echo "gm56_ron14_master_code63 = $&product_m"
      echo "gm56_ron14_slave_code63 = $&product_s"
    end
  end
  let case = case + 1
end
echo "gm56_over_gds14_min = $&incremental_min"
echo "gm56_ron14_min = $&product_min"
echo "failed_checks = $&failed"
.endc
.end
