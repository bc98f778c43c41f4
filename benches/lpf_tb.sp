lpf testbench: element values, zero and pole from the admittance at vtune
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/lpf.spice

.param vdd=1.2

vss vss 0 0
vin vtune 0 dc {vdd/2} ac 1
xlpf vtune vss lpf

* the oscillator varactor pair as it hangs on vtune, gates held at their bias
vref vref 0 {0.9*vdd}
xvar1 vtune vref vtune vss sg13_lv_nmos w=1u l=0.2u ng=1 m=46 rfmode=1
xvar2 vtune vref vtune vss sg13_lv_nmos w=1u l=0.2u ng=1 m=46 rfmode=1
* pump output switches, monitor gates and wiring, estimated
xcest vtune vss cparasitic C=55f

.control
ac dec 50 1k 10g
let y = -i(vin)
let g = real(y)
let b = imag(y)
let w = 2*pi*frequency
let cap = b/w
* a failed meas leaves the sentinel in place
let g_high = -1
let c_low = -1
let c_high = -1
let f_zero = -1
meas ac g_high find g at=100meg
meas ac c_low find cap at=1k
meas ac c_high find cap at=100meg
let failed = 0
if g_high < 0 | c_low < 0 | c_high < 0
  echo element measurement failed
  let failed = 1
end
let r_kohm = 1e-3/g_high
let c2_pf = c_high*1e12
let c1_pf = (c_low - c_high)*1e12
* the real part of the admittance reaches half its high-frequency value at the zero
let half = g_high/2
meas ac f_zero when g=half
if f_zero < 0
  echo zero measurement failed
  let failed = failed + 1
end
let zero_khz = f_zero*1e-3
let pole_mhz = f_zero*(c1_pf + c2_pf)/c2_pf*1e-6
let zero_calc_khz = 1e-3/(2*pi*r_kohm*1e3*c1_pf*1e-12)
echo r_kohm = $&r_kohm
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo zero_khz = $&zero_khz
echo zero_calc_khz = $&zero_calc_khz
echo pole_mhz = $&pole_mhz
echo failed_checks = $&failed
.endc
.end
