coil model, differential L and Q
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/cells/coil.spice
.param vdd=1.2
.options method=trap

vct ct 0 {vdd}
iin b a dc 0 ac 1
xcoil a b ct 0 coil

.control
ac lin 1 7.68g 7.68g
let z = v(a) - v(b)
let coil_l_nh = imag(z) / (2 * pi * 7.68e9) * 1e9
let coil_q = imag(z) / real(z)
echo "coil_l_nh = $&coil_l_nh"
echo "coil_q = $&coil_q"
.endc
.end
