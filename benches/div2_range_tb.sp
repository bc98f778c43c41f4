div2 range testbench: division at 6.6 GHz and 8.9 GHz input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/div2_latch.spice
.include build/cells/div2_bias.spice
.include build/cells/div2_inv.spice
.include blocks/div2.spice

.param vdd=1.2
.param fin=6.6e9
.param amp=0.45
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
ven en 0 {vdd}

* oscillator drive, 50 ohm per side stands for the tank
vckp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vckn srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
rckp srcp ckp 50
rckn srcn ckn 50

* centre codes: trim_iq 100000, trim_duty 10000
vhigh high 0 {vdd}
rhigh high code_high 1k
rlow vss code_low 1k

xdut ckp ckn ip in qp qn code_high code_low code_low code_low code_low code_low
+ code_high code_low code_low code_low code_low
+ code_high code_low code_low code_low code_low ibias en vdd vss div2

* estimated 30 fF next-stage input and 5 fF wire on every output
xload_ip ip vss cap_cmim w=4.42u l=4.42u
xload_in in vss cap_cmim w=4.42u l=4.42u
xload_qp qp vss cap_cmim w=4.42u l=4.42u
xload_qn qn vss cap_cmim w=4.42u l=4.42u
xwire_ip ip vss cparasitic C=5f
xwire_in in vss cparasitic C=5f
xwire_qp qp vss cparasitic C=5f
xwire_qn qn vss cparasitic C=5f

.control
let failed = 0
let case = 0
while case < 2
  if case = 1
    alterparam fin = 8.9e9
    reset
  end
  tran 0.4p 8n 0 0.4p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let t1 = -1
  let t2 = -1
  let u1 = -1
  let u2 = -1
  let vmax = -1
  let vmin = -1
  meas tran t1 when vi=0 rise=1 td=6n
  meas tran t2 when vi=0 rise=5 td=6n
  meas tran u1 when vq=0 rise=1 td=6n
  meas tran u2 when vq=0 rise=5 td=6n
  meas tran vmax max v(ip) from=6n to=8n
  meas tran vmin min v(ip) from=6n to=8n
  if (t1 < 0) | (t2 < 0) | (u1 < 0) | (u2 < 0) | (vmin < 0)
    echo "case $&case: a measurement failed"
    let failed = failed + 1
  else
    * four periods of I and of Q must agree, or the output is not a clean half rate
    let fi = 4e-6 / (t2 - t1)
    let fq = 4e-6 / (u2 - u1)
    let swing = 1000 * (vmax - vmin)
    if case = 0
      echo "fout_low_mhz = $&fi"
      echo "fout_low_q_mhz = $&fq"
      echo "swing_low_mv = $&swing"
    else
      echo "fout_high_mhz = $&fi"
      echo "fout_high_q_mhz = $&fq"
      echo "swing_high_mv = $&swing"
    end
  end
  let case = case + 1
end
echo "failed_checks = $&failed"
.endc
.end
