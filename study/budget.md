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
run. The tables below were printed at commit 242b5d0, where the schematics are those of 61b75c3.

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
9.2 um pitch of the 8.2 um unit. Arrays of more than two capacitors get the 13.52 um of TopMetal1
spines that the section's array carries, and arrays of two have their spines over the dummy
columns. For the section's own 48 units this gives its drawn array exactly (6 x 8 in 10 x 8
sites, 105.72 x 73.80 um). The packing ratio is the section plan's box over the sum of its arrays,
1.0881 (the GDS gives 1.089).

Printed by `python3 study/budget.py area`:

| block | junction units | um2 | source units | um2 | sink units | um2 | MIM units | MIM array, units + dummies (um) | um2 | total (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| bias tree | 16 | 769 | 16 | 1702 | 4 | 867 | | | | 3338 |
| input | 64 | 4825 | | | | | | | | 4825 |
| pole | 128 | 6153 | 8 | 851 | 8 | 1734 | 140 | 10 x 14 + 52, 147.40 x 110.60 | 16302 | 25040 |
| low | 256 | 12305 | 16 | 1702 | 16 | 3468 | 212 | 12 x 18 + 68, 197.72 x 129.00 | 25506 | 42981 |
| middle | 256 | 12305 | 16 | 1702 | 16 | 3468 | 96 | 8 x 12 + 44, 142.52 x 92.20 | 13140 | 30615 |
| high | 256 | 12305 | 16 | 1702 | 16 | 3468 | 80 | 8 x 10 + 40, 124.12 x 92.20 | 11444 | 28918 |
| output | 32 | 3287 | | | | | | | | 3287 |

The input row holds the two log cells (32 Nx = 4 units) and the two input level shifts (32 Nx = 1),
and the output row the two antilog cells (Nx = 4).

| outline | area (um2) |
|---|---|
| sum of arrays | 139,003 |
| packing at 1.0881 | 12,248 |
| cascade | 151,252 |
| the specification's area row (max) | 160,000 |
| left for the next issue | 8,748 |

The MIM arrays take 66,392 um2, nearly half of the arrays, and the 1,008 HBT units 51,949 um2.

### Boost and gain stage

Neither block is drawn yet, so we assume the device counts below and price them at the same rates
and packing.

| block | assumed devices | arrays (um2) | packed (um2) |
|---|---|---|---|
| boost | one more two-integrator block as a biquad (256 Nx = 1 units, 16 PMOS, 16 NMOS) without MIM of its own, since its zeros weight the sections' states, and a bias tree for the second current (16 Nx = 1 replica units, 8 PMOS, 4 NMOS) | 19,962 | 21,721 |
| gain stage | on each side the loop of the thesis "Log-Domain Filter Design", section 5.3, figure 5.16 (Q1 and the series transistor at the antilog's 16 Nx = 4 units, Q2 at twice that) in place of the antilog, which adds 96 Nx = 4 units, and K I_B mirrored at the sources' unit current, 40 PMOS units a side at K = 10 plus a 4-unit diode | 18,794 | 20,451 |
| both | | 38,756 | 42,171 |

The two blocks need about 42,000 um2 against 8,748 um2 left, so the whole filter would come to about
193,000 um2 and miss the specification's area row by about 33,000 um2. The row can only close if the MIM share
falls (fewer or smaller units at a higher I_B, where headroom allows) or the junction counts of the
sections come down, both of which the mismatch study has to settle first.

## Supply

Every PMOS source on VDD is a mirror output of the ITUNE diode and carries I_TUNE times its units
over the diode's (4 over 4 throughout). Every E+ transistor has its collector on VDD and carries
about I_B. The ITUNE diode and the replica source of the bias tree draw from VDD too. The antilog
collectors (xoutp/QO, xoutn/QO) are fed by the bench's 1.0 V source on OUTP and OUTN, so the bench
leaves them out of idd, and the input pins carry no current in that bench. At the top of the tuning
range at 85 C, I_TUNE = 1.25 x 10 uA x 358.15 / 300.15 = 14.915 uA.

Printed by `python3 study/budget.py supply --measured values.csv`:

| block | PMOS sources (I_TUNE) | E+ collectors (I_TUNE) | uA |
|---|---|---|---|
| bias tree (ITUNE diode, two input level shifts, replica) | 4 | 0 | 59.7 |
| pole | 2 | 4 | 89.5 |
| low | 4 | 8 | 179.0 |
| middle | 4 | 8 | 179.0 |
| high | 4 | 8 | 179.0 |
| total | 18 | 28 | 686.1 |

The supply bench ran with `signoff sim signoff/cascade7.toml supply --schematic --corner CORNER
--samples 0 -j 1` at commit 61b75c3, with tune = 1.25 as the bench sets it.

| corner | I_TUNE (uA) | 46 I_TUNE (mA) | simulated idd (mA) | simulated over count |
|---|---|---|---|---|
| tt | 12.500 | 0.575 | 0.536 | 0.932 |
| slow_cold | 11.376 | 0.523 | 0.467 | 0.892 |
| fast_hot | 14.915 | 0.686 | 0.651 | 0.949 |

The count is an upper bound, because the sources deliver a little less than I_TUNE at their
headroom and the E+ currents sit slightly below I_B at balance. At fast_hot the cascade leaves
1.349 mA of the 2 mA row.

### Boost and gain stage at the top setting

| block | assumption | I_TUNE | mA at fast_hot |
|---|---|---|---|
| boost | drawn as a biquad (4 sources, 8 E+ collectors) plus its diode and replica, with its bias current at most I_TUNE at top boost | 14.0 | 0.209 |
| gain stage at +10 dB | K = 10, so each side draws K I_B for its bias and sqrt(K) I_B through Q1, plus one I_B in the gain reference diode | 27.3 | 0.408 |
| both | | 41.3 | 0.616 |

The filter would then draw about 1.27 mA at fast_hot, which leaves about 0.73 mA of the specification's 2 mA.
The supply is not the tight budget of the cascade, but the area is.

## Not run

The supply figures are at schematic level only. No boost or gain-stage schematic exists, so both
of their rows rest on the assumed counts above. The area has no floorplan of the cascade behind it,
so its packing ratio is the section's, which assumes columns that match as well as the section's do.
