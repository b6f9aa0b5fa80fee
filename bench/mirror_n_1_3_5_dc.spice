* mirror_n_1_3_5: output currents over their nominal share of the reference current, every drain at the reference's voltage
XDUT REF OUT1 OUT2 0 mirror_n_1_3_5
VDD VDD 0 {vdd}
IREF VDD REF 10u
EO1 O1 0 REF 0 1
VO1 O1 OUT1 0
EO2 O2 0 REF 0 1
VO2 O2 OUT2 0

.control
op
let error = 0
let ratio = i(VO1) / (3 * 10u)
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let ratio = i(VO2) / (5 * 10u)
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let error_pct = 100 * error
let out2_ua = 1e6 * i(VO2)
let vgs = v(REF)
echo "error_pct = $&error_pct"
echo "out2_ua = $&out2_ua"
echo "vgs = $&vgs"
.endc
.end
