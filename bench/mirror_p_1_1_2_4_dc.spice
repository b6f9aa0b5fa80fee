* mirror_p_1_1_2_4: output currents over their nominal share of the reference current, every drain at the reference's voltage
XDUT REF OUT1 OUT2 OUT3 VDD VDD 0 mirror_p_1_1_2_4
VDD VDD 0 {vdd}
IREF REF 0 10u
EO1 O1 0 REF 0 1
VO1 O1 OUT1 0
EO2 O2 0 REF 0 1
VO2 O2 OUT2 0
EO3 O3 0 REF 0 1
VO3 O3 OUT3 0

.control
op
let error = 0
let ratio = -i(VO1) / (1 * 10u)
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let ratio = -i(VO2) / (2 * 10u)
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let ratio = -i(VO3) / (4 * 10u)
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let error_pct = 100 * error
let out3_ua = -1e6 * i(VO3)
let vgs = v(VDD) - v(REF)
echo "error_pct = $&error_pct"
echo "out3_ua = $&out3_ua"
echo "vgs = $&vgs"
.endc
.end
