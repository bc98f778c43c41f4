* Norton tank for the divide-by-two's benches. The deck holds the centre tap vcm_tap at the
* tank's common mode and drives the differential current {iamp} into ckp itself. ctune stands
* for the oscillator's varactor and bank, and div2_retune.spice sets it for each frequency.
.param ctune=0.7p
.param iamp=3m
xcoil coil_p ckn vcm_tap vss coil
vcoil ckp coil_p 0
ctune ckp ckn {ctune}
iac ckn ckp dc 0 ac 1

* zero-volt ammeters between the tank and the divider's clock pins
vpin_p ckp ck_dut_p 0
vpin_n ckn ck_dut_n 0

* This block runs before the deck's own and sets iamp at the deck's default codes.
.control
set num_threads=1

* smallest tank swing of the vco bench (its swing_min_mv, here in V) at tt, ss and ff,
* signoff sim with the resized divider of commit 6c7f418
let swing_tt = 0.393
let swing_ss = 0.290
let swing_ff = 0.439

* The complementary oscillator's swing follows its supply, so the target is keyed on vdd.
let supply = @vdd[dc]
let swing_target = swing_tt
if supply < 1.17
  let swing_target = swing_ss
end
if supply > 1.23
  let swing_target = swing_ff
end

* carried from retune to retune, so made before any analysis
let f = 7.68e9
let tune_c = 0
let tank_g = 0
let coil_b = 0
let cin_p_ff = 0
let cin_n_ff = 0

* The drive is set once, at 7.68 GHz, and kept at every frequency as a real tank's current is.
.include benches/div2_retune.spice
let iamp = 2 * swing_target * tank_g
alterparam iamp = $&iamp
let target_mv = 1000 * swing_target
let tank_ohm = 1 / tank_g
echo "swing_target_mv = $&target_mv"
echo "tank_ohm = $&tank_ohm"
echo "cin_ckp_ff = $&cin_p_ff"
echo "cin_ckn_ff = $&cin_n_ff"

* vectors that the deck makes before its first analysis must outlive that analysis
setplot const
.endc
