# Seventh-order equiripple-phase prototype

The cascade of the next release is the seventh-order all-pole low-pass whose phase stays within +-0.05 degree of linear phase over the widest possible band. We recompute it from that definition with a Remez exchange on the phase error, with the linear phase fixed at a delay of 1 s. The solve starts from the Bessel filter, levels the error at eight alternation points (the last is the band edge) and widens the band until the ripple is exactly 0.05 degree. The band edge is then 6.9534 rad/s and the -3 dB frequency 3.1690 rad/s. The sections are renormalised to a -3 dB frequency of 1, which is how the thesis "Log-Domain Filter Design" gives them in chapter 5, table 5.1.

The numbers below are hand-copied from the output of `python3 study/prototype.py --compare tests/fixtures/thesis_table_5_1.csv`.

| section | w0, delay 1 s (rad/s) | fc, -3 dB = 1 | Q | table 5.1 fc | table 5.1 Q |
|---|---|---|---|---|---|
| real pole | 2.7300 | 0.8615 | | 0.861 | |
| low | 3.6365 | 1.1475 | 0.6810 | 1.47 | 0.68 |
| middle | 5.4436 | 1.7178 | 1.1142 | 1.718 | 1.11 |
| high | 7.3440 | 2.3175 | 2.0233 | 2.317 | 2.02 |

The poles at a -3 dB frequency of 1 rad/s are -0.8615, -0.8425 +- j0.7791, -0.7708 +- j1.5351 and -0.5727 +- j2.2456.

## Comparison

The comparison allows 1% on fc and 2% on Q, relative to the recomputed figure. The table prints frequencies to three or four digits (rounding below 0.06%) and Q to two or three (up to 0.74% for 0.68), so both tolerances sit well above rounding and still catch a wrong digit.

Six of the seven figures agree within 0.4%. The middle section has Q = 1.1142, which is 0.38% above the 1.11 that the section is designed for.

The low section does not agree. Table 5.1 gives fc = 1.47 where the recomputation gives 1.1475, 28% lower. We take 1.147 as right and the printed figure as missing a digit, because the thesis's own capacitors agree with it. In equation 5.30 the real pole is I_B/(C1 V_T) and the low section has w0 = I_B/(V_T sqrt(C2 C3)), so with table 5.2 (C1 = 4.9 pF, C2 = 5.4 pF, C3 = 2.5 pF) their ratio is 4.9/sqrt(5.4 x 2.5) = 1.334.

| ratio to the real pole | table 5.2 capacitors | recomputed | table 5.1 as printed |
|---|---|---|---|
| low section | 1.334 | 1.332 | 1.707 |
| middle section | 2.010 | 1.994 | 1.995 |
| high section | 2.685 | 2.690 | 2.691 |

The test `study.thesis.table` compares the printed table and stays in `tests/misses` for that row. The test `study.thesis.corrected` runs the same table with 1.147 and passes.
