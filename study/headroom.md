# Headroom of the section's sources and sinks

Every read node of the section (X1P to X2N, and INP and INN at the input) carries a level-shift diode Q_L whose base node (BX1P to BX2N, BINP and BINN) sits at about two V_BE and is fed by an sg13_hv PMOS source of the ITUNE mirror. The Q_L current of an X node leaves it again through an NMOS sink whose gate comes from the replica diode at UR, fed through the replica Q_L at BR. At the input there is no sink, because the Q_L current of the input level shift is the bias of the input diode QD. The PMOS source on a base node has only VDD minus two V_BE for its drain, so the slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal PTAT current) is the hard case. The signal peak is the THD drive's peak at that setting, +0.5 I_B into INP and -0.5 I_B into INN (plus) or the opposite (minus), held at DC.

A source must deliver at least 95% of the ITUNE reference, because a shortfall lowers the gain of every E+ cell it feeds and the fc row keeps only about 4% at slow_cold (17.72 MHz against 17 MHz in Excess phase of the E+ cells). A sink must return its Q_L current to within 1%, because a sink error e moves 1/Q by about -2.9 e (Architecture, The section, Equations). The share is the drain current over the ITUNE current of the testbench, and the sink error is the sink current minus the emitter current of the Q_L that enters the node, over the latter.

This file is written by `python3 study/headroom.py`. Every figure comes from ngspice operating points of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/headroom/`) with the corner header of the sign-off tool. The sources, sinks and junctions are taken from the netlist.

## Summary

| case | least share | least headroom | largest sink error | misses |
|---|---|---|---|---|
| slow_cold_top_rest | BR 93.38% | BR 81.6 mV | X1P -1.97% | 7 |
| slow_cold_top_plus | BR 93.38% | BR 81.6 mV | X1N -2.20% | 5 |
| slow_cold_top_minus | BR 93.38% | BR 81.6 mV | X1P -2.20% | 5 |
| tt_nominal_rest | BX2P 98.47% | BX2P 187.8 mV | X2P +0.66% | 0 |
| tt_nominal_plus | BX2P 98.45% | BX2P 185.9 mV | X2P +0.74% | 0 |
| tt_nominal_minus | BX2N 98.45% | BX2N 185.9 mV | X2N +0.74% | 0 |
| fast_hot_nominal_rest | BX2P 99.98% | BX2P 511.0 mV | X2P +0.47% | 0 |
| fast_hot_nominal_plus | BX2P 99.97% | BX2P 508.7 mV | X2P +0.51% | 0 |
| fast_hot_nominal_minus | BX2N 99.97% | BX2N 508.7 mV | X2N +0.51% | 0 |

Misses:

- slow_cold_top_rest: source BX2P delivers 94.94% of ITUNE (limit 95%)
- slow_cold_top_rest: source BX2N delivers 94.94% of ITUNE (limit 95%)
- slow_cold_top_rest: source BR delivers 93.38% of ITUNE (limit 95%)
- slow_cold_top_rest: sink at X1P is -1.97% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X1N is -1.97% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2P is -1.07% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2N is -1.07% off its Q_L current (limit 1%)
- slow_cold_top_plus: source BX2P delivers 94.71% of ITUNE (limit 95%)
- slow_cold_top_plus: source BR delivers 93.38% of ITUNE (limit 95%)
- slow_cold_top_plus: sink at X1P is -1.70% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X1N is -2.20% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X2N is -1.35% off its Q_L current (limit 1%)
- slow_cold_top_minus: source BX2N delivers 94.71% of ITUNE (limit 95%)
- slow_cold_top_minus: source BR delivers 93.38% of ITUNE (limit 95%)
- slow_cold_top_minus: sink at X1P is -2.20% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X1N is -1.70% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X2P is -1.35% off its Q_L current (limit 1%)

## Sources at slow_cold, top of the tuning range

VDD 1.500 V, ITUNE 9.783 uA. Headroom is VDD minus the drain voltage.

| source | feeds | headroom rest (mV) | headroom plus (mV) | headroom minus (mV) | share rest (%) | share plus (%) | share minus (%) |
|---|---|---|---|---|---|---|---|
| BINP | Q_L | 131.0 | 121.2 | 148.0 | 97.40 | 97.06 | 97.80 |
| BINN | Q_L | 131.0 | 148.0 | 121.2 | 97.40 | 97.80 | 97.06 |
| BX1P | Q_L | 97.0 | 94.6 | 99.3 | 95.49 | 95.25 | 95.71 |
| BX1N | Q_L | 97.0 | 99.3 | 94.6 | 95.49 | 95.71 | 95.25 |
| BX2P | Q_L | 91.9 | 90.1 | 93.6 | 94.94 | 94.71 | 95.14 |
| BX2N | Q_L | 91.9 | 93.6 | 90.1 | 94.94 | 95.14 | 94.71 |
| BR | Q_L in bias | 81.6 | 81.6 | 81.6 | 93.38 | 93.38 | 93.38 |

## Sink errors

| case | X1P (%) | X1N (%) | X2P (%) | X2N (%) |
|---|---|---|---|---|
| slow_cold_top_rest | -1.97 | -1.97 | -1.07 | -1.07 |
| slow_cold_top_plus | -1.70 | -2.20 | -0.74 | -1.35 |
| slow_cold_top_minus | -2.20 | -1.70 | -1.35 | -0.74 |
| tt_nominal_rest | +0.36 | +0.36 | +0.66 | +0.66 |
| tt_nominal_plus | +0.40 | +0.33 | +0.74 | +0.59 |
| tt_nominal_minus | +0.33 | +0.40 | +0.59 | +0.74 |
| fast_hot_nominal_rest | +0.28 | +0.28 | +0.47 | +0.47 |
| fast_hot_nominal_plus | +0.29 | +0.26 | +0.51 | +0.42 |
| fast_hot_nominal_minus | +0.26 | +0.29 | +0.42 | +0.51 |

## Junction currents

Current per emitter in uA. The plus case shows the spread at the signal peak.

| junction | emitters | slow_cold_top_rest | slow_cold_top_plus | tt_nominal_rest | fast_hot_nominal_rest |
|---|---|---|---|---|---|
| QD at INP | 64 | 0.149 | 0.225 | 0.133 | 0.160 |
| QD at INN | 64 | 0.149 | 0.073 | 0.133 | 0.160 |
| Q_E, BINP to X1P | 12 | 0.141 | 0.192 | 0.125 | 0.150 |
| Q_E, BX2N to X1P | 16 | 0.720 | 0.606 | 0.661 | 0.804 |
| Q_E, BINN to X1N | 12 | 0.141 | 0.077 | 0.125 | 0.150 |
| Q_E, BX2P to X1N | 16 | 0.720 | 0.856 | 0.661 | 0.804 |
| Q_E, BX1P to X2P | 16 | 0.468 | 0.477 | 0.423 | 0.513 |
| Q_E, BX2N to X2P | 16 | 0.578 | 0.498 | 0.528 | 0.641 |
| Q_E, BX1N to X2N | 16 | 0.468 | 0.458 | 0.423 | 0.513 |
| Q_E, BX2P to X2N | 16 | 0.578 | 0.671 | 0.528 | 0.641 |
| pair, collector X1P | 16 | 0.836 | 0.758 | 0.751 | 0.914 |
| pair, collector X1N | 16 | 0.836 | 0.925 | 0.751 | 0.914 |
| pair, collector X2P | 16 | 1.041 | 0.967 | 0.941 | 1.145 |
| pair, collector X2N | 16 | 1.041 | 1.126 | 0.941 | 1.145 |
| QO at X2P | 64 | 1.045 | 1.131 | 0.944 | 1.149 |
| QO at X2N | 64 | 1.045 | 0.971 | 0.944 | 1.149 |
| QD at VSS | 28 | 0.000 | 0.000 | 0.000 | 0.000 |

