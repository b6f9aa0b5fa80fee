# Cascade section order and group-delay budget

The seventh-order cascade is the real pole and the three biquads of the equiripple-phase prototype (`study/prototype.py`), at a -3 dB frequency fc of 10 MHz. Each section passes its last state to the next in the log domain, so the state voltages inside the filter carry the signal at whatever gain the sections ahead of them give it. This study picks the section order from the state peaks, works out the group delay in closed form with its sensitivities, and splits the specification's 5% group-delay limit between the prototype, the corners, mismatch and the boost of the next issue.

We use the linearised state model. A biquad is two integrators with equal gains per integrator, s x1 = g1 (u - x2) and s x2 = g2 (x1 - x2), so g1 = w0 Q and g2 = w0/Q. Then x2/u is the low-pass and x1/u = g1 (s + g2)/D, which at w0 is exactly Q sqrt(Q^2 + 1). The real pole is s x = p (u - x). Every state has a DC gain of 1 over the section input.

| section | f0 / fc | Q |
|---|---|---|
| pole | 0.8615 | |
| low | 1.1475 | 0.6810 |
| middle | 1.7178 | 1.1142 |
| high | 2.3175 | 2.0233 |

## Section order

The peak of every state over the filter input is taken from 0 to 10 fc on a log grid of 1000 points a decade from 0.001 fc, with DC added. In the schematic's order (pole, low, middle, high) no state rises above its DC value by more than 0.16%. In the reverse order the high section sees the full input at its own w0, and its X1 reaches 4.57.

| section | node | peak, pole-low-middle-high | at f/fc | peak, high-middle-low-pole | at f/fc |
|---|---|---|---|---|---|
| pole | X | 1.0000 | 0 | 1.0000 | 0 |
| low | X1 | 1.0000 | 0 | 1.2723 | 1.161 |
| low | X2 | 1.0000 | 0 | 1.0964 | 0.826 |
| middle | X1 | 1.0000 | 0 | 2.9969 | 1.941 |
| middle | X2 | 1.0000 | 0 | 1.9198 | 1.746 |
| high | X1 | 1.0016 | 0.411 | 4.5719 | 2.291 |
| high | X2 | 1.0000 | 0 | 2.0880 | 2.173 |

The largest peak of each of the 24 orders is below. A largest peak of 1.0000 at DC means that no state of that order rises above its DC value anywhere.

| order | largest peak | node | at f/fc |
|---|---|---|---|
| pole, low, middle, high | 1.0016 | high X1 | 0.411 |
| pole, low, high, middle | 1.0000 | every node at DC | 0 |
| pole, middle, low, high | 1.0016 | high X1 | 0.411 |
| pole, middle, high, low | 1.5507 | high X1 | 1.702 |
| pole, high, low, middle | 1.6509 | high X1 | 2.158 |
| pole, high, middle, low | 1.6509 | high X1 | 2.158 |
| low, pole, middle, high | 1.0112 | low X1 | 0.443 |
| low, pole, high, middle | 1.0112 | low X1 | 0.443 |
| low, middle, pole, high | 1.1080 | middle X1 | 0.805 |
| low, middle, high, pole | 1.5114 | high X1 | 1.318 |
| low, high, pole, middle | 1.2427 | high X1 | 1.914 |
| low, high, middle, pole | 1.3125 | middle X1 | 1.202 |
| middle first, then any | 1.7067 | middle X1 | 1.545 |
| middle, high, then pole and low | 3.6710 | high X1 | 1.972 |
| high first, then any | 4.5719 | high X1 | 2.291 |

The least largest peak belongs to pole, low, high, middle, where every state stays at or below its DC value. The schematic's order is 0.16% above it, because the high section's X1 rises slightly near 0.41 fc. That difference is far below anything the swing of a node can see, so both orders keep every internal node within the swing of a unity-gain state, and the schematic's order can stay. The orders that fail are the ones that put a higher-Q section ahead of the lower ones. A biquad's X1 peaks near its own w0 at about Q sqrt(Q^2 + 1) over its input, and only the sections ahead of it, each a low-pass, can take that down. The pole and the low section attenuate far more at 2.3 fc, where the high section peaks, than in the passband, so the high section belongs behind them. For comparison, the middle section driven directly (Q 1.114, close to the proof section's 1.11) carries 1.71 on X1 near its w0, which is what every order starting with the middle section shows.

Only the first section has the input node's lag. In the schematic's order it lands ahead of the real pole, in series with every state. There it cannot move a Q, because the input E+ cell is outside every integrator loop, and it lowers the state peaks slightly since it is a low-pass. The cascade's fit of the pole section (`bench/cascade7_fit.py`) carries it in its delay term. On the proof section the input lag is 11.32 degrees at 31.38 MHz at tt (the study "Excess phase of the E+ cells"), which is a time constant of about 1.0 ns. Its cost in the group-delay row is in the input lag rows below.

## Group delay

Every pole -a + jb adds a/(a^2 + (w - b)^2) to the group delay, so the delay of the cascade is that sum over its seven poles. The deviation is the largest distance of the delay from its DC value between DC and twice the filter's own -3 dB frequency, as the group-delay row reads it, taken on 2001 points and refined around the largest. At fc = 10 MHz the DC delay is 50.550 ns and the largest deviation is -0.529% at 17.78 MHz.

The architecture gives 0.54%. That figure follows from the rounded table values (0.8615, 1.1475/0.681, 1.7178/1.114, 2.3175/2.023), which give -0.541%. The recomputed poles give 0.529%. The architecture's fall of 2.1% by 2.2 fc comes out at 2.04% here.

Each entry below is the signed largest deviation in % after one change, with the prototype at -0.529%.

| f0 moved | -2% | -1% | +1% | +2% |
|---|---|---|---|---|
| pole | -1.352 | -0.938 | +0.578 | +0.991 |
| low | -1.696 | -1.110 | +0.739 | +1.296 |
| middle | -1.304 | -0.871 | -1.014 | -1.554 |
| high | +3.304 | +1.733 | -1.836 | -3.191 |

| Q moved | -9% | -5% | -2% | +2% | +5% | +9% |
|---|---|---|---|---|---|---|
| low | -7.654 | -4.432 | -2.044 | +1.365 | +3.600 | +6.672 |
| middle | -5.680 | -3.353 | -1.644 | +1.067 | +2.691 | +4.906 |
| high | -2.538 | -1.345 | -0.650 | +0.733 | +1.613 | +2.774 |

| common change or added delay | deviation (%) | change (points) | fc / fc0 |
|---|---|---|---|
| every f0 +5% | -0.529 | +0.000 | 1.0500 |
| every Q -2% | -2.693 | +2.164 | 0.9608 |
| every Q +2% | +2.533 | +2.004 | 1.0400 |
| pure delay 1 ns | -0.519 | -0.010 | 1 |
| pure delay 2 ns | -0.509 | -0.020 | 1 |
| pure delay 5 ns | -0.481 | -0.048 | 1 |
| input lag 1 ns (a real pole at 1/1 ns) | -0.543 | +0.014 | 0.9973 |
| input lag 2 ns | -0.690 | +0.161 | 0.9892 |
| input lag 5 ns | -2.672 | +2.143 | 0.9396 |

Both statements of the architecture hold for the figure itself. A 2% low f0 on the high section gives 3.304% (2.78 points above the prototype), and a 9% high Q on the middle section gives 4.906% (4.38 points above it).

The row is most sensitive to the low section's Q, which at 0.681 shapes the whole passband delay (-2% costs 1.5 points), and to the high section's f0, which sits near the band edge (1% either way costs 1.2 to 1.3 points). Moving every f0 together costs nothing, because the row follows the filter's own fc. A pure delay raises the DC delay and leaves the ripple alone, so it lowers the share slightly. A first-order lag behaves the same way while its corner is far above 2 fc, but its own delay starts to droop inside the band at 5 ns (a corner of 32 MHz) and it costs 2.1 points there.

## Splitting the delay row

A share is the rise of the figure above the prototype's own. Shares do not add exactly, because the deviations have signs and the worst frequency moves, but each share says what one kind of error may cost on its own.

| share | points | reason |
|---|---|---|
| prototype | 0.6 | its own 0.529%, with room for the rounded values of the architecture (0.541%) |
| corners | 1.5 | deterministic, so the sections can be fitted in place at every corner |
| mismatch | 2.0 | the hardest share, and it cannot be fitted out |
| boost | 0.9 | for a boost structure with little cancellation |
| total | 5.0 | |

Against a first guess of 0.5, 2.0, 1.5 and 1.0, the prototype gets 0.1 more for its own 0.529%, taken from the boost, and half a point moves from the corners to mismatch. The corners move every section together through I_TUNE and the temperature, which costs nothing, so they only count through relative detuning and through the common Q shift of the excess phase. Mismatch, below, needs far more room than any other share.

The allowance is the largest change of one figure alone, in each direction, that stays inside a share (in %).

| figure | corners, low | corners, high | mismatch, low | mismatch, high | boost, low | boost, high |
|---|---|---|---|---|---|---|
| pole f0 | -3.61 | +4.67 | -4.78 | +5.98 | -2.18 | +3.11 |
| low f0 | -2.56 | +3.34 | -3.40 | +4.27 | -1.55 | +2.24 |
| low Q | -1.98 | +2.91 | -2.61 | +3.58 | -1.22 | +2.09 |
| middle f0 | -3.42 | +2.89 | -4.30 | +3.83 | -2.26 | +1.77 |
| middle Q | -2.68 | +3.79 | -3.56 | +4.70 | -1.62 | +2.68 |
| high f0 | -1.19 | +1.14 | -1.51 | +1.51 | -0.81 | +0.69 |
| high Q | -7.29 | +6.42 | -8.97 | +8.15 | -5.28 | +4.37 |
| every Q | -1.39 | +1.57 | -1.85 | +2.00 | -0.83 | +1.06 |

At the corners, design review R24's 2% MIM detuning of the high section against the low one does not fit. The corner share holds the high section's f0 within about 1.2% of the others, so the sections must keep similar MIM shares. The common Q also has to stay within -1.4% and +1.6%. The schematic section moved its Q by -1.8% from tt (1.023) to slow_cold (1.005), so the per-corner fit of R24 is needed as well.

The boost share is read the same way for the boost's own errors. Review R22 puts the naive boost at about 4% for a 2.5% weight error. Scaling that linearly, 0.9 points would allow a weight error of only 0.56%, so the structure must cancel far less than the naive one.

For mismatch the one-at-a-time allowance says too little, because every section moves at once and the row takes the worst of 20 samples. We draw every section's f0 and Q independently at a scale of the proof section's spread in the study "Q and THD under mismatch", which is a Q sigma of 3.33% (0.0341 on 1.0226) and an fc sigma of 1.68% (0.526 on 31.38 MHz) at 16 instances per Q-setting junction. Each seed gives 20 samples, and the scale that fits is found by bisection on the same draws. The kit's area spread falls as 1/sqrt(instances), so the instances column is 16 over the scale squared.

| seed | worst of 20 at the section's spread | scale for 2.0 points | instances per junction | scale for 4.4 points | instances per junction |
|---|---|---|---|---|---|
| 1 | 8.578% | 0.275 | 211 | 0.551 | 53 |
| 2 | 9.422% | 0.224 | 320 | 0.492 | 66 |
| 3 | 9.464% | 0.222 | 324 | 0.489 | 67 |
| 4 | 7.641% | 0.287 | 194 | 0.625 | 41 |

With sections matched like the proof section, the cascade's worst of 20 lands at 7.6% to 9.5%, well outside the limit. Within a 2.0 point share the spread must shrink to 0.22 to 0.29 of it (a Q sigma of 0.74% to 0.96%). That means about 200 to 320 instances per Q-setting junction, against 16 today, and even the whole row less the prototype (4.4 points) needs 41 to 67. Scaling instances does not reach the MOS part either. In the mismatch study the MOS sources and sinks alone give a Q sigma of 0.0104 (1.0%), already above the 0.74% to 0.96% that the share allows. So the group_delay_mismatch row will set the cascade's sizing, and it has to be settled against the area row before the sections are drawn. Note that this model takes the sections' errors as independent normal draws and leaves out corner and boost errors. The next step is a mismatch run of the cascade netlist.

## Runs

Every figure above comes from `python3 study/cascade.py order`, `python3 study/cascade.py delay` and `python3 study/cascade.py budget` (fc 10 MHz, seeds 1 to 4) at commit a352b1c. The script uses numpy only and no simulation. The section spread comes from the section's mismatch study and the input lag from its excess-phase study, and R22's boost figure is scaled here, not recomputed. `tests/cascade.test` checks the closed-form delay against the phase slope of the cascade's output, the X1 peak of one biquad against Q sqrt(Q^2 + 1), the order choice on two made-up cases, the printed figures and every missing or garbled input.
