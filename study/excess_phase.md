# Excess phase of the E+ cells

An E+ cell copies the voltage of its read node U, one V_BE up, onto the base of its E+ transistor through the level-shift diode Q_L. The base node is loaded by the drain of the 160/2 PMOS source, the collector-substrate junctions of Q_L and the base-collector junctions of every E+ transistor on it, and Q_L drives it with 1/g_m (about 2.6 kOhm at 10 uA). That pole delays the emitter current behind the ideal exponential. BX2P and BX2N carry two E+ groups each (the loop cell into integrator 1 and the damping cell of integrator 2), and the other base nodes carry one.

The E+ transistors do not all carry I_B. The areas of QD and the connection pair set the DC levels of U and X, so at rest the input E+ groups carry about a third of I_B and the loop groups from X2 more than I_B (I_E column below). We attribute most of the lag to the diffusion capacitance of the E+ transistors on the base node, which follows their current, so the input cell lags least and the cell on BX2P most.

We measure the delay on the section as drawn. The six U and X nodes are held at their operating point by voltage sources, an AC voltage is put on one read node (both sides in antiphase, or X2P alone for the damping cell, whose emitter sits on X2N), and the emitter current of one E+ group is read through a zero-volt probe at the simulated fc. The ideal cell gives I_E/(n_F V_T) in phase with U, so the phase of the probe current is the excess phase and tau is that lag over omega. The gain column is the 100 kHz transconductance over I_E/(n_F V_T). The node capacitance is the imaginary part of the admittance of X1P (X2P) under the antiphase drive over omega at fc. It holds the MIM array, read through the probe on its top plate, and the parasitic rest (sink drain, pair, E+ emitters, Q_L and its base node, and at X2 the antilog transistors).

This file is written by `python3 study/excess_phase.py` from ngspice runs of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/excess_phase/`) at nominal tuning with the corner header of the sign-off tool. In 4 of them (fast_hot/cell_x1, fast_hot/cell_x2, fast_hot/cell_x2p, fast_hot/cell_in) the HBT model reported a NaN in its temperature limiting function and ngspice met a singular matrix, then reached the operating point by gmin stepping and went on to print every figure.

## Cells

| corner | fc (MHz) | cell | I_E (uA) | gain | lag at fc (deg) | tau (ns) |
|---|---|---|---|---|---|---|
| tt | 31.38 | reads X1 (base BX1P, one E+ group), writes X2P | 8.287 | 0.9913 | 2.83 | 0.250 |
| tt | 31.38 | reads X2 (base BX2P, two E+ groups), writes X1N | 11.857 | 0.9874 | 6.80 | 0.602 |
| tt | 31.38 | reads X2P driven alone (base BX2P), damping, writes X2N | 9.901 | 0.9891 | 5.23 | 0.463 |
| tt | 31.38 | reads INP (base BINP, one E+ group), writes X1P | 3.270 | 0.9930 | 0.42 | 0.037 |
| slow_cold | 27.72 | reads X1 (base BX1P, one E+ group), writes X2P | 7.448 | 0.9823 | 2.95 | 0.295 |
| slow_cold | 27.72 | reads X2 (base BX2P, two E+ groups), writes X1N | 10.561 | 0.9740 | 7.06 | 0.708 |
| slow_cold | 27.72 | reads X2P driven alone (base BX2P), damping, writes X2N | 8.844 | 0.9763 | 5.42 | 0.543 |
| slow_cold | 27.72 | reads INP (base BINP, one E+ group), writes X1P | 2.984 | 0.9937 | 0.26 | 0.026 |
| fast_hot | 34.89 | reads X1 (base BX1P, one E+ group), writes X2P | 9.966 | 0.9830 | 2.93 | 0.233 |
| fast_hot | 34.89 | reads X2 (base BX2P, two E+ groups), writes X1N | 14.297 | 0.9804 | 6.66 | 0.531 |
| fast_hot | 34.89 | reads X2P driven alone (base BX2P), damping, writes X2N | 11.928 | 0.9815 | 5.21 | 0.415 |
| fast_hot | 34.89 | reads INP (base BINP, one E+ group), writes X1P | 3.919 | 0.9841 | 0.71 | 0.057 |

## Node capacitance

| corner | C1 MIM (pF) | C1 parasitic (pF) | C1 total (pF) | C2 MIM (pF) | C2 parasitic (pF) | C2 total (pF) | C at INP (pF) |
|---|---|---|---|---|---|---|---|
| tt | 1.459 | 0.584 | 2.043 | 0.486 | 0.796 | 1.282 | 0.371 |
| slow_cold | 1.603 | 0.648 | 2.251 | 0.534 | 0.887 | 1.422 | 0.420 |
| fast_hot | 1.315 | 0.531 | 1.847 | 0.438 | 0.707 | 1.146 | 0.324 |

## Capacitor ratio

With tau_1 the delay of the cell that reads X1 and tau_2 that of the cells that read X2, 1/Q = sqrt(C1/C2) - omega_0 (tau_1 + tau_2) asks for C2/C1 = 1/(1/Q + omega_0 (tau_1 + tau_2))^2 for Q = 1.11. We take omega_0 from fc = I_B/(2 pi n_F V_T sqrt(C1 C2)) with the total capacitances, which keeps sqrt(C1 C2) as drawn. The drawn ratio is 5/15 units of MIM plus the parasitic capacitance. A corner whose formula Q with the drawn capacitors falls outside the q row (0.999 to 1.221) is a miss.

| corner | fc simulated (MHz) | fc formula (MHz) | Q simulated | Q formula | omega_0 (tau_1 + tau_2) | C2/C1 asked | C2/C1 drawn, total | C2/C1 drawn, MIM | check |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.38 | 37.35 | 1.023 | 0.941 | 0.1999 | 0.825 | 0.627 | 0.333 | miss |
| slow_cold | 27.72 | 33.79 | 1.005 | 0.957 | 0.2130 | 0.806 | 0.632 | 0.333 | miss |
| fast_hot | 34.89 | 41.56 | 1.023 | 0.934 | 0.1995 | 0.826 | 0.620 | 0.333 | miss |

## Input-side lag

The formula's fc is +19.0 to +21.9% off the simulated one. Most of the gap is on the input side, which the formula leaves out. The input node (C at INP against n_F V_T/I_B of the input diode) and the input E+ cell lag by the input lag below at fc, and the -90 degree point of the ac bench moves down by that angle over 2 Q (in radians), which gives the shifted column.

| corner | input lag (deg) | fc formula, shifted (MHz) |
|---|---|---|
| tt | 11.32 | 33.74 |
| slow_cold | 11.16 | 30.51 |
| fast_hot | 11.31 | 37.55 |

