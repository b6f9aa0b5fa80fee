# Headroom of the section's sources and sinks

This file is written by `python3 study/headroom.py` and must not be edited by hand. Every figure comes from ngspice operating points of `build/netlist/log_lowpass.spice` (probed and flattened copies, run folders under `build/study/headroom/`), with the corner header of the sign-off tool.

Every read node of the section (INP, INN, X1P to X2N) carries a level-shift diode Q_L whose base node (BINP to BX2N) sits at about two V_BE and is fed by an sg13_hv PMOS source of the ITUNE mirror. The same source feeds the input diodes QD at INP and INN and the replica diode at BR, whose NMOS diode at UR sets the gate of every Q_L sink. The PMOS source on a base node has only VDD minus two V_BE for its drain, so the slow, cold corner at 1.50 V and the top of the tuning range (1.25 times the nominal PTAT current) is the hard case. The signal peak is the THD drive's peak scaled to that setting: +0.5 I_B into INP and -0.5 I_B into INN (plus), or the opposite (minus), held at DC.

A source must deliver at least 95% of the ITUNE reference, because a shortfall lowers the gain of every E+ cell it feeds and the fc row keeps only about 5% at slow_cold (17.86 MHz against 17 MHz in the ac run of `python3 study/excess_phase.py`). A sink must return its Q_L current to within 1%, because a sink error e moves 1/Q by about -2.9 e (Architecture, The section, Equations). The share is the drain current over the ITUNE current of the testbench. The sink error is the sink current minus the Q_L emitter current, over the Q_L emitter current.

## Summary

| case | least share | least headroom | largest sink error | misses |
|---|---|---|---|---|
| slow_cold_top_rest | BR 95.91% | BR 98.9 mV | X1P -1.46% | 6 |
| slow_cold_top_plus | BR 95.91% | BR 98.9 mV | INN -2.36% | 3 |
| slow_cold_top_minus | BR 95.91% | BR 98.9 mV | INP -2.36% | 3 |
| tt_nominal_rest | BINP 99.31% | BINP 212.8 mV | X2P +0.37% | 0 |
| tt_nominal_plus | BX2P 99.25% | BX2P 199.2 mV | X2P +0.91% | 0 |
| tt_nominal_minus | BX2N 99.25% | BX2N 199.2 mV | X2N +0.91% | 0 |
| fast_hot_nominal_rest | BINP 99.95% | BINP 541.9 mV | X2P +0.23% | 0 |
| fast_hot_nominal_plus | BX2P 99.93% | BX2P 525.3 mV | X2P +0.59% | 0 |
| fast_hot_nominal_minus | BX2N 99.93% | BX2N 525.3 mV | X2N +0.59% | 0 |

Misses:

- slow_cold_top_rest: sink at INP is -1.41% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at INN is -1.41% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X1P is -1.46% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X1N is -1.46% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2P is -1.27% off its Q_L current (limit 1%)
- slow_cold_top_rest: sink at X2N is -1.27% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at INN is -2.36% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X1N is -2.12% off its Q_L current (limit 1%)
- slow_cold_top_plus: sink at X2N is -2.09% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at INP is -2.36% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X1P is -2.12% off its Q_L current (limit 1%)
- slow_cold_top_minus: sink at X2P is -2.09% off its Q_L current (limit 1%)

## slow_cold_top_rest

VDD 1.500 V, ITUNE 11.376 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6856 | 814.4 | 11.534 | 0.360 | 100.01 | ok |
| INN | QD input diode | 0.6856 | 814.4 | 11.534 | 0.360 | 100.01 | ok |
| BINP | Q_L | 1.3869 | 113.1 | 11.060 | 0.691 | 97.44 | ok |
| BINN | Q_L | 1.3869 | 113.1 | 11.060 | 0.691 | 97.44 | ok |
| BX1P | Q_L | 1.3863 | 113.7 | 11.065 | 0.692 | 97.48 | ok |
| BX1N | Q_L | 1.3863 | 113.7 | 11.065 | 0.692 | 97.48 | ok |
| BX2P | Q_L | 1.3860 | 114.0 | 11.044 | 0.690 | 97.50 | ok |
| BX2N | Q_L | 1.3860 | 114.0 | 11.044 | 0.690 | 97.50 | ok |
| BR | Q_L replica | 1.4011 | 98.9 | 10.910 | 0.682 | 95.91 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 11.060 | 10.903 | -1.41 | miss |
| INN | 11.060 | 10.903 | -1.41 | miss |
| X1P | 11.065 | 10.903 | -1.46 | miss |
| X1N | 11.065 | 10.903 | -1.46 | miss |
| X2P | 11.044 | 10.903 | -1.27 | miss |
| X2N | 11.044 | 10.903 | -1.27 | miss |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 11.534 | 0.360 |
| QD at INN | 32 | 11.534 | 0.360 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 11.353 | 0.710 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 10.969 | 0.686 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 11.353 | 0.710 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 10.969 | 0.686 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 11.153 | 0.697 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 11.050 | 0.691 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 11.153 | 0.697 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 11.050 | 0.691 |
| QPA of integrator 1 (collector X1P) | 64 | 22.433 | 0.351 |
| QPB of integrator 1 (collector X1N) | 64 | 22.433 | 0.351 |
| QPA of integrator 2 (collector X2P) | 64 | 22.269 | 0.348 |
| QPB of integrator 2 (collector X2N) | 64 | 22.269 | 0.348 |
| QO at X2P | 32 | 11.176 | 0.349 |
| QO at X2N | 32 | 11.176 | 0.349 |

## slow_cold_top_plus

VDD 1.500 V, ITUNE 11.376 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6951 | 804.9 | 17.119 | 0.535 | 100.01 | ok |
| INN | QD input diode | 0.6698 | 830.2 | 5.955 | 0.186 | 100.03 | ok |
| BINP | Q_L | 1.3961 | 103.9 | 10.963 | 0.685 | 96.56 | ok |
| BINN | Q_L | 1.3712 | 128.8 | 11.160 | 0.698 | 98.28 | ok |
| BX1P | Q_L | 1.3982 | 101.8 | 10.932 | 0.683 | 96.31 | ok |
| BX1N | Q_L | 1.3760 | 124.0 | 11.135 | 0.696 | 98.09 | ok |
| BX2P | Q_L | 1.3981 | 101.9 | 10.844 | 0.678 | 96.32 | ok |
| BX2N | Q_L | 1.3771 | 122.9 | 11.131 | 0.696 | 98.03 | ok |
| BR | Q_L replica | 1.4011 | 98.9 | 10.910 | 0.682 | 95.91 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 10.963 | 10.908 | -0.50 | ok |
| INN | 11.160 | 10.896 | -2.36 | miss |
| X1P | 10.932 | 10.909 | -0.21 | ok |
| X1N | 11.135 | 10.898 | -2.12 | miss |
| X2P | 10.844 | 10.909 | +0.60 | ok |
| X2N | 11.131 | 10.899 | -2.09 | miss |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 17.119 | 0.535 |
| QD at INN | 32 | 5.955 | 0.186 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 10.034 | 0.627 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 4.542 | 0.284 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 9.142 | 0.571 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 27.995 | 1.750 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 10.892 | 0.681 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 4.523 | 0.283 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 10.623 | 0.664 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 26.694 | 1.668 |
| QPA of integrator 1 (collector X1P) | 64 | 14.518 | 0.227 |
| QPB of integrator 1 (collector X1N) | 64 | 37.340 | 0.583 |
| QPA of integrator 2 (collector X2P) | 64 | 15.227 | 0.238 |
| QPB of integrator 2 (collector X2N) | 64 | 37.497 | 0.586 |
| QO at X2P | 32 | 18.820 | 0.588 |
| QO at X2N | 32 | 7.642 | 0.239 |

## slow_cold_top_minus

VDD 1.500 V, ITUNE 11.376 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6698 | 830.2 | 5.955 | 0.186 | 100.03 | ok |
| INN | QD input diode | 0.6951 | 804.9 | 17.119 | 0.535 | 100.01 | ok |
| BINP | Q_L | 1.3712 | 128.8 | 11.160 | 0.698 | 98.28 | ok |
| BINN | Q_L | 1.3961 | 103.9 | 10.963 | 0.685 | 96.56 | ok |
| BX1P | Q_L | 1.3760 | 124.0 | 11.135 | 0.696 | 98.09 | ok |
| BX1N | Q_L | 1.3982 | 101.8 | 10.932 | 0.683 | 96.31 | ok |
| BX2P | Q_L | 1.3771 | 122.9 | 11.131 | 0.696 | 98.03 | ok |
| BX2N | Q_L | 1.3981 | 101.9 | 10.844 | 0.678 | 96.32 | ok |
| BR | Q_L replica | 1.4011 | 98.9 | 10.910 | 0.682 | 95.91 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 11.160 | 10.896 | -2.36 | miss |
| INN | 10.963 | 10.908 | -0.50 | ok |
| X1P | 11.135 | 10.898 | -2.12 | miss |
| X1N | 10.932 | 10.909 | -0.21 | ok |
| X2P | 11.131 | 10.899 | -2.09 | miss |
| X2N | 10.844 | 10.909 | +0.60 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 5.955 | 0.186 |
| QD at INN | 32 | 17.119 | 0.535 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 9.142 | 0.571 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 27.995 | 1.750 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 10.034 | 0.627 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 4.542 | 0.284 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 10.623 | 0.664 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 26.694 | 1.668 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 10.892 | 0.681 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 4.523 | 0.283 |
| QPA of integrator 1 (collector X1P) | 64 | 37.340 | 0.583 |
| QPB of integrator 1 (collector X1N) | 64 | 14.518 | 0.227 |
| QPA of integrator 2 (collector X2P) | 64 | 37.497 | 0.586 |
| QPB of integrator 2 (collector X2N) | 64 | 15.227 | 0.238 |
| QO at X2P | 32 | 7.642 | 0.239 |
| QO at X2N | 32 | 18.820 | 0.588 |

## tt_nominal_rest

VDD 1.500 V, ITUNE 10.000 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6345 | 865.5 | 9.990 | 0.312 | 100.12 | ok |
| INN | QD input diode | 0.6345 | 865.5 | 9.990 | 0.312 | 100.12 | ok |
| BINP | Q_L | 1.2872 | 212.8 | 9.915 | 0.620 | 99.31 | ok |
| BINN | Q_L | 1.2872 | 212.8 | 9.915 | 0.620 | 99.31 | ok |
| BX1P | Q_L | 1.2870 | 213.0 | 9.916 | 0.620 | 99.31 | ok |
| BX1N | Q_L | 1.2870 | 213.0 | 9.916 | 0.620 | 99.31 | ok |
| BX2P | Q_L | 1.2869 | 213.1 | 9.901 | 0.619 | 99.31 | ok |
| BX2N | Q_L | 1.2869 | 213.1 | 9.901 | 0.619 | 99.31 | ok |
| BR | Q_L replica | 1.2777 | 222.3 | 9.934 | 0.621 | 99.34 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 9.915 | 9.938 | +0.22 | ok |
| INN | 9.915 | 9.938 | +0.22 | ok |
| X1P | 9.916 | 9.938 | +0.22 | ok |
| X1N | 9.916 | 9.938 | +0.22 | ok |
| X2P | 9.901 | 9.938 | +0.37 | ok |
| X2N | 9.901 | 9.938 | +0.37 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 9.990 | 0.312 |
| QD at INN | 32 | 9.990 | 0.312 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 9.989 | 0.624 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 9.888 | 0.618 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 9.989 | 0.624 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 9.888 | 0.618 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 9.949 | 0.622 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 9.911 | 0.619 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 9.949 | 0.622 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 9.911 | 0.619 |
| QPA of integrator 1 (collector X1P) | 64 | 19.823 | 0.310 |
| QPB of integrator 1 (collector X1N) | 64 | 19.823 | 0.310 |
| QPA of integrator 2 (collector X2P) | 64 | 19.777 | 0.309 |
| QPB of integrator 2 (collector X2N) | 64 | 19.777 | 0.309 |
| QO at X2P | 32 | 9.921 | 0.310 |
| QO at X2N | 32 | 9.921 | 0.310 |

## tt_nominal_plus

VDD 1.500 V, ITUNE 10.000 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6452 | 854.8 | 14.982 | 0.468 | 100.11 | ok |
| INN | QD input diode | 0.6162 | 883.8 | 5.008 | 0.157 | 100.13 | ok |
| BINP | Q_L | 1.2979 | 202.1 | 9.913 | 0.620 | 99.26 | ok |
| BINN | Q_L | 1.2689 | 231.1 | 9.925 | 0.620 | 99.37 | ok |
| BX1P | Q_L | 1.3006 | 199.4 | 9.910 | 0.619 | 99.25 | ok |
| BX1N | Q_L | 1.2758 | 224.2 | 9.920 | 0.620 | 99.35 | ok |
| BX2P | Q_L | 1.3008 | 199.2 | 9.853 | 0.616 | 99.25 | ok |
| BX2N | Q_L | 1.2772 | 222.8 | 9.921 | 0.620 | 99.34 | ok |
| BR | Q_L replica | 1.2777 | 222.3 | 9.934 | 0.621 | 99.34 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 9.913 | 9.942 | +0.30 | ok |
| INN | 9.925 | 9.930 | +0.05 | ok |
| X1P | 9.910 | 9.943 | +0.33 | ok |
| X1N | 9.920 | 9.933 | +0.13 | ok |
| X2P | 9.853 | 9.943 | +0.91 | ok |
| X2N | 9.921 | 9.934 | +0.13 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 14.982 | 0.468 |
| QD at INN | 32 | 5.008 | 0.157 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 8.953 | 0.560 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 4.097 | 0.256 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 7.665 | 0.479 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 25.522 | 1.595 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 9.797 | 0.612 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 4.046 | 0.253 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 9.416 | 0.588 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 24.199 | 1.512 |
| QPA of integrator 1 (collector X1P) | 64 | 12.967 | 0.203 |
| QPB of integrator 1 (collector X1N) | 64 | 33.153 | 0.518 |
| QPA of integrator 2 (collector X2P) | 64 | 13.677 | 0.214 |
| QPB of integrator 2 (collector X2N) | 64 | 33.569 | 0.525 |
| QO at X2P | 32 | 16.841 | 0.526 |
| QO at X2N | 32 | 6.861 | 0.214 |

## tt_nominal_minus

VDD 1.500 V, ITUNE 10.000 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.6162 | 883.8 | 5.008 | 0.157 | 100.13 | ok |
| INN | QD input diode | 0.6452 | 854.8 | 14.982 | 0.468 | 100.11 | ok |
| BINP | Q_L | 1.2689 | 231.1 | 9.925 | 0.620 | 99.37 | ok |
| BINN | Q_L | 1.2979 | 202.1 | 9.913 | 0.620 | 99.26 | ok |
| BX1P | Q_L | 1.2758 | 224.2 | 9.920 | 0.620 | 99.35 | ok |
| BX1N | Q_L | 1.3006 | 199.4 | 9.910 | 0.619 | 99.25 | ok |
| BX2P | Q_L | 1.2772 | 222.8 | 9.921 | 0.620 | 99.34 | ok |
| BX2N | Q_L | 1.3008 | 199.2 | 9.853 | 0.616 | 99.25 | ok |
| BR | Q_L replica | 1.2777 | 222.3 | 9.934 | 0.621 | 99.34 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 9.925 | 9.930 | +0.05 | ok |
| INN | 9.913 | 9.942 | +0.30 | ok |
| X1P | 9.920 | 9.933 | +0.13 | ok |
| X1N | 9.910 | 9.943 | +0.33 | ok |
| X2P | 9.921 | 9.934 | +0.13 | ok |
| X2N | 9.853 | 9.943 | +0.91 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 5.008 | 0.157 |
| QD at INN | 32 | 14.982 | 0.468 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 7.665 | 0.479 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 25.522 | 1.595 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 8.953 | 0.560 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 4.097 | 0.256 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 9.416 | 0.588 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 24.199 | 1.512 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 9.797 | 0.612 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 4.046 | 0.253 |
| QPA of integrator 1 (collector X1P) | 64 | 33.153 | 0.518 |
| QPB of integrator 1 (collector X1N) | 64 | 12.967 | 0.203 |
| QPA of integrator 2 (collector X2P) | 64 | 33.569 | 0.525 |
| QPB of integrator 2 (collector X2N) | 64 | 13.677 | 0.214 |
| QO at X2P | 32 | 6.861 | 0.214 |
| QO at X2N | 32 | 16.841 | 0.526 |

## fast_hot_nominal_rest

VDD 1.650 V, ITUNE 11.932 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.5431 | 1106.9 | 11.959 | 0.374 | 100.36 | ok |
| INN | QD input diode | 0.5431 | 1106.9 | 11.959 | 0.374 | 100.36 | ok |
| BINP | Q_L | 1.1081 | 541.9 | 11.914 | 0.745 | 99.95 | ok |
| BINN | Q_L | 1.1081 | 541.9 | 11.914 | 0.745 | 99.95 | ok |
| BX1P | Q_L | 1.1081 | 541.9 | 11.914 | 0.745 | 99.95 | ok |
| BX1N | Q_L | 1.1081 | 541.9 | 11.914 | 0.745 | 99.95 | ok |
| BX2P | Q_L | 1.1080 | 542.0 | 11.903 | 0.744 | 99.95 | ok |
| BX2N | Q_L | 1.1080 | 542.0 | 11.903 | 0.744 | 99.95 | ok |
| BR | Q_L replica | 1.1003 | 549.7 | 11.927 | 0.745 | 99.96 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 11.914 | 11.931 | +0.14 | ok |
| INN | 11.914 | 11.931 | +0.14 | ok |
| X1P | 11.914 | 11.931 | +0.14 | ok |
| X1N | 11.914 | 11.931 | +0.14 | ok |
| X2P | 11.903 | 11.931 | +0.23 | ok |
| X2N | 11.903 | 11.931 | +0.23 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 11.959 | 0.374 |
| QD at INN | 32 | 11.959 | 0.374 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 11.968 | 0.748 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 11.923 | 0.745 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 11.968 | 0.748 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 11.923 | 0.745 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 11.958 | 0.747 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 11.934 | 0.746 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 11.958 | 0.747 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 11.934 | 0.746 |
| QPA of integrator 1 (collector X1P) | 64 | 23.847 | 0.373 |
| QPB of integrator 1 (collector X1N) | 64 | 23.847 | 0.373 |
| QPA of integrator 2 (collector X2P) | 64 | 23.824 | 0.372 |
| QPB of integrator 2 (collector X2N) | 64 | 23.824 | 0.372 |
| QO at X2P | 32 | 11.952 | 0.373 |
| QO at X2N | 32 | 11.952 | 0.373 |

## fast_hot_nominal_plus

VDD 1.650 V, ITUNE 11.932 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.5560 | 1094.0 | 17.918 | 0.560 | 100.35 | ok |
| INN | QD input diode | 0.5211 | 1128.9 | 6.010 | 0.188 | 100.37 | ok |
| BINP | Q_L | 1.1210 | 529.0 | 11.914 | 0.745 | 99.94 | ok |
| BINN | Q_L | 1.0862 | 563.8 | 11.920 | 0.745 | 99.97 | ok |
| BX1P | Q_L | 1.1243 | 525.7 | 11.912 | 0.745 | 99.93 | ok |
| BX1N | Q_L | 1.0947 | 555.3 | 11.917 | 0.745 | 99.96 | ok |
| BX2P | Q_L | 1.1247 | 525.3 | 11.868 | 0.742 | 99.93 | ok |
| BX2N | Q_L | 1.0964 | 553.6 | 11.917 | 0.745 | 99.96 | ok |
| BR | Q_L replica | 1.1003 | 549.7 | 11.927 | 0.745 | 99.96 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 11.914 | 11.936 | +0.19 | ok |
| INN | 11.920 | 11.921 | +0.01 | ok |
| X1P | 11.912 | 11.938 | +0.21 | ok |
| X1N | 11.917 | 11.925 | +0.06 | ok |
| X2P | 11.868 | 11.938 | +0.59 | ok |
| X2N | 11.917 | 11.925 | +0.07 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 17.918 | 0.560 |
| QD at INN | 32 | 6.010 | 0.188 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 10.773 | 0.673 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 4.978 | 0.311 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 9.152 | 0.572 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 30.556 | 1.910 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 11.768 | 0.735 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 4.905 | 0.307 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 11.332 | 0.708 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 28.979 | 1.811 |
| QPA of integrator 1 (collector X1P) | 64 | 15.681 | 0.245 |
| QPB of integrator 1 (collector X1N) | 64 | 39.682 | 0.620 |
| QPA of integrator 2 (collector X2P) | 64 | 16.535 | 0.258 |
| QPB of integrator 2 (collector X2N) | 64 | 40.274 | 0.629 |
| QO at X2P | 32 | 20.206 | 0.631 |
| QO at X2N | 32 | 8.295 | 0.259 |

## fast_hot_nominal_minus

VDD 1.650 V, ITUNE 11.932 uA.

| source | feeds | V(drain) (V) | headroom (mV) | junction current (uA) | per emitter (uA) | share of ITUNE (%) | check |
|---|---|---|---|---|---|---|---|
| INP | QD input diode | 0.5211 | 1128.9 | 6.010 | 0.188 | 100.37 | ok |
| INN | QD input diode | 0.5560 | 1094.0 | 17.918 | 0.560 | 100.35 | ok |
| BINP | Q_L | 1.0862 | 563.8 | 11.920 | 0.745 | 99.97 | ok |
| BINN | Q_L | 1.1210 | 529.0 | 11.914 | 0.745 | 99.94 | ok |
| BX1P | Q_L | 1.0947 | 555.3 | 11.917 | 0.745 | 99.96 | ok |
| BX1N | Q_L | 1.1243 | 525.7 | 11.912 | 0.745 | 99.93 | ok |
| BX2P | Q_L | 1.0964 | 553.6 | 11.917 | 0.745 | 99.96 | ok |
| BX2N | Q_L | 1.1247 | 525.3 | 11.868 | 0.742 | 99.93 | ok |
| BR | Q_L replica | 1.1003 | 549.7 | 11.927 | 0.745 | 99.96 | ok |

| sink at | Q_L current (uA) | sink current (uA) | error (%) | check |
|---|---|---|---|---|
| INP | 11.920 | 11.921 | +0.01 | ok |
| INN | 11.914 | 11.936 | +0.19 | ok |
| X1P | 11.917 | 11.925 | +0.06 | ok |
| X1N | 11.912 | 11.938 | +0.21 | ok |
| X2P | 11.917 | 11.925 | +0.07 | ok |
| X2N | 11.868 | 11.938 | +0.59 | ok |

| junction | emitters | current (uA) | per emitter (uA) |
|---|---|---|---|
| QD at INP | 32 | 6.010 | 0.188 |
| QD at INN | 32 | 17.918 | 0.560 |
| QEAP of integrator 1 (BINP to X1P) | 16 | 9.152 | 0.572 |
| QEFP of integrator 1 (BX2N to X1P) | 16 | 30.556 | 1.910 |
| QEAN of integrator 1 (BINN to X1N) | 16 | 10.773 | 0.673 |
| QEFN of integrator 1 (BX2P to X1N) | 16 | 4.978 | 0.311 |
| QEAP of integrator 2 (BX1P to X2P) | 16 | 11.332 | 0.708 |
| QEFP of integrator 2 (BX2N to X2P) | 16 | 28.979 | 1.811 |
| QEAN of integrator 2 (BX1N to X2N) | 16 | 11.768 | 0.735 |
| QEFN of integrator 2 (BX2P to X2N) | 16 | 4.905 | 0.307 |
| QPA of integrator 1 (collector X1P) | 64 | 39.682 | 0.620 |
| QPB of integrator 1 (collector X1N) | 64 | 15.681 | 0.245 |
| QPA of integrator 2 (collector X2P) | 64 | 40.274 | 0.629 |
| QPB of integrator 2 (collector X2N) | 64 | 16.535 | 0.258 |
| QO at X2P | 32 | 8.295 | 0.259 |
| QO at X2N | 32 | 20.206 | 0.631 |

