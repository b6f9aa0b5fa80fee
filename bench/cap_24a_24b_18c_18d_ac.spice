* cap_24a_24b_18c_18d: capacitance of each top plate at 1 MHz, from its ac current with the other plates and BOT at ac ground
XDUT TA TB TC TD 0 cap_24a_24b_18c_18d
VTA TA 0 dc 0 ac 0
VTB TB 0 dc 0 ac 0
VTC TC 0 dc 0 ac 0
VTD TD 0 dc 0 ac 0

.control
let w = 2 * pi * 1e6
alter @VTA[acmag] = 1
ac lin 1 1e6 1e6
let c_a = abs(imag(i(VTA))) / const.w
alter @VTA[acmag] = 0
alter @VTB[acmag] = 1
ac lin 1 1e6 1e6
let c_b = abs(imag(i(VTB))) / const.w
alter @VTB[acmag] = 0
alter @VTC[acmag] = 1
ac lin 1 1e6 1e6
let c_c = abs(imag(i(VTC))) / const.w
alter @VTC[acmag] = 0
alter @VTD[acmag] = 1
ac lin 1 1e6 1e6
let c_d = abs(imag(i(VTD))) / const.w
let ratio_ab = ac1.c_a / ac2.c_b
let ratio_cd = ac3.c_c / ac4.c_d
let ratio_ac = ac1.c_a / ac3.c_c
let c_a_pf = 1e12 * ac1.c_a
let c_b_pf = 1e12 * ac2.c_b
let c_c_pf = 1e12 * ac3.c_c
let c_d_pf = 1e12 * ac4.c_d
echo "ratio_ab = $&ratio_ab"
echo "ratio_cd = $&ratio_cd"
echo "ratio_ac = $&ratio_ac"
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"
echo "c_c_pf = $&c_c_pf"
echo "c_d_pf = $&c_d_pf"
.endc
.end
