# Headroom of the section's sources and sinks

Every read node of the section (X1P to X2N, and INP and INN at the input) carries a level-shift diode Q_L whose base node (BX1P to BX2N, BINP and BINN) sits at about two V_BE and is fed by an sg13_hv PMOS source of the ITUNE mirror. The Q_L current of an X node leaves it again through an NMOS sink whose gate comes from the replica diode at UR, fed through the replica Q_L at BR. At the input there is no sink, because the Q_L current of the input level shift is the bias of the input diode QD. The PMOS source on a base node has only VDD minus two V_BE for its drain, so the slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal PTAT current) is the hard case. The signal peak is the THD drive's peak at that setting, +0.5 I_B into INP and -0.5 I_B into INN (plus) or the opposite (minus), held at DC.

A source must deliver at least 95% of the ITUNE reference, because a shortfall lowers the gain of every E+ cell it feeds and the fc row keeps only about 4% at slow_cold (17.72 MHz against 17 MHz in Excess phase of the E+ cells). A sink must return its Q_L current to within 1%, because a sink error e moves 1/Q by about -2.9 e (Architecture, The section, Equations). The share is the drain current over the ITUNE current of the testbench, and the sink error is the sink current minus the emitter current of the Q_L that enters the node, over the latter.

This file is written by `python3 study/headroom.py`. Every figure comes from ngspice operating points of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/headroom/`) with the corner header of the sign-off tool. The sources, sinks and junctions are taken from the netlist.

## Summary

| case | least share | least headroom | largest sink error | misses |
|---|---|---|---|---|
| slow_cold_top_rest | BR 96.03% | BR 99.6 mV | X1P -0.46% | 0 |
| slow_cold_top_plus | BX2P 95.63% | BX2P 96.8 mV | X2P +1.08% | 1 |
| slow_cold_top_minus | BX2N 95.63% | BX2N 96.8 mV | X2N +1.08% | 1 |
| tt_nominal_rest | BX2P 99.24% | BX2P 197.2 mV | X2P +0.54% | 0 |
| tt_nominal_plus | BX2P 99.22% | BX2P 193.3 mV | X2P +0.68% | 0 |
| tt_nominal_minus | BX2N 99.22% | BX2N 193.3 mV | X2N +0.68% | 0 |
| fast_hot_nominal_rest | BX2P 99.93% | BX2P 522.7 mV | X2P +0.35% | 0 |
| fast_hot_nominal_plus | BX2P 99.92% | BX2P 518.2 mV | X2P +0.45% | 0 |
| fast_hot_nominal_minus | BX2N 99.92% | BX2N 518.2 mV | X2N +0.45% | 0 |

Misses:

- slow_cold_top_plus: sink at X2P is +1.08% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X2N is +1.08% off its Q_L current (limit 1%)

## Sources at slow_cold, top of the tuning range

VDD 1.500 V, ITUNE 11.376 uA. Headroom is VDD minus the drain voltage.

| source | feeds | headroom rest (mV) | headroom plus (mV) | headroom minus (mV) | share rest (%) | share plus (%) | share minus (%) |
|---|---|---|---|---|---|---|---|
| BINP | Q_L | 130.2 | 120.6 | 147.0 | 98.34 | 97.93 | 98.75 |
| BINN | Q_L | 130.2 | 147.0 | 120.6 | 98.34 | 98.75 | 97.93 |
| BX1P | Q_L | 104.3 | 100.0 | 108.4 | 96.64 | 96.10 | 97.06 |
| BX1N | Q_L | 104.3 | 108.4 | 100.0 | 96.64 | 97.06 | 96.10 |
| BX2P | Q_L | 100.3 | 96.8 | 103.4 | 96.14 | 95.63 | 96.53 |
| BX2N | Q_L | 100.3 | 103.4 | 96.8 | 96.14 | 96.53 | 95.63 |
| BR | Q_L in bias | 99.6 | 99.6 | 99.6 | 96.03 | 96.03 | 96.03 |

## Sink errors

| case | X1P (%) | X1N (%) | X2P (%) | X2N (%) |
|---|---|---|---|---|
| slow_cold_top_rest | -0.46 | -0.46 | +0.36 | +0.36 |
| slow_cold_top_plus | +0.12 | -0.92 | +1.08 | -0.18 |
| slow_cold_top_minus | -0.92 | +0.12 | -0.18 | +1.08 |
| tt_nominal_rest | +0.30 | +0.30 | +0.54 | +0.54 |
| tt_nominal_plus | +0.34 | +0.26 | +0.68 | +0.43 |
| tt_nominal_minus | +0.26 | +0.34 | +0.43 | +0.68 |
| fast_hot_nominal_rest | +0.19 | +0.19 | +0.35 | +0.35 |
| fast_hot_nominal_plus | +0.22 | +0.16 | +0.45 | +0.28 |
| fast_hot_nominal_minus | +0.16 | +0.22 | +0.28 | +0.45 |

## Junction currents

Current per emitter in uA. The plus case shows the spread at the signal peak.

| junction | emitters | slow_cold_top_rest | slow_cold_top_plus | tt_nominal_rest | fast_hot_nominal_rest |
|---|---|---|---|---|---|
| QD at INP | 64 | 0.175 | 0.263 | 0.155 | 0.186 |
| QD at INN | 64 | 0.175 | 0.087 | 0.155 | 0.186 |
| Q_E, BINP to X1P | 16 | 0.233 | 0.290 | 0.204 | 0.245 |
| Q_E, BX2N to X1P | 16 | 0.811 | 0.592 | 0.741 | 0.894 |
| Q_E, BINN to X1N | 16 | 0.233 | 0.138 | 0.204 | 0.245 |
| Q_E, BX2P to X1N | 16 | 0.811 | 1.116 | 0.741 | 0.894 |
| Q_E, BX1P to X2P | 16 | 0.576 | 0.592 | 0.518 | 0.623 |
| Q_E, BX2N to X2P | 16 | 0.681 | 0.514 | 0.619 | 0.746 |
| Q_E, BX1N to X2N | 16 | 0.576 | 0.556 | 0.518 | 0.623 |
| Q_E, BX2P to X2N | 16 | 0.681 | 0.900 | 0.619 | 0.746 |
| pair, collector X1P | 32 | 0.523 | 0.439 | 0.471 | 0.568 |
| pair, collector X1N | 32 | 0.523 | 0.629 | 0.471 | 0.568 |
| pair, collector X2P | 32 | 0.623 | 0.544 | 0.564 | 0.681 |
| pair, collector X2N | 32 | 0.623 | 0.725 | 0.564 | 0.681 |
| QO at X2P | 64 | 0.625 | 0.728 | 0.566 | 0.683 |
| QO at X2N | 64 | 0.625 | 0.546 | 0.566 | 0.683 |
| QD at VSS | 16 | 0.000 | 0.000 | 0.000 | 0.000 |

