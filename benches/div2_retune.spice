* Retune for fin held in the vector f, included inside .control after the trim codes are set.
* The AC run at the operating point gives the admittance of coil and divider across the tank,
* and ctune cancels its imaginary part, which leaves the tank's conductance tank_g. The
* divider's input capacitance per clock pin and the coil's susceptance seen from ckp (coil_b,
* for a start at full swing) come from the same run.
reset
ac lin 1 $&f $&f
let tank_y = 1 / (v(ckp) - v(ckn))
let tune_c = @ctune[capacitance] - imag(tank_y) / (2 * pi * f)
let tank_g = real(tank_y)
let cin_p_ff = 1e15 * imag(i(vpin_p) / v(ckp)) / (2 * pi * f)
let cin_n_ff = 1e15 * imag(i(vpin_n) / v(ckn)) / (2 * pi * f)
let coil_b = imag(i(vcoil) / v(ckp))
alterparam ctune = $&tune_c
reset
