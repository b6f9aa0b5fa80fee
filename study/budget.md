# Area and supply budgets of the seventh-order cascade

The cascade is still a schematic, so we price it from the section that is already drawn. Every
HBT and MOS unit of the cascade costs what a unit of the same variant costs in the section's drawn
arrays, with their row-end dummies, tracks, risers and guard rings. Each section's capacitors go
into one MIM array of their own, sized on the layout library's pitch with a full ring of dummies.
The sum of the arrays is then scaled by the section's own packing ratio. The supply budget counts
the branches that draw from VDD at the top of the tuning range and holds the count against the
supply bench.

Both budgets come from `study/budget.py`, which reads the counts from `schematic/cascade7.sch` and
the schematics it places, so a refit of the capacitor counts or unit sizes shows up on the next
run. The tables below were printed at commit 82f218b on the schematics of commit 77c164b, where
the sections run at half of I_TUNE and the capacitors are refitted in place.

## Area

The per-unit areas come from `study/area.py` on the drawn section (`section drawn`, the library's
own plans in tclsh), not from the numbers in `study/area.md`. A variant's rate is the area of every
section array that holds it over its signal units. For npn13G2 Nx = 1 this pools the input,
forward, shift, feedback and pairs quads.

| variant | um2 a signal unit |
|---|---|
| npn13G2_nx1 | 48.07 |
| npn13G2_nx4 | 102.71 |
| pmosHV_w40p0_l1p0_ng4 | 106.36 |
| nmosHV_w30p0_l4p0_ng2 | 216.74 |

A MIM array takes the row count that gives its smallest box, with a dummy unit all round on the
library's pitch for the section's unit size. That pitch is 9.2 um for the 7.7 to 8.34 um units and
7.94 x 8.0 um for the 7.0 um units of the high section. Arrays of more than two capacitors get the 13.52 um of TopMetal1
spines that the section's array carries, and arrays of two have their spines over the dummy
columns. For the section's own 48 units this gives its drawn array exactly (6 x 8 in 10 x 8
sites, 105.72 x 73.80 um, at 8.2 um). The packing ratio is the section plan's box over the sum of its arrays,
1.0881 (the GDS gives 1.089).

Printed by `python3 study/budget.py area`:

| block | junction units | um2 | source units | um2 | sink units | um2 | MIM units | MIM array, units + dummies (um) | um2 | total (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| bias tree | 16 | 769 | 28 | 2978 | 4 | 867 | | | | 4614 |
| input | 96 | 6363 | | | | | | | | 6363 |
| pole | 128 | 6153 | 8 | 851 | 8 | 1734 | 64 of 7.99 um | 8 x 8 + 36, 91.99 x 91.99 | 8462 | 17199 |
| low | 256 | 12305 | 16 | 1702 | 16 | 3468 | 94 of 8.34 um | 8 x 12 + 46, 142.66 x 92.34 | 13173 | 30648 |
| middle | 256 | 12305 | 16 | 1702 | 16 | 3468 | 58 of 7.7 um | 6 x 10 + 38, 123.62 x 73.30 | 9061 | 26536 |
| high | 256 | 12305 | 16 | 1702 | 16 | 3468 | 44 of 7.0 um | 4 x 11 + 34, 117.00 x 48.20 | 5639 | 23114 |
| output | 32 | 3287 | | | | | | | | 3287 |

The input row holds the two log cells (32 Nx = 4 units) and the four input level shifts (64 Nx = 1,
two a side), and the output row the two antilog cells (Nx = 4). The bias tree's sources are the
eight-unit ITUNE diode, eight units on each of BINP and BINN for the input level shifts and the
four-unit replica.

| outline | area (um2) |
|---|---|
| sum of arrays | 111,761 |
| packing at 1.0881 | 9,848 |
| cascade | 121,609 |
| the specification's area row (max) | 160,000 |
| left for the next issue | 38,391 |

The 1,040 HBT units take 53,487 um2, nearly half of the arrays, and the MIM arrays 36,335 um2. At
61b75c3 the MIM arrays took 66,392 um2. The refit halved them, because the sections' current was
halved and the junction capacitance on the capacitor nodes now makes up a larger share of each
node.

### Boost and gain stage

Neither block is drawn yet, so we assume the device counts below and price them at the same rates
and packing.

| block | assumed devices | arrays (um2) | packed (um2) |
|---|---|---|---|
| boost | one more two-integrator block as a biquad (256 Nx = 1 units, 16 PMOS, 16 NMOS) without MIM of its own, since its zeros weight the sections' states, and a bias tree for the second current (16 Nx = 1 replica units, 8 PMOS, 4 NMOS) | 19,962 | 21,721 |
| gain stage | on each side the loop of the thesis "Log-Domain Filter Design", section 5.3, figure 5.16 (Q1 and the series transistor at the antilog's 16 Nx = 4 units, Q2 at twice that) in place of the antilog, which adds 96 Nx = 4 units, and K I_B mirrored at the sources' unit current, 40 PMOS units a side at K = 10 plus a 4-unit diode | 18,794 | 20,451 |
| both | | 38,756 | 42,171 |

The unit counts do not depend on the sections' current, because I_B is still four source units. The
two blocks need about 42,000 um2 against 38,391 um2 left, so the whole filter would come to about
164,000 um2 and miss the specification's area row by about 3,800 um2. That is within the accuracy
of the assumed counts. The THD study (study/thd_budget.md) finds the thd bench's drive at twice the
row's, which costs no units to correct, but if the row keeps that drive it needs more junction units,
so the area row stays the tight budget of the cascade.

## Supply

Every PMOS source on VDD is a mirror output of the eight-unit ITUNE diode and carries I_TUNE times
its units over eight. A section source has four units and carries I_B = I_TUNE/2, an input level
shift source eight units (I_TUNE) and the replica four. Every E+ transistor has its collector on VDD
and carries the current of the level shift on its base, scaled by its units over the shift's, which
is I_B in every section. The ITUNE diode and the replica source of the bias tree draw from VDD too. The antilog
collectors (xoutp/QO, xoutn/QO) are fed by the bench's 1.0 V source on OUTP and OUTN, so the bench
leaves them out of idd, and the input pins carry no current in that bench. At the top of the tuning
range at 85 C, I_TUNE = 1.25 x 10 uA x 358.15 / 300.15 = 14.915 uA.

Printed by `python3 study/budget.py supply --measured values.csv`:

| block | PMOS sources (I_TUNE) | E+ collectors (I_TUNE) | uA |
|---|---|---|---|
| bias tree (ITUNE diode, four input level shifts, replica) | 3.5 | 0 | 52.2 |
| pole | 1 | 2 | 44.7 |
| low | 2 | 4 | 89.5 |
| middle | 2 | 4 | 89.5 |
| high | 2 | 4 | 89.5 |
| total | 10.5 | 14 | 365.4 |

The supply bench ran with `signoff sim signoff/cascade7.toml supply --schematic --corner CORNER
--samples 0 -j 3` at commit dcd3203 (the schematics of 77c164b), with tune = 1.25 as the bench
sets it.

| corner | I_TUNE (uA) | 24.5 I_TUNE (mA) | simulated idd (mA) | simulated over count |
|---|---|---|---|---|
| tt | 12.500 | 0.306 | 0.291 | 0.949 |
| slow_cold | 11.376 | 0.279 | 0.260 | 0.934 |
| fast_hot | 14.915 | 0.365 | 0.352 | 0.964 |

The count is an upper bound, because the sources deliver a little less than I_TUNE at their
headroom and the E+ currents sit slightly below I_B at balance. At fast_hot the cascade leaves
1.648 mA of the 2 mA row, against 1.349 mA at 61b75c3.

### Boost and gain stage at the top setting

| block | assumption | I_TUNE | mA at fast_hot |
|---|---|---|---|
| boost | drawn as a biquad (4 sources, 8 E+ collectors at I_B) plus its diode and replica, with its bias current at most I_TUNE at top boost | 8.0 | 0.119 |
| gain stage at +10 dB | K = 10, so each side draws K I_B for its bias and sqrt(K) I_B through Q1, plus one I_B in the gain reference diode | 13.7 | 0.204 |
| both | | 21.7 | 0.323 |

Both rows take I_B as the sections' current, I_TUNE/2. The filter would then draw about 0.68 mA at
fast_hot, which leaves about 1.33 mA of the specification's 2 mA. The supply is not the tight budget
of the cascade, but the area is.

## Not run

The supply figures are at schematic level only. No boost or gain-stage schematic exists, so both
of their rows rest on the assumed counts above. The area has no floorplan of the cascade behind it,
so its packing ratio is the section's, which assumes columns that match as well as the section's do.
