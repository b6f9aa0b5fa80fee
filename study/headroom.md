# Headroom of the section's sources and sinks

Every read node of the section (X1P to X2N, and INP and INN at the input) carries a level-shift diode Q_L whose base node (BX1P to BX2N, BINP and BINN) sits at about two V_BE and is fed by an sg13_hv PMOS source of the ITUNE mirror. The Q_L current of an X node leaves it again through an NMOS sink whose gate comes from the replica diode at UR, fed through the replica Q_L at BR. At the input there is no sink, because the Q_L current of the input level shift is the bias of the input diode QD. The PMOS source on a base node has only VDD minus two V_BE for its drain, so the slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal PTAT current) is the hard case. The signal peak is the THD drive's peak at that setting, +0.5 I_B into INP and -0.5 I_B into INN (plus) or the opposite (minus), held at DC.

A source must deliver at least 95% of the ITUNE reference, because a shortfall lowers the gain of every E+ cell it feeds and the fc row keeps only about 4% at slow_cold (17.72 MHz against 17 MHz in Excess phase of the E+ cells). A sink must return its Q_L current to within 1%, because a sink error e moves 1/Q by about -2.9 e (Architecture, The section, Equations). The share is the drain current over the ITUNE current of the testbench, and the sink error is the sink current minus the emitter current of the Q_L that enters the node, over the latter.

This file is written by `python3 study/headroom.py`. Every figure comes from ngspice operating points of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/headroom/`) with the corner header of the sign-off tool. The sources, sinks and junctions are taken from the netlist.

## Summary

| case | least share | least headroom | largest sink error | misses |
|---|---|---|---|---|
| slow_cold_top_rest | BX2P 93.80% | BX2P 85.7 mV | X2P +2.47% | 8 |
| slow_cold_top_plus | BX2P 93.49% | BX2P 83.9 mV | X2P +2.91% | 7 |
| slow_cold_top_minus | BX2N 93.49% | BX2N 83.9 mV | X2N +2.91% | 7 |
| tt_nominal_rest | BX2P 98.36% | BX2P 179.9 mV | X2P +0.90% | 0 |
| tt_nominal_plus | BX2P 98.33% | BX2P 178.0 mV | X2P +0.98% | 0 |
| tt_nominal_minus | BX2N 98.33% | BX2N 178.0 mV | X2N +0.98% | 0 |
| fast_hot_nominal_rest | BX2P 99.93% | BX2P 501.4 mV | X2P +0.52% | 0 |
| fast_hot_nominal_plus | BX2P 99.93% | BX2P 499.1 mV | X2P +0.57% | 0 |
| fast_hot_nominal_minus | BX2N 99.93% | BX2N 499.1 mV | X2N +0.57% | 0 |

Misses:

- slow_cold_top_rest: source BX1P delivers 94.55% of ITUNE (limit 95%)
- slow_cold_top_rest: source BX1N delivers 94.55% of ITUNE (limit 95%)
- slow_cold_top_rest: source BX2P delivers 93.80% of ITUNE (limit 95%)
- slow_cold_top_rest: source BX2N delivers 93.80% of ITUNE (limit 95%)
- slow_cold_top_rest: sink at X1P is +1.32% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X1N is +1.32% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2P is +2.47% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2N is +2.47% off its Q_L current (limit 1%)
- slow_cold_top_plus: source BX1P delivers 94.20% of ITUNE (limit 95%)
- slow_cold_top_plus: source BX1N delivers 94.85% of ITUNE (limit 95%)
- slow_cold_top_plus: source BX2P delivers 93.49% of ITUNE (limit 95%)
- slow_cold_top_plus: source BX2N delivers 94.06% of ITUNE (limit 95%)
- slow_cold_top_plus: sink at X1P is +1.71% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X2P is +2.91% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X2N is +2.10% off its Q_L current (limit 1%)
- slow_cold_top_minus: source BX1P delivers 94.85% of ITUNE (limit 95%)
- slow_cold_top_minus: source BX1N delivers 94.20% of ITUNE (limit 95%)
- slow_cold_top_minus: source BX2P delivers 94.06% of ITUNE (limit 95%)
- slow_cold_top_minus: source BX2N delivers 93.49% of ITUNE (limit 95%)
- slow_cold_top_minus: sink at X1N is +1.71% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X2P is +2.10% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X2N is +2.91% off its Q_L current (limit 1%)

## Sources at slow_cold, top of the tuning range

VDD 1.500 V, ITUNE 11.376 uA. Headroom is VDD minus the drain voltage.

| source | feeds | headroom rest (mV) | headroom plus (mV) | headroom minus (mV) | share rest (%) | share plus (%) | share minus (%) |
|---|---|---|---|---|---|---|---|
| BINP | Q_L | 123.9 | 114.2 | 140.9 | 97.08 | 96.62 | 97.61 |
| BINN | Q_L | 123.9 | 140.9 | 114.2 | 97.08 | 97.61 | 96.62 |
| BX1P | Q_L | 90.7 | 88.3 | 93.1 | 94.55 | 94.20 | 94.85 |
| BX1N | Q_L | 90.7 | 93.1 | 88.3 | 94.55 | 94.85 | 94.20 |
| BX2P | Q_L | 85.7 | 83.9 | 87.4 | 93.80 | 93.49 | 94.06 |
| BX2N | Q_L | 85.7 | 87.4 | 83.9 | 93.80 | 94.06 | 93.49 |
| BR | Q_L in bias | 100.0 | 100.0 | 100.0 | 95.59 | 95.59 | 95.59 |

## Sink errors

| case | X1P (%) | X1N (%) | X2P (%) | X2N (%) |
|---|---|---|---|---|
| slow_cold_top_rest | +1.32 | +1.32 | +2.47 | +2.47 |
| slow_cold_top_plus | +1.71 | +0.99 | +2.91 | +2.10 |
| slow_cold_top_minus | +0.99 | +1.71 | +2.10 | +2.91 |
| tt_nominal_rest | +0.59 | +0.59 | +0.90 | +0.90 |
| tt_nominal_plus | +0.63 | +0.55 | +0.98 | +0.82 |
| tt_nominal_minus | +0.55 | +0.63 | +0.82 | +0.98 |
| fast_hot_nominal_rest | +0.33 | +0.33 | +0.52 | +0.52 |
| fast_hot_nominal_plus | +0.35 | +0.31 | +0.57 | +0.48 |
| fast_hot_nominal_minus | +0.31 | +0.35 | +0.48 | +0.57 |

## Junction currents

Current per emitter in uA. The plus case shows the spread at the signal peak.

| junction | emitters | slow_cold_top_rest | slow_cold_top_plus | tt_nominal_rest | fast_hot_nominal_rest |
|---|---|---|---|---|---|
| QD at INP | 64 | 0.172 | 0.261 | 0.154 | 0.186 |
| QD at INN | 64 | 0.172 | 0.085 | 0.154 | 0.186 |
| Q_E, BINP to X1P | 12 | 0.168 | 0.227 | 0.145 | 0.175 |
| Q_E, BX2N to X1P | 16 | 0.827 | 0.695 | 0.768 | 0.934 |
| Q_E, BINN to X1N | 12 | 0.168 | 0.092 | 0.145 | 0.175 |
| Q_E, BX2P to X1N | 16 | 0.827 | 0.986 | 0.768 | 0.934 |
| Q_E, BX1P to X2P | 16 | 0.539 | 0.551 | 0.491 | 0.596 |
| Q_E, BX2N to X2P | 16 | 0.664 | 0.572 | 0.613 | 0.745 |
| Q_E, BX1N to X2N | 16 | 0.539 | 0.526 | 0.491 | 0.596 |
| Q_E, BX2P to X2N | 16 | 0.664 | 0.770 | 0.613 | 0.745 |
| pair, collector X1P | 16 | 0.942 | 0.852 | 0.872 | 1.062 |
| pair, collector X1N | 16 | 0.942 | 1.046 | 0.872 | 1.062 |
| pair, collector X2P | 16 | 1.174 | 1.091 | 1.091 | 1.330 |
| pair, collector X2N | 16 | 1.174 | 1.270 | 1.091 | 1.330 |
| QO at X2P | 64 | 1.178 | 1.275 | 1.095 | 1.335 |
| QO at X2N | 64 | 1.178 | 1.095 | 1.095 | 1.335 |
| QD at VSS | 16 | 0.000 | 0.000 | 0.000 | 0.000 |

