* cap_8a_8b: capacitance of each top plate at 1 MHz, from its ac current with the other plate and BOT at ac ground
XDUT TA TB 0 cap_8a_8b
VTA TA 0 dc 0 ac 0
VTB TB 0 dc 0 ac 0

.control
let w = 2 * pi * 1e6
alter @VTA[acmag] = 1
ac lin 1 1e6 1e6
let c_a = abs(imag(i(VTA))) / const.w
alter @VTA[acmag] = 0
alter @VTB[acmag] = 1
ac lin 1 1e6 1e6
let c_b = abs(imag(i(VTB))) / const.w
let ratio_ab = ac1.c_a / ac2.c_b
let c_a_pf = 1e12 * ac1.c_a
let c_b_pf = 1e12 * ac2.c_b
echo "ratio_ab = $&ratio_ab"
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"
.endc
.end
