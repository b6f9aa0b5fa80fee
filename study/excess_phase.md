# Excess phase of the E+ cells

An E+ cell copies the voltage of its read node U, one V_BE up, onto the base of its E+ transistor through the level-shift diode Q_L. The base node is loaded by the drain of the 160/2 PMOS source, the collector-substrate junctions of Q_L and the base-collector junctions of every E+ transistor on it, and Q_L drives it with 1/g_m (about 3.1 kOhm at 8.6 uA). That pole delays the emitter current behind the ideal exponential. BX2P and BX2N carry two E+ groups each (the loop cell into integrator 1 and the damping cell of integrator 2), and the other base nodes carry one.

The E+ transistors do not all carry I_B. The areas of QD and the connection pair set the DC levels of U and X, so at rest the input E+ groups carry about a third of I_B and the loop groups from X2 more than I_B (I_E column below). We attribute most of the lag to the diffusion capacitance of the E+ transistors on the base node, which follows their current, so the input cell lags least and the cell on BX2P most.

We measure the delay on the section as drawn. The six U and X nodes are held at their operating point by voltage sources, an AC voltage is put on one read node (both sides in antiphase, or X2P alone for the damping cell, whose emitter sits on X2N), and the emitter current of one E+ group is read through a zero-volt probe at the simulated fc. The ideal cell gives I_E/(n_F V_T) in phase with U, so the phase of the probe current is the excess phase and tau is that lag over omega. The gain column is the 100 kHz transconductance over I_E/(n_F V_T). The node capacitance is the imaginary part of the admittance of X1P (X2P) under the antiphase drive over omega at fc. It holds the MIM array, read through the probe on its top plate, and the parasitic rest (sink drain, pair, E+ emitters, Q_L and its base node, and at X2 the antilog transistors).

This file is written by `python3 study/excess_phase.py` from ngspice runs of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/excess_phase/`) at nominal tuning with the corner header of the sign-off tool. In 4 of them (fast_hot/cell_x1, fast_hot/cell_x2, fast_hot/cell_x2p, fast_hot/cell_in) the HBT model reported a NaN in its temperature limiting function and ngspice met a singular matrix, then reached the operating point by gmin stepping and went on to print every figure.

## Cells

| corner | fc (MHz) | cell | I_E (uA) | gain | lag at fc (deg) | tau (ns) |
|---|---|---|---|---|---|---|
| tt | 30.39 | reads X1 (base BX1P, one E+ group), writes X2P | 6.767 | 0.9903 | 3.09 | 0.283 |
| tt | 30.39 | reads X2 (base BX2P, two E+ groups), writes X1N | 10.573 | 0.9861 | 7.71 | 0.705 |
| tt | 30.39 | reads X2P driven alone (base BX2P), damping, writes X2N | 8.447 | 0.9878 | 5.93 | 0.542 |
| tt | 30.39 | reads INP (base BINP, one E+ group), writes X1P | 1.499 | 0.9926 | -2.05 | -0.187 |
| slow_cold | 26.78 | reads X1 (base BX1P, one E+ group), writes X2P | 6.045 | 0.9817 | 2.92 | 0.303 |
| slow_cold | 26.78 | reads X2 (base BX2P, two E+ groups), writes X1N | 9.349 | 0.9731 | 7.67 | 0.795 |
| slow_cold | 26.78 | reads X2P driven alone (base BX2P), damping, writes X2N | 7.492 | 0.9754 | 5.80 | 0.602 |
| slow_cold | 26.78 | reads INP (base BINP, one E+ group), writes X1P | 1.361 | 0.9935 | -2.37 | -0.246 |
| fast_hot | 34.05 | reads X1 (base BX1P, one E+ group), writes X2P | 8.202 | 0.9828 | 3.24 | 0.264 |
| fast_hot | 34.05 | reads X2 (base BX2P, two E+ groups), writes X1N | 12.858 | 0.9800 | 7.58 | 0.619 |
| fast_hot | 34.05 | reads X2P driven alone (base BX2P), damping, writes X2N | 10.261 | 0.9812 | 5.93 | 0.483 |
| fast_hot | 34.05 | reads INP (base BINP, one E+ group), writes X1P | 1.806 | 0.9841 | -1.57 | -0.128 |

## Node capacitance

| corner | C1 MIM (pF) | C1 parasitic (pF) | C1 total (pF) | C2 MIM (pF) | C2 parasitic (pF) | C2 total (pF) | C at INP (pF) |
|---|---|---|---|---|---|---|---|
| tt | 1.388 | 0.402 | 1.790 | 0.555 | 0.622 | 1.178 | 0.348 |
| slow_cold | 1.525 | 0.438 | 1.963 | 0.610 | 0.696 | 1.306 | 0.391 |
| fast_hot | 1.252 | 0.367 | 1.619 | 0.501 | 0.550 | 1.051 | 0.304 |

## Capacitor ratio

With tau_1 the delay of the cell that reads X1 and tau_2 that of the cells that read X2, 1/Q = sqrt(C1/C2) - omega_0 (tau_1 + tau_2) asks for C2/C1 = 1/(1/Q + omega_0 (tau_1 + tau_2))^2 for Q = 1.11. We take omega_0 from fc = I_B/(2 pi n_F V_T sqrt(C1 C2)) with the total capacitances, which keeps sqrt(C1 C2) as drawn. The drawn ratio is 8/20 units of MIM plus the parasitic capacitance. A corner whose formula Q with the drawn capacitors falls outside the q row (0.999 to 1.221) is a miss.

| corner | fc simulated (MHz) | fc formula (MHz) | Q simulated | Q formula | omega_0 (tau_1 + tau_2) | C2/C1 asked | C2/C1 drawn, total | C2/C1 drawn, MIM | check |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30.39 | 35.80 | 1.041 | 0.989 | 0.2222 | 0.793 | 0.658 | 0.400 | miss |
| slow_cold | 26.78 | 32.46 | 1.018 | 0.998 | 0.2239 | 0.790 | 0.666 | 0.400 | miss |
| fast_hot | 34.05 | 39.85 | 1.047 | 0.980 | 0.2211 | 0.794 | 0.649 | 0.400 | miss |

## Input-side lag

The formula's fc is +17.1 to +21.2% off the simulated one. Most of the gap is on the input side, which the formula leaves out. The input node (C at INP against n_F V_T/I_B of the input diode) and the input E+ cell lag by the input lag below at fc, and the -90 degree point of the ac bench moves down by that angle over 2 Q (in radians), which gives the shifted column.

| corner | input lag (deg) | fc formula, shifted (MHz) |
|---|---|---|
| tt | 9.45 | 32.96 |
| slow_cold | 9.03 | 29.95 |
| fast_hot | 9.70 | 36.63 |

