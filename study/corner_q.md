# Q of the section over the corners

The section's Q moves with the corner for three reasons that can be told apart by setting one element of an extreme corner back to tt's at a time. The PMOS sources run out of headroom at the cold top of the tuning range, the MIM corner moves C1 and C2 by different shares, because C1 holds more MIM and C2 more junction and wiring capacitance, and the HBT corner moves the junction capacitance and the lag of the base nodes. Q is taken where the bench takes it, at the nominal current (q) and at the bottom and top of the tuning range (q_low at 0.2, q_high at 1.25 times nominal).

On the schematic the mechanisms are taken out one at a time. `sinks` replaces every Q_L sink with a DC current equal to the operating-point emitter current of the Q_L it returns, so the sinks track exactly. `sources` puts the PMOS mirror on a supply of its own at 1.65 V, which removes the headroom limit altogether. `replica N` draws the sink replica's Q_L with N units. Fewer units lift the replica's base node, so its PMOS source sees the headroom of the sources it copies, and the sinks lose the share that those sources lose when the headroom runs out.

This file is written by `python3 study/corner_q.py`. Every figure is the ac bench (`build/bench/ac.spice`) at one tuning setting with the corner header of the sign-off tool, on the netlist that signoff extracts from the layout and on flat copies of the schematic. Run folders are under `build/study/corner_q/`.

## e591f96

From saved results `study/corner_q_e591f96.txt`.

e591f96: Q 1.0059 (q_high at slow_cold) to 1.1383 (q_low at fast_hot), spread 0.1324, centre 1.0721

e591f96: fc 19.10 MHz at slow_cold to 22.90 MHz at fast_hot, centre 21.00 MHz

e591f96: largest shift at tt: supply +0.0085 on q_high

e591f96: largest shift at slow_cold: supply +0.0803 on q_high

e591f96: largest shift at fast_hot: mim -0.0275 on q_high

### Extracted section, one corner element at a time

| section | corner | fc (MHz) | q_low | q | q_high |
|---|---|---|---|---|---|
| as drawn | tt | 21.12 | 1.1212 | 1.1031 | 1.0957 |
| as drawn | slow_cold | 19.10 | 1.0978 | 1.0358 | 1.0059 |
| as drawn | fast_hot | 22.90 | 1.1383 | 1.1233 | 1.1179 |

Shift of Q when one element of the corner is set back to tt's (the supply to 1.65 V):

| corner | set back to tt | q_low | q | q_high |
|---|---|---|---|---|
| tt | supply | +0.0012 | +0.0062 | +0.0085 |
| slow_cold | hbt | +0.0085 | +0.0303 | +0.0434 |
| slow_cold | mim | +0.0246 | +0.0226 | +0.0215 |
| slow_cold | mos | -0.0073 | -0.0183 | -0.0287 |
| slow_cold | supply | +0.0044 | +0.0553 | +0.0803 |
| slow_cold | temperature | -0.0073 | +0.0407 | +0.0656 |
| fast_hot | hbt | -0.0051 | -0.0026 | -0.0021 |
| fast_hot | mim | -0.0267 | -0.0273 | -0.0275 |
| fast_hot | mos | +0.0058 | +0.0062 | +0.0062 |
| fast_hot | temperature | +0.0030 | +0.0028 | +0.0028 |

### Schematic, one mechanism at a time

| change | corner | fc (MHz) | q_low | q | q_high |
|---|---|---|---|---|---|
| as drawn | tt | 30.60 | 1.0353 | 1.0390 | 1.0385 |
| as drawn | slow_cold | 26.87 | 1.0208 | 0.9893 | 0.9706 |
| as drawn | fast_hot | 34.30 | 1.0426 | 1.0487 | 1.0498 |
| sinks | tt | 31.49 | 1.0502 | 1.0526 | 1.0520 |
| sinks | slow_cold | 27.50 | 1.0371 | 1.0146 | 0.9970 |
| sinks | fast_hot | 35.45 | 1.0546 | 1.0579 | 1.0583 |
| sources | tt | 30.92 | 1.0356 | 1.0434 | 1.0448 |
| sources | slow_cold | 28.01 | 1.0238 | 1.0327 | 1.0341 |
| sources | fast_hot | 34.30 | 1.0426 | 1.0487 | 1.0498 |
| replica 16 | tt | 30.60 | 1.0353 | 1.0390 | 1.0385 |
| replica 16 | slow_cold | 26.87 | 1.0208 | 0.9893 | 0.9706 |
| replica 16 | fast_hot | 34.30 | 1.0426 | 1.0487 | 1.0498 |
| replica 8 | tt | 30.59 | 1.0360 | 1.0407 | 1.0409 |
| replica 8 | slow_cold | 26.77 | 1.0218 | 1.0002 | 0.9918 |
| replica 8 | fast_hot | 34.29 | 1.0432 | 1.0493 | 1.0505 |
| replica 4 | tt | 30.57 | 1.0369 | 1.0428 | 1.0442 |
| replica 4 | slow_cold | 26.61 | 1.0231 | 1.0204 | 1.0312 |
| replica 4 | fast_hot | 34.29 | 1.0438 | 1.0499 | 1.0512 |
| replica 2 | tt | 30.55 | 1.0378 | 1.0458 | 1.0491 |
| replica 2 | slow_cold | 26.33 | 1.0245 | 1.0589 | 1.1028 |
| replica 2 | fast_hot | 34.28 | 1.0444 | 1.0506 | 1.0519 |

## 97962d0

From `build/extracted/log_lowpass.spice` and `build/netlist/log_lowpass.spice`.

97962d0: Q 1.0748 (q at slow_cold) to 1.1316 (q_low at fast_hot), spread 0.0568, centre 1.1032

97962d0: fc 18.23 MHz at slow_cold to 21.65 MHz at fast_hot, centre 19.94 MHz

97962d0: largest shift at tt: supply +0.0032 on q_high

97962d0: largest shift at slow_cold: mos -0.0597 on q_high

97962d0: largest shift at fast_hot: mim -0.0286 on q_high

### Extracted section, one corner element at a time

| section | corner | fc (MHz) | q_low | q | q_high |
|---|---|---|---|---|---|
| as drawn | tt | 20.03 | 1.1165 | 1.1077 | 1.1041 |
| as drawn | slow_cold | 18.23 | 1.0956 | 1.0748 | 1.0749 |
| as drawn | fast_hot | 21.65 | 1.1316 | 1.1228 | 1.1194 |

Shift of Q when one element of the corner is set back to tt's (the supply to 1.65 V):

| corner | set back to tt | q_low | q | q_high |
|---|---|---|---|---|
| tt | supply | +0.0006 | +0.0028 | +0.0032 |
| slow_cold | hbt | +0.0059 | +0.0177 | +0.0254 |
| slow_cold | mim | +0.0260 | +0.0259 | +0.0263 |
| slow_cold | mos | -0.0077 | -0.0331 | -0.0597 |
| slow_cold | supply | +0.0025 | +0.0189 | +0.0160 |
| slow_cold | temperature | -0.0087 | +0.0114 | +0.0143 |
| fast_hot | hbt | -0.0027 | -0.0005 | -0.0000 |
| fast_hot | mim | -0.0279 | -0.0286 | -0.0286 |
| fast_hot | mos | +0.0057 | +0.0063 | +0.0064 |
| fast_hot | temperature | +0.0033 | +0.0031 | +0.0033 |

### Schematic, one mechanism at a time

| change | corner | fc (MHz) | q_low | q | q_high |
|---|---|---|---|---|---|
| as drawn | tt | 30.39 | 1.0346 | 1.0409 | 1.0420 |
| as drawn | slow_cold | 26.78 | 1.0218 | 1.0182 | 1.0220 |
| as drawn | fast_hot | 34.05 | 1.0403 | 1.0465 | 1.0478 |
| sinks | tt | 31.46 | 1.0472 | 1.0508 | 1.0507 |
| sinks | slow_cold | 27.71 | 1.0352 | 1.0218 | 1.0100 |
| sinks | fast_hot | 35.39 | 1.0501 | 1.0541 | 1.0547 |
| sources | tt | 30.69 | 1.0344 | 1.0426 | 1.0441 |
| sources | slow_cold | 27.80 | 1.0233 | 1.0330 | 1.0348 |
| sources | fast_hot | 34.05 | 1.0403 | 1.0465 | 1.0478 |
| replica 16 | tt | 30.41 | 1.0330 | 1.0378 | 1.0378 |
| replica 16 | slow_cold | 26.93 | 1.0197 | 0.9988 | 0.9840 |
| replica 16 | fast_hot | 34.06 | 1.0392 | 1.0453 | 1.0465 |
| replica 8 | tt | 30.40 | 1.0338 | 1.0392 | 1.0396 |
| replica 8 | slow_cold | 26.88 | 1.0207 | 1.0058 | 0.9972 |
| replica 8 | fast_hot | 34.05 | 1.0397 | 1.0459 | 1.0471 |
| replica 4 | tt | 30.39 | 1.0346 | 1.0409 | 1.0420 |
| replica 4 | slow_cold | 26.78 | 1.0218 | 1.0182 | 1.0220 |
| replica 4 | fast_hot | 34.05 | 1.0403 | 1.0465 | 1.0478 |
| replica 2 | tt | 30.37 | 1.0354 | 1.0431 | 1.0454 |
| replica 2 | slow_cold | 26.62 | 1.0231 | 1.0418 | 1.0688 |
| replica 2 | fast_hot | 34.04 | 1.0409 | 1.0472 | 1.0484 |

