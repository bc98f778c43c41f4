feedback divider release: CML divider running free, TSPC stages released by a kit flip-flop on the reference, release phase walked across one TSPC input period
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include build/cells/cml_buf.spice
.include build/cells/tspc_div2.spice
.include blocks/cml_div2.spice
.include blocks/fbdiv.spice

.param vdd=1.2
.param period=260.4167p
* I of the divide-by-two behind R_on,23 of its loads, picked by the supply as in cml_div2_tb
.param inswing={vdd < 1.17 ? 0.375 : (vdd > 1.23 ? 0.529 : 0.541)}
.param incm={vdd < 1.17 ? 0.850 : (vdd > 1.23 ? 1.004 : 0.854)}
.param rsource={vdd < 1.17 ? 377 : (vdd > 1.23 ? 179 : 266)}
* The reference runs slow by period/releases, so each release, two reference cycles after the last,
* meets the TSPC input 2*period/releases later in its cycle and the releases span one input period.
.param releases=16
.param tref={16 * period + period / releases}
.param edge=50p
.param first={1.5 * tref}
.param clear={first + 2.55 * tref}
.options method=trap
.csparam period={period}
.csparam tref={tref}
.csparam releases={releases}
.csparam first={first}

vdd vdd 0 {vdd}
vss vss 0 0
* the bias block, the buffer and the logic have their own supplies
vddbias vddbias 0 {vdd}
vddload vddload 0 {vdd}

* bias block, the outputs of the other blocks into their own diodes
ren en vddbias 1k
xbias en ibias_cp ibias_vtmon ibias_vco ibias_div2 ibias_bufi ibias_bufq ibias_cmldiv ibias_cmldum ibias_c2c ibias_iqdet vmid vddbias vss bias
xw_bcd ibias_cmldiv vss cparasitic C=15f
xw_bc2 ibias_c2c vss cparasitic C=15f
xw_bbi ibias_bufi vss cparasitic C=15f
xd_cp ibias_cp ibias_cp vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xd_vtmon ibias_vtmon ibias_vtmon vss vss sg13_lv_nmos w=2u l=1u
xd_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=1u l=0.26u
xd_div2 ibias_div2 ibias_div2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd_bufq ibias_bufq ibias_bufq vss vss sg13_lv_nmos w=1u l=0.13u
xd_cmldum ibias_cmldum ibias_cmldum vss vss sg13_lv_nmos w=1u l=0.13u
xd_iqdet ibias_iqdet ibias_iqdet vss vss sg13_lv_nmos w=2u l=0.5u ng=2

* divide-by-two I output with the I buffer and its mixer load; the Q dummy sits on Q
vckp srcp 0 sin({incm} {inswing/2} {1/period} 0 0 0)
vckn srcn 0 sin({incm} {inswing/2} {1/period} 0 0 180)
rsp srcp ip {rsource}
rsn srcn in {rsource}
xw_ip ip vss cparasitic C=5f
xw_in in vss cparasitic C=5f
rduty_high vddload duty_high 1k
rduty_low vss duty_low 1k
xbufi ip in lo_ip lo_in duty_high duty_low duty_low duty_low ibias_bufi vddload vss cml_buf
xw_loip lo_ip vss cparasitic C=10f
xw_loin lo_in vss cparasitic C=10f
xmixp lo_ip vss cap_cmim w=10u l=10u
xmixn lo_in vss cap_cmim w=10u l=10u

* feedback chain as placed in alcove, the CML divider never reset
rfbrst fb_rst vss 1k
xfbcml ip in f2p f2n ibias_cmldiv fb_rst vdd vss cml_div2
xw_f2p f2p vss cparasitic C=5f
xw_f2n f2n vss cparasitic C=5f
xc2c f2p f2n f2cmos ibias_c2c vdd vss cml2cmos
xw_f2c f2cmos vss cparasitic C=5f
xfbdiv f2cmos fb fb_rstb vdd vss fbdiv
xw_fb fb vss cparasitic C=10f

* the detector's fb flip-flop, held in reset as in band search, and the band counter's clock root (estimated as one buffer)
xdetector detector_q detector_qn fb vddload vss vddload vss sg13g2_dfrbp_1
xcounter counter_clock fb vddload vss sg13g2_buf_1

* reference through a kit inverter, rising near tref/2 + n*tref
vrefsrc refsrc 0 pulse(0 {vdd} 0 {edge} {edge} {tref/2-edge} {tref})
xrefbuf ref refsrc vddload vss sg13g2_inv_1
xw_ref ref vss cparasitic C=10f

* Release flip-flop with D high. An asynchronous clear 0.45 reference cycles before each release
* holds the TSPC stages for about 1.9 ns. The first release lasts three cycles to show two regular edges.
vclear clearsrc 0 pwl(0 0 {first-0.4*tref} 0 {first-0.4*tref+edge} {vdd}
+ {clear} {vdd} {clear+edge} 0 {clear+0.25*tref} 0 {clear+0.25*tref+edge} {vdd} {clear+2*tref} {vdd}) r={clear}
rclear clearsrc clearb 1k
xrelease fb_rstb release_n ref vddload clearb vddload vss sg13g2_dfrbp_1

.control
set num_threads=1
let last = first + (2 * releases - 1) * tref
let stop = last + 1.7 * tref
tran 20p $&stop 0 20p

let mid = v(vdd)[0] / 2
let tfb = 16 * period
let half_fb = tfb / 2
let early_min = 1
let early_max = -1
let latency_min = 1
let latency_max = -1
let rstb_min = 1
let rstb_max = -1
let delay_min = 1
let delay_max = -1
let missing = 0
let late = 0
let first_period = 0

* each release: the reference edge at the flip-flop, fb_rstb rising, the early edge and the first regular edge
let i = 0
while i lt releases
  let nominal = first + (2 * i + 1) * tref
  if i eq 0
    let nominal = first
  end
  let window = nominal - 0.25 * tref
  meas tran ref_edge when v(ref)=$&mid rise=1 td=$&window
  meas tran rstb_edge when v(fb_rstb)=$&mid rise=1 td=$&ref_edge
  meas tran rstb_fall when v(fb_rstb)=$&mid fall=1 td=$&rstb_edge
  meas tran fb_one when v(fb)=$&mid rise=1 td=$&ref_edge
  meas tran fb_two when v(fb)=$&mid rise=2 td=$&ref_edge
  meas tran cmos_rise when v(f2cmos)=$&mid rise=1 td=$&ref_edge
  let early = fb_one - ref_edge
  let regular = fb_two
  if early gt half_fb
    let missing = missing + 1
    let regular = fb_one
  end
  if regular gt rstb_fall
    let late = late + 1
  end
  if i eq 0
    meas tran fb_three when v(fb)=$&mid rise=3 td=$&ref_edge
    let first_period = fb_three - fb_two
  end
  let latency = regular - ref_edge - tfb
  let rstb_latency = regular - rstb_edge - tfb
  let delay = rstb_edge - ref_edge
  if early lt early_min
    let early_min = early
  end
  if early gt early_max
    let early_max = early
  end
  if latency lt latency_min
    let latency_min = latency
  end
  if latency gt latency_max
    let latency_max = latency
  end
  if rstb_latency lt rstb_min
    let rstb_min = rstb_latency
  end
  if rstb_latency gt rstb_max
    let rstb_max = rstb_latency
  end
  if delay lt delay_min
    let delay_min = delay
  end
  if delay gt delay_max
    let delay_max = delay
  end
  let early_ps = 1e12 * early
  let latency_ps = 1e12 * latency
  let phase_ps = 1e12 * (cmos_rise - ref_edge)
  echo release $&i early edge $&early_ps ps latency $&latency_ps ps next TSPC clock $&phase_ps ps
  let i = i + 1
end

let early_edge_min_ps = 1e12 * early_min
let early_edge_max_ps = 1e12 * early_max
let latency_min_ps = 1e12 * latency_min
let latency_max_ps = 1e12 * latency_max
let rstb_latency_min_ps = 1e12 * rstb_min
let rstb_latency_max_ps = 1e12 * rstb_max
let release_delay_min_ps = 1e12 * delay_min
let release_delay_max_ps = 1e12 * delay_max
let first_period_ps = 1e12 * first_period
let early_edge_missing = missing
let late_releases = late
print early_edge_min_ps early_edge_max_ps release_delay_min_ps release_delay_max_ps first_period_ps early_edge_missing late_releases

* a regular edge that came after the next clear belongs to no release, so the latency is withheld
if late eq 0
  print latency_min_ps latency_max_ps rstb_latency_min_ps rstb_latency_max_ps
else
  echo regular edge after the clear in $&late releases
end
.endc
.end
