# Excess phase of the E+ cells

This file is written by `python3 study/excess_phase.py` and must not be edited by hand. Every figure comes from ngspice runs of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/excess_phase/`) at nominal tuning with the corner header of the sign-off tool.

An E+ cell copies the voltage of its read node U, one V_BE up, onto the base of its E+ transistor through the level-shift diode Q_L. The base node is loaded by the drain of the 160/2 PMOS source, the collector-substrate junctions of Q_L and the base-collector junctions of every E+ transistor on it, and Q_L drives it with 1/g_m (about 2.6 kOhm at 10 uA). That pole delays the emitter current behind the ideal exponential. BX2P and BX2N carry two E+ groups each (the loop cell into integrator 1 and the damping cell of integrator 2), BINP to BX1N carry one.

We measure the delay with the section as drawn. The six U and X nodes are held at their operating point by voltage sources, an AC voltage is put on one read node (both sides in antiphase for X1, X2 and the input, X2P alone for the damping cell, whose emitter sits on X2N), and the emitter current of one E+ group is read through a zero-volt probe at the simulated fc. The ideal cell gives I_E/(n_F V_T) in phase with U, so the phase of the probe current is the excess phase and tau is that lag over omega. The gain column is the 100 kHz transconductance over I_E/(n_F V_T).

The node capacitance is the imaginary part of the admittance of X1P (X2P) under the antiphase drive, over omega at fc. It contains the MIM array, read separately through the probe on its top plate, and everything else on the node: the Q_L sink drain, the pair, the E+ emitters, Q_L and the base node it drives, and at X2 the antilog transistors. The Miller part of the pair is counted as in differential operation.

## Cells

| corner | fc (MHz) | cell | I_E (uA) | gain | lag at fc (deg) | tau (ns) |
|---|---|---|---|---|---|---|
| tt | 19.94 | reads X1 (base BX1P, one E+ group), writes X2P | 9.949 | 0.9910 | 1.96 | 0.273 |
| tt | 19.94 | reads X2 (base BX2P, two E+ groups), writes X1N | 9.888 | 0.9882 | 4.18 | 0.582 |
| tt | 19.94 | reads X2P driven alone (base BX2P), damping, writes X2N | 9.911 | 0.9896 | 3.33 | 0.464 |
| tt | 19.94 | reads INP (base BINP, one E+ group), writes X1P | 9.989 | 0.9910 | 1.96 | 0.273 |
| slow_cold | 17.86 | reads X1 (base BX1P, one E+ group), writes X2P | 8.977 | 0.9868 | 1.99 | 0.310 |
| slow_cold | 17.86 | reads X2 (base BX2P, two E+ groups), writes X1N | 8.869 | 0.9828 | 4.28 | 0.665 |
| slow_cold | 17.86 | reads X2P driven alone (base BX2P), damping, writes X2N | 8.913 | 0.9849 | 3.39 | 0.527 |
| slow_cold | 17.86 | reads INP (base BINP, one E+ group), writes X1P | 9.070 | 0.9866 | 2.00 | 0.311 |
| fast_hot | 22.05 | reads X1 (base BX1P, one E+ group), writes X2P | 11.958 | 0.9827 | 2.00 | 0.252 |
| fast_hot | 22.05 | reads X2 (base BX2P, two E+ groups), writes X1N | 11.923 | 0.9808 | 4.09 | 0.515 |
| fast_hot | 22.05 | reads X2P driven alone (base BX2P), damping, writes X2N | 11.934 | 0.9817 | 3.31 | 0.417 |
| fast_hot | 22.05 | reads INP (base BINP, one E+ group), writes X1P | 11.968 | 0.9827 | 2.00 | 0.252 |

## Node capacitance

| corner | C1 MIM (pF) | C1 parasitic (pF) | C1 total (pF) | C2 MIM (pF) | C2 parasitic (pF) | C2 total (pF) | C at INP (pF) |
|---|---|---|---|---|---|---|---|
| tt | 2.043 | 0.910 | 2.953 | 1.459 | 0.993 | 2.452 | 0.368 |
| slow_cold | 2.244 | 1.002 | 3.246 | 1.603 | 1.099 | 2.702 | 0.405 |
| fast_hot | 1.842 | 0.829 | 2.671 | 1.315 | 0.893 | 2.208 | 0.336 |

## Capacitor ratio

With tau_1 the delay of the cell that reads X1 and tau_2 that of the cells that read X2, 1/Q = sqrt(C1/C2) - omega_0 (tau_1 + tau_2) asks for C2/C1 = 1/(1/Q + omega_0 (tau_1 + tau_2))^2 for Q = 1.11. We take omega_0 from fc = I_B/(2 pi n_F V_T sqrt(C1 C2)) with the total capacitances, which keeps sqrt(C1 C2) as drawn. The drawn ratio is 15/21 units of MIM plus the parasitic capacitance. A corner whose formula Q with the drawn capacitors falls outside the Q row (0.999 to 1.221) is a miss.

| corner | fc simulated (MHz) | fc formula (MHz) | Q simulated | Q formula | omega_0 (tau_1 + tau_2) | C2/C1 required | C2/C1 drawn, total | C2/C1 drawn, MIM | check |
|---|---|---|---|---|---|---|---|---|---|
| tt | 19.94 | 22.46 | 1.109 | 1.024 | 0.1207 | 0.958 | 0.830 | 0.714 | ok |
| slow_cold | 17.86 | 20.41 | 1.101 | 1.030 | 0.1250 | 0.950 | 0.832 | 0.714 | ok |
| fast_hot | 22.05 | 24.89 | 1.110 | 1.021 | 0.1201 | 0.959 | 0.827 | 0.714 | ok |

## Input-side lag

The formula's fc is +12.7 to +14.2% off the simulated one. Most of the gap is on the input side, which the formula leaves out. The input node (C at INP against n_F V_T/I_B of the input diode) and the input E+ cell lag by the angle in the input lag column at fc, and the -90 degree point of the ac bench moves down by that angle over 2 Q (in radians), which gives the shifted column.

| corner | input lag (deg) | fc formula, shifted (MHz) |
|---|---|---|
| tt | 8.89 | 20.89 |
| slow_cold | 8.84 | 18.98 |
| fast_hot | 8.99 | 23.13 |

