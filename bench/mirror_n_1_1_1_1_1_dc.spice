* mirror_n_1_1_1_1_1: output currents over the reference current, every drain at the reference's voltage
XDUT REF OUT1 OUT2 OUT3 OUT4 0 0 mirror_n_1_1_1_1_1
VDD VDD 0 {vdd}
IREF VDD REF 10u
EO1 O1 0 REF 0 1
VO1 O1 OUT1 0
EO2 O2 0 REF 0 1
VO2 O2 OUT2 0
EO3 O3 0 REF 0 1
VO3 O3 OUT3 0
EO4 O4 0 REF 0 1
VO4 O4 OUT4 0

.control
op
let error = 0
let least = 10
let most = 0
let ratio = i(VO1) / 10u
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let least = (least + ratio - abs(least - ratio)) / 2
let most = (most + ratio + abs(most - ratio)) / 2
let ratio = i(VO2) / 10u
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let least = (least + ratio - abs(least - ratio)) / 2
let most = (most + ratio + abs(most - ratio)) / 2
let ratio = i(VO3) / 10u
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let least = (least + ratio - abs(least - ratio)) / 2
let most = (most + ratio + abs(most - ratio)) / 2
let ratio = i(VO4) / 10u
let error = (error + abs(ratio - 1) + abs(error - abs(ratio - 1))) / 2
let least = (least + ratio - abs(least - ratio)) / 2
let most = (most + ratio + abs(most - ratio)) / 2
let error_pct = 100 * error
let vgs = v(REF)
echo "error_pct = $&error_pct"
echo "ratio_low = $&least"
echo "ratio_high = $&most"
echo "vgs = $&vgs"
.endc
.end
