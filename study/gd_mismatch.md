# Group delay of the cascade under mismatch

The cascade misses the specification's group_delay_mismatch row (ac.gd_error_pct at most 5% on each of the 20 fixed samples at tt) at schematic level. This note finds which devices move the delay, checks the closed-form sizing estimate of the study "Cascade section order and group-delay budget" against simulation, and prices the sizing that would bring the worst sample to about 4%.

## Where the cascade stands

The ac bench at tt gives fc = 9.997 MHz and a group-delay error of 0.628%. On the 20 samples the error runs from 0.615% to 7.046%. Signoff numbers a sample by its seed (folder `tt_sample_N` runs with `seed=N`).

| sample | gd error (%) | fc (MHz) | low Q | middle Q | high f0 (MHz) | high Q |
|---|---|---|---|---|---|---|
| tt, no mismatch | 0.63 | 9.997 | 0.688 | 1.098 | 22.49 | 1.880 |
| 6 | 7.05 | 8.680 | 0.650 | 1.046 | 22.71 | 1.915 |
| 8 | 6.40 | 11.114 | 0.713 | 1.095 | 22.10 | 1.876 |
| 14 | 5.63 | 9.540 | 0.688 | 1.077 | 23.19 | 1.891 |
| 4 | 4.62 | 10.889 | 0.701 | 1.129 | 22.74 | 1.936 |
| 13 | 4.46 | 10.173 | 0.710 | 1.032 | 23.08 | 1.722 |
| 19 | 3.87 | 10.696 | 0.733 | 1.056 | 22.93 | 2.104 |
| 17 | 3.85 | 10.139 | 0.676 | 1.149 | 21.77 | 1.825 |
| 18 | 3.25 | 10.420 | 0.688 | 1.115 | 22.36 | 1.926 |

Three samples are over 5% (6, 8 and 14) and five over 4%. Samples 19, 18 and 17 are under 5% in this run, so the groups below were run on 6, 14 and 8 as well as on 19 and 18.

## Switching mismatch on by group

A device with `mm_ok=0` does not draw its random numbers at all, so every device after it in the netlist takes the draws meant for the devices before it. A run with one group switched on that way gives the group some other set of draws, not the ones it has in the sample. A trial on three npn13G2 instances showed it directly: with `mm_ok=0` on the first, the second and third took the first and second draws of the full run. The study "Q and THD under mismatch" switched its groups the same way, so its one-group spreads are valid draws of the kit's spread but do not belong to the seeds they are listed under.

We keep the draws in place instead. `study/gd_mismatch.py` adds copies of the kit's npn13G2, sg13_hv_pmos, sg13_hv_nmos and cap_cmim subcircuits to the probe netlist (named `_quiet`) in which every `agauss` call is still made and its deviation is multiplied by zero. Each device outside the group is pointed at the quiet copy, and each subcircuit instance of the cascade first gets a cell of its own. With every device on the quiet copies, sample 6 gives the nominal 0.628% and 9.997 MHz exactly, and with every device on the kit's models it gives its own 7.046% exactly. The same copies with a factor in place of the zero scale a group's deviations while keeping its draws, which stands for another instance count (a factor of sqrt(16/n) for n instances against 16) without redrawing the sample.

Each run reruns a sample's `run.sp` with an edited `cells.spice` and fits the sections with `bench/cascade7_fit.py`.

## Groups

Per section the groups are the level shifts (Q_L of X1 and of X2), the E+ transistors of each integrator (A for the forward input, F for the feedback), the connection pairs, the PMOS sources, the NMOS sinks and the MIM capacitors. The input group is the log diodes, the input level shifts and their sources (MPBINP, MPBINN). The bias tree is MPT, MPBR, QLR and MNR, also run one array at a time. The table lists every group that gives at least 1.0% on one of the five samples, with the nominal cascade at 0.63%.

| mismatch on in | sample 6 | sample 14 | sample 8 | sample 19 | sample 18 |
|---|---|---|---|---|---|
| every device (as run) | 7.05 | 5.63 | 6.40 | 3.87 | 3.25 |
| bias tree | 1.98 | 1.76 | 2.38 | 4.87 | 3.12 |
| bias MPBR | 0.45 | 0.54 | 3.15 | 3.14 | 1.13 |
| bias MNR | 2.93 | 1.86 | 0.32 | 2.12 | 2.55 |
| pole Q_L | 0.44 | 0.65 | 1.32 | 0.61 | 1.15 |
| pole E+ F | 1.30 | 1.57 | 0.59 | 0.42 | 1.56 |
| low Q_L X1 | 0.64 | 1.63 | 1.25 | 1.42 | 0.91 |
| low Q_L X2 | 0.70 | 1.08 | 0.75 | 0.81 | 0.68 |
| low E+ F1 | 1.89 | 0.77 | 2.69 | 0.78 | 1.73 |
| low E+ A2 | 1.65 | 0.90 | 1.66 | 1.31 | 1.35 |
| low E+ F2 | 0.87 | 1.37 | 1.28 | 2.25 | 0.46 |
| low PMOS | 0.46 | 0.41 | 1.07 | 0.84 | 0.61 |
| middle Q_L X2 | 0.86 | 0.76 | 0.61 | 0.65 | 1.37 |
| middle E+ F1 | 0.50 | 1.01 | 1.45 | 0.44 | 2.63 |
| middle E+ A2 | 1.02 | 0.65 | 0.50 | 0.90 | 1.26 |
| middle E+ F2 | 1.67 | 1.01 | 1.03 | 0.31 | 0.69 |
| middle PMOS | 0.96 | 1.15 | 0.98 | 0.47 | 0.67 |
| middle NMOS | 0.37 | 0.98 | 1.05 | 1.02 | 0.55 |
| high Q_L X2 | 3.08 | 2.36 | 2.00 | 1.66 | 0.47 |
| high E+ A2 | 0.97 | 0.71 | 1.03 | 0.87 | 0.85 |
| high E+ F2 | 1.59 | 0.84 | 0.57 | 0.97 | 0.56 |
| high PMOS | 0.92 | 0.45 | 0.67 | 0.58 | 1.35 |
| high NMOS | 0.57 | 0.61 | 0.63 | 0.82 | 1.11 |

Every other group stays at or below 0.97% on all five samples. The input, MPT, QLR, the E+ A of the pole and of every integrator 1 and every MIM array stay within 0.12 points of the nominal 0.63% (at most 0.72%), the output and the connection pairs at or below 0.90%. The input E+ of a section moves only its gain, the pairs cancel in the state difference and a MIM unit's 1% spread is shared by 8 to 35 units, so none of them sets a pole.

No single group carries a sample. The error comes from the Q-setting junctions of every section (both level shifts, F1, A2 and F2) at about 0.5 to 3 points each, and from the ratio of the sinks to the sources. MPBR and MNR set the current of every NMOS sink against every PMOS source at once, so they move every section's Q the same way, and the high section's Q about 3.4 times as much as the low one's (sample 19: MPBR alone +4.3% on high Q, +1.3% on low Q). MPT moves sources and sinks together and costs nothing.

### How the groups add

The section figures add up. The sum of every group's shift from the nominal fit (the bias tree once, without its parts) is within 1.1 points of the shift of the full sample for every f0 and Q below, and mostly within 0.5. The figure itself does not add, because the deviation is the largest of a signed curve and its frequency moves. On sample 6 the largest single group gives 3.08% against 7.05% for the sample.

| sample | | pole f0 | low f0 | low Q | middle f0 | middle Q | high f0 | high Q | fc |
|---|---|---|---|---|---|---|---|---|---|
| 6 | as run | -0.13 | -3.02 | -5.50 | +0.79 | -4.79 | +0.95 | +1.87 | -13.17 |
| | groups added | -0.25 | -3.19 | -4.78 | +1.23 | -5.01 | +1.04 | +2.05 | -13.41 |
| 14 | as run | +1.48 | -3.39 | -0.08 | -1.26 | -1.97 | +3.10 | +0.59 | -4.57 |
| | groups added | +1.42 | -3.51 | -0.59 | -1.33 | -1.17 | +3.04 | -0.53 | -5.44 |
| 8 | as run | +1.07 | +3.86 | +3.60 | -0.10 | -0.28 | -1.76 | -0.21 | +11.18 |
| | groups added | +0.99 | +3.85 | +3.26 | +0.07 | +0.12 | -1.68 | -1.03 | +10.25 |
| 19 | as run | -3.29 | +2.29 | +6.53 | -3.51 | -3.83 | +1.97 | +11.92 | +6.99 |
| | groups added | -3.39 | +2.24 | +5.97 | -3.71 | -3.11 | +1.87 | +10.83 | +7.53 |
| 18 | as run | +3.50 | -0.80 | -0.01 | -2.78 | +1.54 | -0.57 | +2.44 | +4.24 |
| | groups added | +3.36 | -0.76 | -0.36 | -2.73 | +1.93 | -0.47 | +2.12 | +3.61 |

The shifts are in % of the nominal fit (pole 8.611, low 11.373 and 0.688, middle 17.831 and 1.098, high 22.492 MHz and 1.880).

On all 20 samples the HBTs and the MOS devices split as below. Sample 6 and 14 are HBT samples, sample 19 is a MOS sample, and sample 8 needs both.

| mismatch on in | worst of 20 (%) | at sample | over 5% | over 4% |
|---|---|---|---|---|
| every device (as run) | 7.05 | 6 | 3 | 5 |
| every HBT | 7.61 | 6 | 2 | 2 |
| every MOS | 5.58 | 19 | 1 | 1 |
| every device but the bias tree | 7.65 | 6 | 2 | 3 |

## Smaller spreads

Each row scales the deviations of the groups named and keeps every other device as drawn, on the same 20 samples. The Q-setting set is every Q_L of the sections and the E+ F and integrator 2's E+ A, which leaves out the E+ A of the pole and of integrator 1. The sink ratio is MPBR and MNR.

| deviations scaled | stands for | worst of 20 (%) | at sample | over 4% |
|---|---|---|---|---|
| none | as drawn | 7.05 | 6 | 5 |
| sink ratio x 0.5 | MPBR and MNR at 16 units | 7.36 | 6 | 4 |
| Q_L and every E+ x 0.707 | 32 instances | 5.48 | 8 | 2 |
| Q_L and every E+ x 0.625 | 41 instances | 5.22 | 8 | 2 |
| Q_L and every E+ x 0.707, sink ratio x 0.5 | 32, bias 16 | 5.20 | 6 | 2 |
| Q_L and every E+ x 0.707, every MOS x 0.5 | 32, MOS at 4 times the area | 5.15 | 6 | 2 |
| Q-setting x 0.5 | 64 instances | 5.02 | 8 | 1 |
| Q-setting x 0.577, sink ratio x 0.5 | 48, bias 16 | 4.36 | 8 | 2 |
| Q-setting x 0.5, sink ratio x 0.5 | 64, bias 16 | 4.14 | 8 | 1 |
| Q-setting x 0.5, every MOS x 0.5 | 64, MOS at 4 times the area | 3.71 | 6 | 0 |
| every device x 0.625 | 41 instances | 4.24 | 6 | 2 |
| every device x 0.489 | 67 instances | 3.46 | 8 | 0 |

The closed-form estimate scales the whole section spread and asks for 41 to 67 instances per Q-setting junction to bring the worst of 20 to 5.0%. Scaling every device the same way, the simulated worst is 4.24% at 41 and 3.46% at 67, so on these samples the estimate is a little pessimistic (the drawn cascade gives 7.05% against its 7.6% to 9.5%). Scaling only the junctions does not get there, because the MOS part stays. At 41 instances on Q_L and E+ alone the worst is still 5.22%, and even 64 instances leave 5.02%. About 4% needs 64 instances on the Q-setting set together with a sink ratio at four times its area (4.14%), and under 4% needs every MOS at four times its area as well (3.71%).

## Sizing on the schematic

The smallest candidate that reaches about 4% in the scaled runs was drawn on cascade-only copies, so the section's own cells stay as they are.

| cell | used by | change |
|---|---|---|
| `cascade_shift` | level shifts of the pole and of every biquad | QL[63:0] (16 in `eplus_shift`) |
| `cascade_integrator` | both integrators of every biquad | QEAP, QEAN, QEFP, QEFN[63:0], pairs at 16 |
| `cascade_pole_integrator` | the pole | QEFP, QEFN[63:0], QEAP, QEAN at 16 |
| `cascade7_bias` | | MPBR[15:0], MNR[15:0], QLR at Nx=4 |

The E+ A of integrator 1 has to follow the level shift that it reads, because the E+ current is I_B times the area of Q_E over that of Q_L. It moves nothing in the scaled runs but still has to be 64 in the biquads. The pole's E+ A reads the input level shifts, which stay at two `eplus_shift` cells in parallel, so it stays at 16. The replica runs at four times I_B on four times the area, so the sinks keep I_B and the replica drain sits where it did.

The sized cascade fails at tt before any mismatch. The E+ bases and the level-shift diodes at four times the area load every base node with four times the junction capacitance, and the lag of those nodes, which already raises Q above sqrt(C2/C1) in the section, now dominates. Every section's f0 falls and its Q rises, and the -3 dB frequency moves up on the peaking. A common scale of every MIM unit was tried both ways on the same run, by the fc of the bench (units at 1.703 times their area) and by the mean fall of the section f0 (0.770 times).

| at tt | gd error (%) | fc (MHz) | pole f0 (MHz) | low f0 | low Q | middle f0 | middle Q | high f0 | high Q |
|---|---|---|---|---|---|---|---|---|---|
| drawn | 0.63 | 9.997 | 8.611 | 11.373 | 0.688 | 17.831 | 1.098 | 22.492 | 1.880 |
| sized | 238.1 | 17.022 | 7.904 | 8.551 | 0.990 | 13.100 | 1.737 | 15.604 | 3.805 |
| sized, MIM x 1.703 | 53.3 | 8.002 | 5.128 | 6.253 | 0.791 | 9.834 | 1.364 | 12.513 | 2.805 |
| sized, MIM x 0.770 | 595.4 | 19.367 | 9.660 | 9.956 | 1.099 | 14.943 | 1.933 | 17.071 | 4.386 |

On its own 20 samples the sized cascade gives 159.6% to 285.3% unscaled, 39.8% to 62.9% with the MIM at 1.703 times and 316.0% to 830.6% at 0.770 times. These samples are new draws, because every array that changes count moves the draws of every device after it. A common capacitor scale cannot bring the Q back, since the lag is set by the base nodes and not by C. The sized cascade needs each section's C1 and C2 fitted again for its Q, and the lag of the larger base nodes may not leave a fit at this I_B. Its mismatch figure can only be read after that refit.

## Cost

At the per-unit rates of the study "Area and supply budgets of the seventh-order cascade" (48.07 um2 a Nx=1 unit, 102.71 um2 a Nx=4 unit, 106.36 um2 a PMOS and 216.74 um2 an NMOS unit) and its packing ratio of 1.0881:

| change | units added | arrays (um2) | packed (um2) |
|---|---|---|---|
| Q_L of 14 level shifts, 16 to 64 | 672 Nx=1 | 32,303 | 35,149 |
| E+ A and F of 6 biquad integrators, 16 to 64 | 1,152 Nx=1 | 55,377 | 60,256 |
| E+ F of the pole, 16 to 64 | 96 Nx=1 | 4,615 | 5,021 |
| MPBR and MNR, 4 to 16 | 12 PMOS, 12 NMOS | 3,877 | 4,219 |
| QLR, Nx=1 to Nx=4 | 16 Nx=4 for 16 Nx=1 | 874 | 951 |
| total | | 97,046 | 105,596 |

The same sizing at 32 instances would add 640 Nx=1 units (33,475 um2 packed, 38,645 um2 with the bias tree) and gives about 5.2% in the scaled runs. `study/budget.py area` does not run on the current schematics (the input level shifts are now `xsinp0`, `xsinp1`, `xsinn0` and `xsinn1`, which its block list does not know, and the refitted MIM units of 7.985, 8.345 and 7.705 um are off the 10 nm grid that `tl::caparray` requires), so the rates were applied to the unit counts directly. The replica at 16 units draws 1.5 I_TUNE more from VDD, 22 uA at the top of the tuning range at fast_hot.

The budget study has the cascade at about 151,000 um2 of the specification's 160,000 um2 before the boost and the gain stage. Adding about 106,000 um2 leaves the area row far behind, so the group-delay row cannot be met by instance count alone within the area row.

## Runs

| figures | command | commit |
|---|---|---|
| where the cascade stands | `signoff sim signoff/cascade7.toml ac --schematic --corner tt --out RUN -j 3` | 45b6b5b |
| groups | `python3 study/gd_mismatch.py groups --runs RUN --samples 6,14,8,19,18 --out OUT -j 3` | 5c72c25 |
| HBT and MOS split | `python3 study/gd_mismatch.py classes --runs RUN --samples 1-20 --only "all but the bias tree" --only MOS --only HBT --out OUT -j 3` | 5c72c25 |
| smaller spreads | `python3 study/gd_mismatch.py scaled --runs RUN --samples 1-20 --scale "GROUP=FACTOR" ... --out OUT -j 3` | 5c72c25 |
| sizing on the schematic | `make netlist`, then the signoff command above | 5c72c25 |
| capacitors scaled | `python3 study/gd_mismatch.py sizing --runs SIZED_RUN --samples 1-20 --caps FACTOR --out OUT -j 3` | 5c72c25 |

RUN is the folder of the first command at 45b6b5b, whose `spec/ac/tt_sample_N` folders the study reruns, and SIZED_RUN the folder of the same command at 5c72c25, where `cascade_pole`, `cascade_biquad` and `cascade7_bias` use the sized cells. The next commit puts those three schematics back as they were, and the sized copies were then removed from main; they stand at 5c72c25 for a refit. The group, split and scaled runs are all on those 20 samples. The corners and the other benches were not run on any variant. `tests/gd_mismatch.test` checks the group switch and the quiet and scaled copies on a small netlist, the array and capacitor edits, the sample lists, the figures of the bench and the fit, and the worst and least sample in either order.
