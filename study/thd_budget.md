# THD budget of the cascade

The cascade's THD under mismatch is set by second harmonic. Without mismatch the balanced
filter leaves only a third harmonic near -64 dBc at fc/3. Each mismatched junction lets through
a second harmonic with its own sign and phase, and these add as phasors. Over the samples their
phases are unrelated, so the sections add in power. In the worst samples several groups happen to
line up. At the drawn counts the worst of 60 samples is -46.05 dBc, inside the -43 dBc that
design review R23 asks of the worst sample, so R23 needs no change of instance counts.

Every figure here is from the schematic netlist of commit 61b75c3 (cascade7 and its sub-blocks
as drawn, the capacitors before their refit) and the thd bench of commit 4ada8d2. No extracted
netlist exists for the cascade yet, so none of this has been run after extraction.

## Testbench

`bench/cascade7_thd.sch` is the section's thd bench with the cascade in place of the section. It
drives 0.5 I_B peak into each input pin in antiphase at 3.333 MHz (fc/3 of the nominal 10 MHz),
settles for 400 ns and takes exactly eight periods. The tone is fixed, not taken from an ac run,
because the row is written for fc/3 of the nominal fc. THD comes from ngspice's Fourier
analysis over harmonics 2 to 10 and again from `bench/thd_fft.py`, and the two agree within
0.01 dB on every run below. The bench is the `thd` entry of `signoff/cascade7.toml`, and
`tests/cascade_thd.test` runs it on an ideal stand-in with a known second harmonic.

A settling time of 1.5 us or 3 us instead of 400 ns moved the nominal THD at tt by less than
0.01 dB.

## Corners and mismatch

    signoff sim signoff/cascade7.toml thd --corner CORNER --schematic --samples 0 --out DIR -j 1
    signoff sim signoff/cascade7.toml thd --corner tt --schematic --samples 20 --out DIR -j 3
    signoff sim signoff/cascade7.toml thd --corner tt --schematic --samples 60 --out DIR -j 3

| run | THD (dBc) | second harmonic (dBc) | third harmonic (dBc) | output swing (uA peak to peak) |
|---|---|---|---|---|
| tt | -64.35 | -133.6 | -64.36 | 17.84 |
| slow_cold | -61.39 | -127.5 | -61.40 | 14.17 |
| fast_hot | -66.20 | -130.4 | -66.21 | 22.02 |
| tt, worst of 20 samples (seed 19) | -46.32 | -46.37 | -65.62 | 17.01 |
| tt, worst of 60 samples (seed 26) | -46.05 | -46.11 | -65.17 | 18.86 |

Over the 60 samples the THD has a mean of -54.22 dBc and a standard deviation of 4.65 dB, and its
best sample is -63.47 dBc. No sample lies above -43 dBc and two lie above -47 dBc (seeds 26 and 19).
The rms second harmonic over the samples is -52.36 dBc. Seeds 1 to 20 of the 60-sample run
reproduce the 20-sample run exactly, and the 20-sample run gives a worst of -46.32 dBc, a mean of
-54.49 dBc and an rms second harmonic of -52.51 dBc.

The swing column shows that the gain at 3.333 MHz moves by about -2.0 dB at slow_cold and +1.8 dB at
fast_hot. The ac and tune benches cover that.

Design review R23 expected the cascade near -40.7 dBc on average and -37.7 dBc in the worst of
60, by scaling the section's own THD by its count of connection pairs. In place, each section
contributes much less than the section does on its own bench (next table), so that scaling does
not hold for the cascade. The section's bench was not run at 3.333 MHz to find out why.

## Mismatch in one group at a time

The kit switches a device's mismatch off with `mm_ok=0`, but that skips its random draws, so
every later device in the netlist takes another device's draws and the sample is a different one.
A group run with `mm_ok=0` therefore does not show that group's share of a given sample.
`study/cascade_groups.py` copies the kit's npn13G2, sg13_hv MOS and cap_cmim cells so that every
device always draws and the deviation is weighted by `mmon=1` or `0`. Every cell also gets a
copy of its own for each instance path, so a group is named by path patterns (`xlow/*`,
`*/XQP*`). On signoff's deck of a sample, the copy with every device on gives the sample's THD to
the last printed digit (seed 19, -46.31809606 dBc), and with every device off the nominal THD.
`tests/cascade_groups.test` covers the rewriting, the draw order and the sums. The group tables
below were run with the same rewriting before it was moved into `study/cascade_groups.py`, and
the script reproduces two of those runs (seed 19 with every device, seed 7 with the low section)
to the last printed digit.

    python3 study/cascade_groups.py run --source DIR/spec/thd --out DIR --results RESULTS -j 3 < JOBS
    python3 study/cascade_groups.py summary --source DIR/spec/thd --results RESULTS PART...

DIR is the folder of the 60-sample run. A job is a JSON line with a label, a seed and the path
patterns that keep their mismatch. The second harmonic of every run is kept as a phasor against
the fundamental, so the parts of a sample can be summed as phasors, powers or magnitudes.

### By section, seeds 1 to 20

The five parts cover every device exactly once (1668 devices). The capacitors of a section go
with it, and the ends are the bias tree, the log inputs, their level shifts and the antilog
outputs.

| part | patterns | devices | worst THD (dBc) | mean THD (dBc) | rms second harmonic (dBc) |
|---|---|---|---|---|---|
| real pole | `xpole/*`, `XCPP*`, `XCPN*` | 284 | -54.66 | -60.22 | -60.95 |
| low | `xlow/*`, `XCL*` | 500 | -49.46 | -57.96 | -57.06 |
| middle | `xmiddle/*`, `XCM*` | 384 | -51.08 | -61.52 | -61.57 |
| high | `xhigh/*`, `XCH*` | 368 | -54.78 | -60.38 | -60.74 |
| ends | `xbias/*`, `xinp/*`, `xinn/*`, `xsinp/*`, `xsinn/*`, `xoutp/*`, `xoutn/*` | 132 | -59.41 | -62.89 | -67.74 |
| whole cascade | every device | 1668 | -46.32 | -54.49 | -52.51 |

A section's THD includes the nominal third harmonic of -64.4 dBc, so its mean sits close to that
floor. Every section stays under the -47 dBc of R23 in all 20 samples. The low section is the
largest part, about 4 dB above the others in rms.

How the parts add, over the same 20 samples:

| sum of the five parts | second harmonic (dBc) |
|---|---|
| the whole cascade, rms over the samples | -52.51 |
| powers of the parts' rms values | -53.49 |
| magnitudes of the parts' rms values | -47.01 |
| rms of the phasor sum less the whole cascade, per sample | -72.43 |

Per sample the phasor sum of the parts matches the whole cascade, with an rms difference 19.9 dB
below the rms of the whole (seed 19: -46.29 against -46.37 dBc), so the second harmonic is linear
in the mismatch. The mean
cosine between two parts' phasors is 0.033 over the 200 pairs, so the phases are unrelated, and
the power sum is within 1 dB of the whole cascade while the magnitude sum overstates it by 5.5 dB.
The worst sample lies 6.1 dB above the rms over 20 samples and 6.3 dB above it over 60. So a
worst of 60 at -43 dBc needs an rms second harmonic of about -49.3 dBc, and the cascade has
-52.4 dBc. Because the parts add in power, that budget can be split between sections as powers
(for example -56.3 dBc rms for each of five equal parts).

### By junction group, worst samples

The same runs by kind of device across the whole cascade, on the four worst of the 60 samples.
The share is the projection of the group's phasor on that of the whole sample, so the shares of a
sample add up to about 100% and a group against the others is negative.

| group | patterns | devices | seed 26 | seed 19 | seed 40 | seed 34 |
|---|---|---|---|---|---|---|
| whole cascade | every device | 1668 | -46.11 | -46.37 | -47.22 | -47.72 |
| E+ transistors | `*/XQE*` | 448 | -50.91 (57%) | -55.88 (33%) | -55.37 (38%) | -63.45 (16%) |
| connection pairs | `*/XQP*` | 224 | -50.70 (53%) | -58.78 (24%) | -55.14 (31%) | -53.10 (51%) |
| section level shifts | `x[plmh]*/xs*/XQL*` | 224 | -60.17 (-18%) | -57.90 (24%) | -62.35 (13%) | -54.51 (40%) |
| antilog outputs QO | `xoutp/*`, `xoutn/*` | 32 | -61.59 (15%) | -61.32 (17%) | -58.32 (26%) | -66.39 (-9%) |
| PMOS sources | `x[plmh]*/XMPB*` | 56 | -72.23 (-5%) | -71.32 (6%) | -69.61 (-7%) | -72.87 (5%) |
| NMOS sinks | `x[plmh]*/XMK*` | 56 | -75.41 (-1%) | -70.63 (-5%) | -75.83 (-2%) | -79.02 (-1%) |
| input level shifts | `xsinp/*`, `xsinn/*` | 32 | -76.36 (1%) | -72.56 (0%) | -82.34 (1%) | -81.26 (1%) |
| log inputs QD | `xinp/*`, `xinn/*` | 32 | -85.35 (0%) | -97.95 (0%) | -83.01 (-1%) | -92.70 (0%) |
| bias tree | `xbias/*` | 36 | -84.68 (-1%) | -95.23 (0%) | -90.47 (-1%) | -88.38 (0%) |
| MIM capacitors | `XC*` | 528 | -114.0 (0%) | -119.9 (0%) | -111.1 (0%) | -107.8 (0%) |

Figures are the second harmonic in dBc, with the share in parentheses. The E+ transistors, the
connection pairs and the section level shifts carry the THD, the antilog outputs a smaller part,
and the MOS arrays, the input cells, the bias tree and the capacitors at most 7% each. In seed 26
the E+ transistors and the pairs each alone sit about 4.7 dB below the sample, and their power sum
(-47.35 dBc) is 1.2 dB below it, so this worst sample is one where they line up.

Within the sections, the shares in the two worst samples:

| section | level shifts, seed 26 | E+, seed 26 | pairs, seed 26 | level shifts, seed 19 | E+, seed 19 | pairs, seed 19 |
|---|---|---|---|---|---|---|
| real pole | 0% | 3% | 24% | 1% | 0% | 1% |
| low | -23% | 34% | 9% | -1% | 25% | 19% |
| middle | 0% | 15% | 6% | 0% | 3% | 6% |
| high | 4% | 3% | 15% | 24% | 6% | -2% |

No single array sets the worst samples. The low section's E+ transistors come up in both, and
otherwise the groups that line up differ from sample to sample.

## Counts and area

The drawn counts meet both forms of the R23 target: the worst of 60 samples of the cascade is
-46.05 dBc (at most about -43 dBc asked) and the worst in-place section is -49.46 dBc (the low
section, about -47 dBc asked). No count was changed, and no schematic copy with other counts was
run. Because the parts add in power and a group's area spread goes as one over the square root of
its instance count, doubling every count of a group would take about 3 dB off that group's power.
That figure is an estimate, and no run checks it.

The array areas below use the per-unit areas of the section's drawn arrays in study/area.md
(section "Budget of the drawn section"), that is the array with its dummies, tracks and guard ring
over its signal devices. An Nx = 1 npn13G2 takes 47.4 um2 (48.1 um2 in the pairs quad), an
Nx = 4 npn13G2 102.7 um2, a PMOS source unit (W = 40 um, L = 1 um, ng = 4) 106.3 um2, an NMOS
sink unit (W = 30 um, L = 4 um, ng = 2) 216.8 um2 and an 8.2 um MIM unit 162.5 um2.

| part | level shifts | E+ | pairs | Nx = 4 | PMOS | NMOS | MIM | junction arrays (um2) | MIM (um2) | total (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| real pole | 32 | 64 | 32 | 0 | 8 | 8 | 140 | 8669 | 22756 | 31425 |
| low | 64 | 128 | 64 | 0 | 16 | 16 | 212 | 17339 | 34459 | 51797 |
| middle | 64 | 128 | 64 | 0 | 16 | 16 | 96 | 17339 | 15604 | 32942 |
| high | 64 | 128 | 64 | 0 | 16 | 16 | 80 | 17339 | 13003 | 30342 |
| ends | 48 | 0 | 0 | 64 | 16 | 4 | 0 | 11416 | 0 | 11416 |
| cascade | 272 | 448 | 224 | 64 | 72 | 60 | 528 | 72100 | 85822 | 157922 |

The ends' level shifts are the 32 input level shifts and the 16 QLR of the bias tree. The arrays
add up to 157,922 um2, and with the section's packing ratio of 1.089 that is about 172,000 um2,
above the 160,000 um2 area row. The MIM per unit is the section's 6 x 8 map, where the dummy ring
takes a third of the array. The MIM arrays of the cascade are larger, so their ring share is
smaller. At the 84.6 um2 pitch area of a unit alone the MIM would take 44,700 um2 and the whole
about 127,000 um2. The area row must therefore be judged on the refitted capacitors and their
real array plans, and the THD row asks for no extra area.
