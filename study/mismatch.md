# Q and THD under mismatch

Q of the section is set by the E+ gains. Each gain is the PMOS source current times the area of its E+ transistor over the area of the level shift Q_L that drives it, and Q^2 = g1b g2a / g2b^2. In ln Q the damping E+ transistors of integrator 2 (g2b) enter with weight 1, and the feedback E+ transistors of integrator 1, the input E+ transistors of integrator 2 and the X1 and X2 level shifts with weight 1/2. The kit's mismatch model gives every npn13G2 instance its own area factor agauss(1, 0.1) whatever its Nx, so a junction of k instances has a 10%/sqrt(k) area spread.

The drawn section has k = 16 Nx = 1 instances in every Q-setting junction (the level shifts, the replica and the E+ transistors). The other arrays are, per side, QD 16 x Nx=4, QO 16 x Nx=4, QPA 16 x Nx=2, QPB 16 x Nx=2, with C1 = 24 and C2 = 18 units of cap_cmim. Each variant below is a copy of `build/netlist/log_lowpass.spice` with instance arrays rewritten. The Q-setting arrays are found in the netlist as every npn13G2 array that is a diode into a node other than VSS or has its collector on VDD. The schematics are not changed.

This file is written by `python3 study/mismatch.py run`. Its raw figures are kept in `build/study/mismatch/results.json`, and `python3 study/mismatch.py write` rewrites the file from them.

## Testbenches

The Q table uses the project's ac bench and the THD table its thd bench (`build/bench/ac.spice`, `build/bench/thd.spice`), each with its copy of the section replaced by the variant, at tt (VDD = 1.5 V, 27 C, I_TUNE = 10 uA PTAT). Sample N is `.option seed=N` for N = 1 to 20 with the `_mismatch` libraries of every device family, as the sign-off tool runs them, and the HBT-only and MOS-only rows use the mismatch library of that family alone. Nominal is the same netlist without mismatch. The run made 189 ngspice runs, three at a time with one thread each. Of these, 3 printed the HBT model's warning that its temperature limiting function received NaN during gmin stepping, and went on to print every figure.

## Q

| k | mismatch | Q nominal | Q min | Q max | Q mean | Q sigma | outside | fc min (MHz) | fc max (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 4 | all | 1.0303 | 0.9521 | 1.1529 | 1.0421 | 0.0564 | 5 of 20 | 18.93 | 21.19 |
| 8 | all | 1.0518 | 0.9715 | 1.0969 | 1.0462 | 0.0336 | 1 of 20 | 19.13 | 21.34 |
| 16 | all | 1.0979 | 1.0342 | 1.1491 | 1.0891 | 0.0254 | 0 of 20 | 19.32 | 20.80 |
| 24 | all | 1.1461 | 1.0392 | 1.2012 | 1.1461 | 0.0332 | 0 of 20 | 18.94 | 19.96 |
| 32 (damping, X2 shift), 16 (rest) | all | 1.1952 | 1.1371 | 1.2650 | 1.1938 | 0.0325 | 2 of 20 | 18.92 | 20.08 |
| 16 | HBT only | 1.0979 | 1.0278 | 1.1532 | 1.0884 | 0.0332 | 0 of 20 | 19.33 | 20.45 |
| 16 | MOS only | 1.0979 | 1.0739 | 1.1298 | 1.0990 | 0.0130 | 0 of 20 | 19.80 | 20.19 |

Outside counts samples below 0.999 or above 1.221 (the q_mismatch row). Sigma is the sample standard deviation, and with 20 samples it is itself uncertain by about 16%.

Nominal Q rises with k, from 1.030 at k = 4 to 1.146 at k = 24, because every added instance puts its junction capacitance on the E+ base nodes and so adds excess phase. The capacitor ratio was chosen for k = 16, so at other counts the outside column mostly measures that shift. At k = 16 the samples span 1.0342 (seed 16) to 1.1491 (seed 3), 0.0352 above the lower limit and 0.0719 below the upper one. HBT mismatch alone gives a sigma of 0.0332 and MOS mismatch alone 0.0130, so the HBT areas set the spread. The damping row moves nominal Q to 1.1952 through the added capacitance on the BX2 base nodes, which costs more than its narrower spread gains.

## THD

The output transistors QO share their base-emitter voltage with the connection pair of integrator 2, so the state current is the current of the X2P side of that pair (the E+ currents into X2P) times the emitter area of QO over that of the pair side. The earlier state level has QD 8 x Nx=4, QO 8 x Nx=4, QPA 16 x Nx=4, QPB 16 x Nx=4 per side, with everything else as drawn. The state current is the DC current into OUTP from the op bench at tt without mismatch.

| variant | state current at tt (uA) | worst THD (dBc) | samples above -40 dBc |
|---|---|---|---|
| drawn sizes | 36.2 | -42.07 | 0 of 20 |
| earlier state level | 9.9 | -36.22 | 9 of 20 |

A sample counts against the thd_mismatch row when its THD lies above -40 dBc. At the drawn sizes (3.6 I_B) 0 of 20 samples lie above it. At the earlier state level (1.0 I_B) 9 of 20 samples lie above it. Mismatch in the pair and the output transistors lets even-order products through, and a larger state current keeps them smaller against the signal.

## Samples

| seed | Q at k = 16 | THD, drawn sizes (dBc) | THD, earlier state level (dBc) |
|---|---|---|---|
| 1 | 1.0782 | -50.66 | -40.84 |
| 2 | 1.0637 | -50.58 | -49.58 |
| 3 | 1.1491 | -46.85 | -48.15 |
| 4 | 1.0800 | -45.45 | -40.26 |
| 5 | 1.0772 | -42.07 | -50.91 |
| 6 | 1.0802 | -52.47 | -51.50 |
| 7 | 1.1038 | -44.47 | -43.56 |
| 8 | 1.1034 | -52.11 | -40.12 |
| 9 | 1.0659 | -54.19 | -39.73 |
| 10 | 1.1110 | -44.25 | -39.49 |
| 11 | 1.0769 | -52.22 | -45.71 |
| 12 | 1.0887 | -45.90 | -37.62 |
| 13 | 1.0698 | -44.19 | -36.86 |
| 14 | 1.1094 | -46.11 | -47.24 |
| 15 | 1.0757 | -44.37 | -38.48 |
| 16 | 1.0342 | -46.88 | -38.66 |
| 17 | 1.0766 | -50.15 | -36.70 |
| 18 | 1.1048 | -52.21 | -47.95 |
| 19 | 1.1123 | -46.62 | -38.35 |
| 20 | 1.1217 | -46.28 | -36.22 |
