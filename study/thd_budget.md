# THD budget of the cascade

The cascade's THD under mismatch is set by second harmonic. Without mismatch the balanced filter
leaves only a third harmonic, now -57.4 dBc at fc/3 and tt. Each mismatched junction lets through a
second harmonic with its own sign and phase, and these add as phasors. On the current design the
worst of 20 samples is -38.31 dBc (sample 16), outside the -40 dBc of the specification's
thd_mismatch row, and the worst of 60 is the same sample, against the -43 dBc that design review
R23 asks of the worst of 60. At 61b75c3 the worst of 60 was -46.05 dBc.

The probable cause named when the miss was first seen, that the MIM was halved while the nonlinear
junction capacitance on the capacitor nodes was not, was tested on samples 16, 20 and 1 and does
not hold for the second harmonic. The cause is the drive. The bench drives 0.5 I_TUNE, which was
0.5 I_B at 61b75c3, but the sections now run at I_B = I_TUNE/2, so the sections see a peak of a
whole I_B. At 0.25 I_TUNE the three samples come out 5.8 dB lower (section Cause).

Every figure here is from the schematic netlist of commit dcd3203 (the schematics of 77c164b, with
the sections at half of I_TUNE, the input level shifts doubled and the capacitors refitted in place)
and the thd bench of commit 4ada8d2. No extracted netlist exists for the cascade yet, so none of
this has been run after extraction.

## Testbench

`bench/cascade7_thd.sch` is the section's thd bench with the cascade in place of the section. It
drives 0.5 I_TUNE peak into each input pin in antiphase at 3.333 MHz (fc/3 of the nominal 10 MHz),
settles for 400 ns and takes exactly eight periods. The input log cells carry I_TUNE from the input
level shifts, so the drive is half of their current, as it was at 61b75c3. The sections' I_B is
now half of I_TUNE, so the same drive is a whole I_B inside the filter. The tone is fixed, not
taken from an ac run, because the row is written for fc/3 of the nominal fc. THD comes from
ngspice's Fourier analysis over harmonics 2 to 10 and again from `bench/thd_fft.py`, and the two
agree within 0.012 dB on every run below. The bench is the `thd` entry of `signoff/cascade7.toml`,
and `tests/cascade_thd.test` runs it on an ideal stand-in with a known second harmonic.

The settling time was checked on the design of 61b75c3 only, where 1.5 us or 3 us instead of
400 ns moved the nominal THD at tt by less than 0.01 dB.

## Corners and mismatch

    signoff sim signoff/cascade7.toml thd --corner tt,slow_cold,fast_hot --schematic --samples 0 --out DIR -j 2
    signoff sim signoff/cascade7.toml thd --corner tt --schematic --samples 60 --out DIR -j 3

The 60-sample run uses signoff's default seeds, so its samples 1 to 20 are those of
`signoff run signoff/cascade7.toml` and its first 20 reproduce that run's -56.75 to -38.31 dBc.

| run | THD (dBc) | second harmonic (dBc) | third harmonic (dBc) | output swing (uA peak to peak) |
|---|---|---|---|---|
| tt | -57.41 | -140.7 | -57.42 | 18.05 |
| slow_cold | -55.70 | -138.5 | -55.70 | 15.61 |
| fast_hot | -58.66 | -138.5 | -58.67 | 22.08 |
| tt, worst of 20 samples (sample 16) | -38.31 | -38.36 | -57.87 | 20.67 |
| tt, worst of 60 samples (sample 16) | -38.31 | -38.36 | -57.87 | 20.67 |

| samples | worst (dBc) | mean (dBc) | standard deviation (dB) | best (dBc) | rms second harmonic (dBc) | above -40 dBc | above -43 dBc |
|---|---|---|---|---|---|---|---|
| 1 to 20 | -38.31 | -47.96 | 4.68 | -56.75 (sample 4) | -45.82 | 16 | 16, 20, 1 |
| 1 to 60 | -38.31 | -48.32 | 4.26 | -57.04 (sample 56) | -46.66 | 16 | 16, 41, 20, 1, 38, 31 |

Against 61b75c3 the nominal third harmonic rose by 7 dB (from -64.35 dBc) and the rms second
harmonic over 60 samples by 5.7 dB (from -52.36 dBc). The worst sample lies 7.5 dB above the rms
over 20 samples and 8.3 dB above it over 60 (6.1 and 6.3 dB at 61b75c3). Samples 20 and 1, at
-41.32 and -41.40 dBc, are the next two of the first 20.

The swing column shows that the gain at 3.333 MHz moves by about -1.3 dB at slow_cold and +1.7 dB at
fast_hot. The ac and tune benches cover that.

## Mismatch in one group at a time

The kit switches a device's mismatch off with `mm_ok=0`, but that skips its random draws, so
every later device in the netlist takes another device's draws and the sample is a different one.
`study/cascade_groups.py` copies the kit's npn13G2, sg13_hv MOS and cap_cmim cells so that every
device always draws and the deviation is weighted by `mmon=1` or `0`. Every cell also gets a
copy of its own for each instance path, so a group is named by path patterns (`xlow/*`,
`*/XQP*`). `tests/cascade_groups.test` covers the rewriting, the draw order and the sums. On the
deck of sample 16 the copy with every device on gives -38.31294542 dBc, the sample's THD to the
last printed digit.

    python3 study/cascade_groups.py run --source DIR/spec/thd --out DIR --results RESULTS -j 3 < JOBS
    python3 study/cascade_groups.py summary --source DIR/spec/thd --results RESULTS PART...

DIR is the folder of the 60-sample run. A job is a JSON line with a label, a sample and the path
patterns that keep their mismatch. The second harmonic of every run is kept as a phasor against
the fundamental. The share in the tables below is the projection of a part's phasor on that of the
whole sample, so the shares of a sample add up to about 100% and a part against the others is
negative.

### By section, samples 16, 20 and 1

The five parts cover every device exactly once (1444 devices). The capacitors of a section go with
it, and the ends are the bias tree, the log inputs, their level shifts and the antilog outputs.

| part | patterns | devices | sample 16 | sample 20 | sample 1 |
|---|---|---|---|---|---|
| whole cascade | every device | 1444 | -38.36 | -41.42 | -41.52 |
| real pole | `xpole/*`, `XCPP*`, `XCPN*` | 208 | -50.25 (17%) | -55.27 (18%) | -52.26 (25%) |
| low | `xlow/*`, `XCL*` | 382 | -58.88 (4%) | -44.51 (68%) | -48.64 (43%) |
| middle | `xmiddle/*`, `XCM*` | 346 | -46.21 (38%) | -54.92 (-13%) | -48.09 (30%) |
| high | `xhigh/*`, `XCH*` | 332 | -49.69 (25%) | -47.49 (30%) | -68.19 (-4%) |
| ends | `xbias/*`, `xinp/*`, `xinn/*`, `xsin*/*`, `xoutp/*`, `xoutn/*` | 176 | -57.20 (11%) | -74.88 (2%) | -60.20 (8%) |

Figures are the second harmonic in dBc, with the share in parentheses. Per sample the phasor sum
of the five parts matches the whole cascade, with an rms difference over the three samples of
-66.43 dBc, 26 dB below the samples' own -40.17 dBc, so the second harmonic is still linear in the
mismatch. No one section sets the worst samples. In sample 16 the middle, high and pole sections
line up, and in sample 20 the low section carries two thirds.

### By junction group

| group | patterns | devices | sample 16 | sample 20 | sample 1 |
|---|---|---|---|---|---|
| connection pairs | `*/XQP*` | 224 | -45.05 (44%) | -45.52 (57%) | -46.38 (50%) |
| E+ transistors | `*/XQE*` | 448 | -54.96 (15%) | -48.70 (43%) | -57.23 (16%) |
| section level shifts | `x[plmh]*/xs*/XQL*` | 224 | -54.18 (16%) | -66.53 (4%) | -53.10 (22%) |
| antilog outputs QO | `xoutp/*`, `xoutn/*` | 32 | -56.84 (12%) | -77.99 (1%) | -58.36 (4%) |
| PMOS sources | `x[plmh]*/XMPB*` | 56 | -59.76 (6%) | | |
| NMOS sinks | `x[plmh]*/XMK*` | 56 | -67.84 (3%) | | |
| bias tree | `xbias/*` | 48 | -74.96 (-1%) | | |
| input level shifts | `xsin*/*` | 64 | -85.44 (0%) | | |
| log inputs QD | `xinp/*`, `xinn/*` | 32 | -88.53 (0%) | | |
| MIM capacitors | `XC*` | 260 | -107.1 (0%) | -102.9 (0%) | -99.7 (0%) |

Samples 20 and 1 were run for the first four groups and the MIM only. The connection pairs carry
about half of every worst sample, and the E+ transistors and the section level shifts most of the
rest. The MOS arrays, the input cells, the bias tree and the capacitors stay at 6% or less.

Within the sections, the shares in sample 16:

| section | level shifts | E+ | pairs |
|---|---|---|---|
| real pole | 6% | -1% | 11% |
| low | 2% | 6% | -6% |
| middle | 0% | 5% | 32% |
| high | 7% | 5% | 8% |

The middle section's pairs (64 units) are the largest single array of the worst sample.

## Cause

Every probe below is a copy of the sample's signoff deck and cells in the run folder, with the same
draws. The HBT factors scale the kit's `vbic_cje` (base-emitter depletion capacitance) or
`vbic_cjc` and `vbic_cjcp` (base-collector and collector-substrate) in a copy of its HBT corner
library. "MIM x2, I_TUNE x2" doubles every capacitor's area and the bench's tune, which keeps fc and
halves the junction share of every capacitor node. "MIM of 61b75c3, I_TUNE x2" gives every node the
MIM area that it had at 61b75c3 (from x1.37 on the high section's X1 to x3.14 on its X2) and runs
every device at the per-unit current of 61b75c3.

| probe | nominal third harmonic | sample 16 | sample 20 | sample 1 |
|---|---|---|---|---|
| as drawn | -57.42 | -38.36 | -41.42 | -41.52 |
| CJE x0.5 | -58.31 | -38.66 | -41.56 | -42.04 |
| CJC and CJCP x0.5 | -57.80 | -38.53 | | |
| MIM x2, I_TUNE x2 | -60.62 | -38.76 | -40.70 | -41.93 |
| MIM of 61b75c3, I_TUNE x2 | -60.19 | -38.17 | -40.40 | -42.25 |

Figures are in dBc, the sample columns the second harmonic. Halving the junction share or restoring
the capacitors of 61b75c3 moves the worst samples' second harmonic by at most 1.0 dB, and in either
direction, while sample 16 lies 4.6 dB above -43 dBc. The junction capacitance is therefore not what
sets the mismatch THD. It does set part of the nominal third harmonic, which falls by 3.2 dB when
the junction share is halved.

In the last two probes the bench's drive doubles with I_TUNE, so the drive over the sections' I_B
stays at one. A probe at half the drive, 0.25 I_TUNE or 0.5 I_B of the sections, on the deck as
drawn:

| drive (peak) | nominal third harmonic | sample 16 | sample 20 | sample 1 | output swing at tt (uA peak to peak) |
|---|---|---|---|---|---|
| 0.5 I_TUNE, the bench | -57.42 | -38.36 | -41.42 | -41.52 | 18.05 |
| 0.25 I_TUNE | -71.06 | -44.14 | -47.13 | -47.33 | 9.04 |

The second harmonic falls by 5.8 dB in every sample and the third by 13.6 dB, as a second and a
third harmonic do when the drive halves. That matches the 5.7 dB rise of the rms second harmonic
since 61b75c3. At 61b75c3 the sections ran at I_TUNE and the output swing at tt was 17.84 uA peak
to peak for an I_B of 12.5 uA. Now it is 18.05 uA for an I_B of 6.25 uA. At 0.25 I_TUNE sample 16
gives THD -44.14 dBc, close to the -46.05 dBc worst of 60 at 61b75c3, and the nominal THD -71.06 dBc.
The 60 samples were not run at that drive.

## What the next issue should change

The thd rows are the next issue's. The specification's row asks for 0.5 I_B on each input pin, and
since 47b3aaa the bench's `0.5*i(vit)` is twice that whenever I_B means the sections' current. The
bench should drive `0.25*i(vit)`, or read the drive from the sections' source units over the ITUNE
diode's, and `tests/cascade_thd.test` keeps its stand-in at the same fraction. That costs no
instance and no current. The rows and the worst of 60 then have to be run again, and by the three
samples here the worst of 20 would sit near -44 dBc, inside the -40 dBc row. Sample 16, the worst
of 60 at the present drive, would sit 1.1 dB inside the -43 dBc that R23 asks of the worst of 60.

If the row is read as 0.5 I_TUNE instead, the sections must carry a whole I_B of signal, and the
counts would have to carry the row. The connection pairs come first, because they hold about half
of each worst sample. Because the second harmonic is linear in the mismatch and a group's spread goes
as one over the square root of its instance count, doubling a group takes about 3 dB off its own
phasor and its share of a sample by about 29%. These are estimates on sample 16 at the bench's
present drive, and no schematic copy with other counts was run.

| change | units added | arrays (um2) | packed (um2) | sample 16, estimate (dBc) |
|---|---|---|---|---|
| middle section's pairs doubled (16 to 32 units a device) | 64 Nx = 1 | 3,076 | 3,347 | about -39.2 |
| every section's pairs doubled | 224 Nx = 1 | 10,767 | 11,716 | about -39.6 |
| every section's pairs and E+ transistors doubled | 672 Nx = 1 | 32,302 | 35,148 | about -40.0 |

The last change takes almost all of the 38,391 um2 that the area budget (study/budget.md) leaves for
the boost and the gain stage and only just meets the -40 dBc row. The alternative is the current.
Running the sections at I_TUNE again, as at 61b75c3, restores its drive ratio for about 21 I_TUNE
(0.32 mA at fast_hot) more supply and twice the MIM, about 36,000 um2 more. For the area row the
drive fix is the only one of the three that fits.
