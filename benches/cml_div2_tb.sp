cml_div2 testbench: 3.84 GHz in, reset held then released
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/cml_clkin.spice
.include build/cells/cml_latch.spice
.include build/cells/cml2cmos.spice
.include blocks/cml_div2.spice

.param vdd=1.2
.param period=260.4167p
.param edge=30p
.param incm=0.7
.param inswing=0.5
.param release=3n
.options method=trap
.csparam period={period}
.csparam release={release}

vdd vdd 0 {vdd}
vddload vddload 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
ibiasload vddload ibiasload 20u

* divide-by-two I output, 150 ohm source
vckp srcp 0 pulse({incm-inswing/2} {incm+inswing/2} 0 {edge} {edge} {period/2-edge} {period})
vckn srcn 0 pulse({incm+inswing/2} {incm-inswing/2} 0 {edge} {edge} {period/2-edge} {period})
rsp srcp ckp 150
rsn srcn ckn 150

* reset from logic, 1 kohm source
vrst rstsrc 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rstsrc rst 1k

xdut ckp ckn outp outn ibias rst vdd vss cml_div2
xload outp outn out ibiasload vddload vss cml2cmos

.control
tran 0.5p 10n 0 0.5p
let vout = v(outp) - v(outn)
let hold_start = release - 1n
let start = release + 3n
let stop = 10n

meas tran held_max max vout from=$&hold_start to=$&release
meas tran held_min min vout from=$&hold_start to=$&release
meas tran first_edge when vout=0 rise=1 td=$&release
meas tran cycles trig vout val=0 td=$&start rise=1 targ vout val=0 td=$&start rise=6
meas tran high max v(outp) from=$&start to=$&stop
meas tran low min v(outp) from=$&start to=$&stop
meas tran supply avg i(vdd) from=$&start to=$&stop

let fout_mhz = 5 / cycles / 1e6
let swing_mv = 1000 * (high - low)
let current_ma = -1000 * supply
let reset_max_mv = 1000 * held_max
let reset_min_mv = 1000 * held_min
let release_to_edge_ps = 1e12 * (first_edge - release)
print fout_mhz swing_mv current_ma reset_max_mv reset_min_mv release_to_edge_ps
.endc
.end
