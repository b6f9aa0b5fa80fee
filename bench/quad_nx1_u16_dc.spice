* quad_nx1_u16: collector currents of A to D at equal bias, emitters of A and C on VSS inside the cell
XDUT CA CB CC CD VB VB VB VB 0 0 0 quad_nx1_u16
VDD VDD 0 {vdd}
VB VB 0 0.68
VCA VDD CA 0
VCB VDD CB 0
VCC VDD CC 0
VCD VDD CD 0

.control
op
let ia = i(VCA)
let ib = i(VCB)
let ic = i(VCC)
let id = i(VCD)
let high = (ia + ib + abs(ia - ib)) / 2
let high = (high + ic + abs(high - ic)) / 2
let high = (high + id + abs(high - id)) / 2
let low = (ia + ib - abs(ia - ib)) / 2
let low = (low + ic - abs(low - ic)) / 2
let low = (low + id - abs(low - id)) / 2
let spread = 100 * (high - low) / ((ia + ib + ic + id) / 4)
let ic_ua = 1e6 * (ia + ib + ic + id) / 4
echo "spread_pct = $&spread"
echo "ic_ua = $&ic_ua"
.endc
.end
