# Q and THD under mismatch

Q of the section is set by the E+ gains. Each gain is the PMOS source current times the area of its E+ transistor over the area of the level shift Q_L that drives it, and Q^2 = g1b g2a / g2b^2. In ln Q the damping E+ transistors of integrator 2 (g2b) enter with weight 1, and the feedback E+ transistors of integrator 1, the input E+ transistors of integrator 2 and the X1 and X2 level shifts with weight 1/2. The kit's mismatch model gives every npn13G2 instance its own area factor agauss(1, 0.1) whatever its Nx, so a junction of k instances has a 10%/sqrt(k) area spread.

The drawn section has k = 16 Nx = 1 instances in every Q-setting junction (the level shifts, the replica and the E+ transistors). The other arrays are, per side, QD 16 x Nx=4, QO 16 x Nx=4, QPA 16 x Nx=2, QPB 16 x Nx=2, with C1 = 15 and C2 = 5 units of cap_cmim. Each variant below is a copy of `build/netlist/log_lowpass.spice` with instance arrays rewritten. The Q-setting arrays are found in the netlist as every npn13G2 array that is a diode into a node other than VSS or has its collector on VDD. The schematics are not changed.

This file is written by `python3 study/mismatch.py run`. Its raw figures are kept in `build/study/mismatch/results.json`, and `python3 study/mismatch.py write` rewrites the file from them.

## Testbenches

The Q table uses the project's ac bench and the THD table its thd bench (`build/bench/ac.spice`, `build/bench/thd.spice`), each with its copy of the section replaced by the variant, at tt (VDD = 1.5 V, 27 C, I_TUNE = 10 uA PTAT). Sample N is `.option seed=N` for N = 1 to 20 with the `_mismatch` libraries of every device family, as the sign-off tool runs them, and the HBT-only and MOS-only rows use the mismatch library of that family alone. Nominal is the same netlist without mismatch. The run made 1733 ngspice runs, three at a time with one thread each. Of these, 1727 printed the HBT model's warning that its temperature limiting function received NaN during gmin stepping, and went on to print every figure.

| part | tables | ngspice runs | minutes | commit |
|---|---|---|---|---|
| base | Q, THD | 189 | 3.9 | 9801b0e |
| groups | junction groups | 960 | 27.1 | 9801b0e |
| counts | count candidates | 123 | 4.3 | 9801b0e |
| levers | THD levers, headroom | 461 | 15.9 | 9801b0e |

## Q

| k | mismatch | Q nominal | Q min | Q max | Q mean | Q sigma | outside | fc min (MHz) | fc max (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| 4 | all | 0.9317 | 0.8758 | 1.0354 | 0.9420 | 0.0491 | 16 of 20 | 31.78 | 35.95 |
| 8 | all | 0.9607 | 0.9060 | 1.0275 | 0.9563 | 0.0297 | 18 of 20 | 31.52 | 33.29 |
| 16 | all | 1.0226 | 0.9664 | 1.1249 | 1.0272 | 0.0341 | 2 of 20 | 30.48 | 32.67 |
| 24 | all | 1.0879 | 1.0590 | 1.1480 | 1.0980 | 0.0227 | 0 of 20 | 29.53 | 31.17 |
| 32 (damping, X2 shift), 16 (rest) | all | 1.1680 | 1.0773 | 1.2363 | 1.1652 | 0.0368 | 1 of 20 | 29.67 | 31.32 |
| 16 | HBT only | 1.0226 | 0.9568 | 1.0853 | 1.0115 | 0.0286 | 6 of 20 | 30.43 | 32.52 |
| 16 | MOS only | 1.0226 | 0.9975 | 1.0339 | 1.0205 | 0.0104 | 2 of 20 | 31.06 | 31.65 |

Outside counts samples below 0.999 or above 1.221 (the q_mismatch row). Sigma is the sample standard deviation, and with 20 samples it is itself uncertain by about 16%. The capacitors are set on the extracted section, where the wiring adds capacitance to every node, so this schematic netlist runs near 31 MHz with a nominal Q near 1.02, and its outside counts are not those of the extracted section.

Nominal Q rises with k, from 0.932 at k = 4 to 1.088 at k = 24, because every added instance puts its junction capacitance on the E+ base nodes and so adds excess phase. The capacitor ratio was chosen for k = 16, so at other counts the outside column mostly measures that shift. At k = 16 the samples span 0.9664 (seed 5) to 1.1249 (seed 20), 0.0326 below the lower limit and 0.0961 below the upper one. HBT mismatch alone gives a sigma of 0.0286 and MOS mismatch alone 0.0104, so the HBT areas set the spread. The damping row moves nominal Q to 1.1680 through the added capacitance on the BX2 base nodes.

## THD

The output transistors QO share their base-emitter voltage with the connection pair of integrator 2, so the state current is the current of the X2P side of that pair (the E+ currents into X2P) times the emitter area of QO over that of the pair side. The earlier state level has QD 8 x Nx=4, QO 8 x Nx=4, QPA 16 x Nx=4, QPB 16 x Nx=4 per side, with everything else as drawn. The state current is the DC current into OUTP from the op bench at tt without mismatch.

| variant | state current at tt (uA) | worst THD (dBc) | samples above -40 dBc |
|---|---|---|---|
| drawn sizes | 36.2 | -42.55 | 0 of 20 |
| earlier state level | 9.9 | -32.90 | 6 of 20 |

A sample counts against the thd_mismatch row when its THD lies above -40 dBc. At the drawn sizes (3.6 I_B) 0 of 20 samples lie above it. At the earlier state level (1.0 I_B) 6 of 20 samples lie above it. Mismatch in the pair and the output transistors lets even-order products through, and a larger state current keeps them smaller against the signal.

## Junction groups

Each row below switches the kit's mismatch on in one junction group and off everywhere else, on the drawn netlist at tt with the same seeds 1 to 20. The `_mismatch` libraries are loaded as before, and every npn13G2, sg13_hv MOS and cap_cmim instance outside the group gets the instance parameter `mm_ok=0`, which sets the standard deviation of its mismatch draws to zero. The integrator, the level shift and the other cells are shared by several instances in the netlist, so each instance of the section first gets a copy of its cell of its own. The offset is the signed difference of the two output currents of the op bench over I_B, so its sigma is not folded by the sign as the op bench's offset_pct is. A trial with every device switched off and seed 1 gave the nominal figures of the ac and op benches exactly, so the switch leaves nothing on. A device with `mm_ok=0` skips its random draws, though, so every later device takes other numbers than in the all-groups run of the same seed (`study/thd_budget.md`, `study/gd_mismatch.md`). The sigmas below are each group's own spread over 20 draws, not its share of a given seed's sample.

| group | Q sigma | fc sigma (MHz) | THD sigma (dB) | THD worst (dBc) | DC gain sigma (dB) | offset sigma (% of I_B) |
|---|---|---|---|---|---|---|
| input level shift | 0.0005 | 0.011 | 0.12 | -50.10 | 0.170 | 4.03 |
| X1 level shift | 0.0128 | 0.321 | 0.61 | -48.53 | 0.001 | 0.08 |
| X2 level shift | 0.0101 | 0.300 | 1.45 | -45.85 | 0.171 | 14.77 |
| replica QLR | 0.0000 | 0.000 | 0.00 | -50.49 | 0.000 | 0.00 |
| E+ input, integrator 1 (QEA) | 0.0002 | 0.020 | 0.14 | -50.03 | 0.172 | 4.12 |
| E+ forward, integrator 2 (QEA) | 0.0127 | 0.302 | 0.68 | -48.41 | 0.001 | 0.09 |
| E+ feedback, integrator 1 (QEF) | 0.0128 | 0.319 | 1.16 | -46.93 | 0.167 | 14.80 |
| E+ damping, integrator 2 (QEF) | 0.0210 | 0.042 | 0.64 | -48.43 | 0.000 | 0.11 |
| connection pair 1 | 0.0041 | 0.079 | 1.34 | -46.29 | 0.014 | 18.78 |
| connection pair 2 | 0.0028 | 0.077 | 1.68 | -45.19 | 0.001 | 0.24 |
| QD | 0.0002 | 0.019 | 0.12 | -50.20 | 0.170 | 4.03 |
| QO | 0.0016 | 0.051 | 1.09 | -47.09 | 0.173 | 14.98 |
| PMOS sources | 0.0048 | 0.151 | 0.16 | -50.13 | 0.056 | 3.45 |
| NMOS sinks | 0.0072 | 0.086 | 0.07 | -50.32 | 0.071 | 2.66 |
| MIM capacitors | 0.0001 | 0.003 | 0.00 | -50.49 | 0.000 | 0.00 |
| all groups | 0.0341 | 0.526 | 1.93 | -42.55 | 0.385 | 26.18 |

Q is spread mostly by E+ damping, integrator 2 (QEF), E+ feedback, integrator 1 (QEF) and X1 level shift, and the groups' Q sigmas added in squares come to 0.0337 against 0.0341 with every group on. THD spreads most with connection pair 2, X2 level shift and connection pair 1, and DC gain and offset with connection pair 1, QO and E+ feedback, integrator 1 (QEF). Input level shift, E+ input, integrator 1 (QEA), QD and PMOS sources move the DC gain and offset but leave Q and THD at less than a fifth of their all-groups spread.

## Count candidates

Every group's mismatch is on together here, seeds 1 to 20, Q and THD from the same samples. The drawn row is the all-groups row of the table above. In (c) the X2 level shift is kept at 16 with the QEF arrays, because it drives them and the ratio of the two sets their gain. In (d) every PMOS source and the reference drawn as four units of W = 40 um, L = 2 um get two, and every NMOS sink and the replica's NMOS four units of W = 30 um, L = 4 um get two.

| variant | instances QL/QL X2/QEA/QEF | MOS units source/sink | Q nominal | Q min | Q max | Q sigma | Q outside | fc min (MHz) | fc max (MHz) | THD worst (dBc) | THD above -40 dBc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| (a) drawn | 16/16/16/16 | 4/4 | 1.0226 | 0.9664 | 1.1249 | 0.0341 | 2 of 20 | 30.48 | 32.67 | -42.55 | 0 of 20 |
| (b) every Nx=1 Q-setting array at 12 | 12/12/12/12 | 4/4 | 0.9912 | 0.9125 | 1.0230 | 0.0296 | 14 of 20 | 30.58 | 33.05 | -41.85 | 0 of 20 |
| (c) as (b), QEF and the X2 level shift at 16 | 12/16/12/16 | 4/4 | 1.0231 | 0.9415 | 1.0663 | 0.0316 | 8 of 20 | 30.48 | 32.60 | -42.17 | 0 of 20 |
| (d) as (c), MOS sources and sinks at half their units | 12/16/12/16 | 2/2 | 1.0016 | 0.9432 | 1.0610 | 0.0337 | 10 of 20 | 31.90 | 33.81 | -42.66 | 0 of 20 |

Q outside counts samples below 0.999 or above 1.221. The Q sigma goes from 0.0341 drawn to 0.0296 at 12 instances, 0.0316 with QEF at 16 and 0.0337 with the MOS arrays halved as well.

## THD levers

THD under mismatch limits the section, and the re-sized section must reach a worst of -41.5 dBc or better over 60 samples. These runs take fresh seeds, so no lever is chosen on the samples of the tables above. The pairs at Nx=1 keep their 16 instances, so the QO over pair area ratio goes from 2 to 4 and the state current doubles. With the capacitors as drawn that also takes junction capacitance off the X nodes, so a second row sets C1 and C2 again from nominal ac runs. Doubling C2 and halving the C1 area keeps the product C1 C2 of the MIM capacitors, but not their ratio. QO at Nx=8 doubles the state current too, and the output current with it.

| lever | seeds | C1/C2 units | fc (MHz) | Q | state current (uA) | THD nominal (dBc) | THD worst (dBc) | THD mean (dBc) | THD sigma (dB) | above -41.5 dBc |
|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 101 to 160 | 15/5 | 31.38 | 1.0226 | 36.2 | -50.49 | -39.75 | -47.12 | 2.51 | 2 of 60 |
| connection pairs at Nx=1 | 101 to 160 | 15/5 | 35.76 | 0.9850 | 70.6 | -53.74 | -43.04 | -50.34 | 2.57 | 0 of 60 |
| pairs at Nx=1, C1 17 and C2 8 units | 101 to 160 | 17/8 | 31.08 | 1.0194 | 70.6 | -54.64 | -43.76 | -50.86 | 2.53 | 0 of 60 |
| C2 doubled, C1 halved | 101 to 120 | 8 (7.75 um)/10 | 34.85 | 1.5771 | 36.2 | -45.99 | -40.80 | -44.32 | 1.42 | 1 of 20 |
| QO at Nx=8, pairs at Nx=2 | 101 to 120 | 15/5 | 29.14 | 1.0968 | 72.2 | -50.38 | -40.65 | -46.85 | 2.44 | 1 of 20 |

fc, Q, the state current and the nominal THD are from the netlist without mismatch. The second and third harmonic below are read from the Fourier table that the thd bench prints with its THD, for the nominal netlist and the two worst samples of each 60-sample row.

| lever | sample | THD (dBc) | second harmonic (dBc) | third harmonic (dBc) |
|---|---|---|---|---|
| drawn | nominal | -50.49 | -153.31 | -50.49 |
| drawn | 131 | -39.75 | -40.07 | -51.15 |
| drawn | 117 | -40.49 | -40.84 | -51.64 |
| connection pairs at Nx=1 | nominal | -53.74 | -139.59 | -53.75 |
| connection pairs at Nx=1 | 131 | -43.04 | -43.40 | -53.94 |
| connection pairs at Nx=1 | 117 | -43.62 | -43.95 | -54.97 |
| pairs at Nx=1, C1 17 and C2 8 units | nominal | -54.64 | -139.63 | -54.65 |
| pairs at Nx=1, C1 17 and C2 8 units | 131 | -43.76 | -44.11 | -54.84 |
| pairs at Nx=1, C1 17 and C2 8 units | 134 | -44.07 | -44.39 | -55.62 |

The source headroom is VDD less the drain voltage of the PMOS sources on the E+ base nodes (BX1P to BX2N), from `study/headroom.py`'s op bench at slow_cold (ss MOS, wcs HBT, resistors and MIM, 0 C, VDD = 1.5 V) with I_TUNE at 1.5 times nominal, at rest and at both signal peaks. The share is the least current of those sources as a share of I_TUNE.

| netlist | least headroom (mV) | node | case | drain (V) | least share of I_TUNE |
|---|---|---|---|---|---|
| drawn | 88.9 | BX2N | slow_cold_top_minus | 1.411 | 93.2% |
| connection pairs at Nx=1 | 77.0 | BX2N | slow_cold_top_minus | 1.423 | 89.5% |

Of the 60-sample rows, pairs at Nx=1, C1 17 and C2 8 units has the best worst THD, -43.76 dBc, 2.26 dB inside the target. In the drawn section's worst sample the second harmonic is -40.07 dBc and the third -51.15 dBc, while without mismatch the second is -153 dBc, so the even products that mismatch lets through set the worst samples. The pairs at Nx=1 take 11.9 mV of the source headroom at slow_cold.

## Samples

| seed | Q at k = 16 | THD, drawn sizes (dBc) | THD, earlier state level (dBc) |
|---|---|---|---|
| 1 | 1.0224 | -46.52 | -32.90 |
| 2 | 1.0165 | -48.31 | -43.31 |
| 3 | 1.0233 | -48.99 | -43.00 |
| 4 | 1.0369 | -48.93 | -41.19 |
| 5 | 0.9664 | -48.09 | -43.41 |
| 6 | 1.0136 | -48.05 | -39.88 |
| 7 | 1.0181 | -46.07 | -37.45 |
| 8 | 1.0656 | -44.15 | -42.16 |
| 9 | 1.0319 | -43.84 | -45.22 |
| 10 | 1.0044 | -47.16 | -41.54 |
| 11 | 1.0292 | -49.57 | -47.48 |
| 12 | 0.9831 | -48.05 | -47.88 |
| 13 | 1.0444 | -42.55 | -40.68 |
| 14 | 1.0090 | -45.39 | -40.96 |
| 15 | 1.0014 | -48.92 | -45.25 |
| 16 | 1.0683 | -48.20 | -40.74 |
| 17 | 1.0594 | -46.32 | -37.44 |
| 18 | 1.0103 | -47.16 | -42.56 |
| 19 | 1.0159 | -48.88 | -34.58 |
| 20 | 1.1249 | -48.23 | -35.54 |
