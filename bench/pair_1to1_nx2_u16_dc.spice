* pair_1to1_nx2_u16: current ratio of sides P and N with collectors and bases at one voltage
XDUT CP CN 0 pair_1to1_nx2_u16
VCP CP 0 0.68
VCN CN 0 0.68

.control
op
let ratio = i(VCP) / i(VCN)
let ic_ua = -1e6 * i(VCN)
echo "ratio = $&ratio"
echo "ic_ua = $&ic_ua"
.endc
.end
