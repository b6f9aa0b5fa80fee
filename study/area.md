# Area of the section from PCell outlines

The section holds npn13G2 arrays for the log input (QD), the level shifts and the replica (Q_L, QLR), the E+ transistors of both integrators, the connection pairs and the antilog output (QO), one MIM array for C1 and C2 of both sides, the sg13_hv PMOS sources and the sg13_hv NMOS sinks. We estimate its area from the bounding boxes of the kit's SG13_dev PCells, made by KLayout (`study/outlines.py`), and the placement rules below. The blocks, their device counts and the PCell parameters are read from `build/netlist/log_lowpass.spice`. Here k is the instance count of every Q-setting junction (Q_L, QLR and each Q_E, all Nx = 1), as in the mismatch study, and k = 16 is the drawn design.

This file is written by `python3 study/area.py run`.

## Result

| k | devices (um2) | placed with routing (um2) | limit (um2) | result |
|---|---|---|---|---|
| 8 | 26387 | 57753 | 40000 | over |
| 16 (drawn) | 32103 | 66760 | 40000 | over |
| 24 | 37820 | 77054 | 40000 | over |

Devices is the count times the outline area, without dummies, channels or rings. Placed is the sum of the block bounding boxes with all of them, plus the routing allowance. The limit is the area row of the locked limits.

At the drawn k = 16 the device outlines alone add up to 32103 um2, which is 80% of the limit before any dummy, channel, ring or wire. Placed with the rules below, the section needs 66760 um2 (1.67 times the limit). The placed blocks split into 20820 um2 for the Nx = 1 npn13G2 arrays, 12406 um2 for the MOS sources and sinks, 11640 um2 for the Nx = 4 npn13G2 arrays, 8625 um2 for the Nx = 2 npn13G2 arrays and 7200 um2 for the MIM array. At k = 8 the section needs 57753 um2 (-9007 um2). At k = 24 the section needs 77054 um2 (+10294 um2).

## Blocks at k = 16

| block | variant | count | per row | devices (um2) | placed (um) | placed (um2) |
|---|---|---|---|---|---|---|
| log_input | npn13G2_nx4 | 32 | 8 | 2787 | 120.4 x 48.3 | 5820 |
| level_shift | npn13G2_nx1 | 128 | 16 | 6098 | 111.3 x 90.4 | 10059 |
| eplus_i1 | npn13G2_nx1 | 64 | 16 | 3049 | 111.3 x 48.3 | 5380 |
| eplus_i2 | npn13G2_nx1 | 64 | 16 | 3049 | 111.3 x 48.3 | 5380 |
| pair_i1 | npn13G2_nx2 | 32 | 12 | 1945 | 114.0 x 37.8 | 4313 |
| pair_i2 | npn13G2_nx2 | 32 | 12 | 1945 | 114.0 x 37.8 | 4313 |
| antilog | npn13G2_nx4 | 32 | 8 | 2787 | 120.4 x 48.3 | 5820 |
| capacitors | cmim_8x8 | 40 | - | 3386 | 90.0 x 80.0 | 7200 |
| sources | hv_pmos_40_2_ng4 | 32 | 8 | 3978 | 114.0 x 62.9 | 7166 |
| sinks | hv_nmos_30_4_ng2 | 20 | 10 | 3080 | 118.6 x 44.2 | 5240 |
| sum | | | | 32103 | | 60691 |
| with routing | | | | | | 66760 |

## Outlines

| variant | PCell and parameters | width (um) | height (um) | area (um2) |
|---|---|---|---|---|
| cmim_8x8 | cmim w=8u l=8u | 9.200 | 9.200 | 84.6 |
| hv_nmos_30_4_ng2 | nmosHV w=30u l=4u ng=2 | 9.600 | 16.040 | 154.0 |
| hv_pmos_40_2_ng4 | pmosHV w=40u l=2u ng=4 | 11.060 | 11.240 | 124.3 |
| npn13G2_nx1 | npn13G2 Nx=1 le=0.9u we=0.07u | 6.700 | 7.110 | 47.6 |
| npn13G2_nx2 | npn13G2 Nx=2 le=0.9u we=0.07u | 8.550 | 7.110 | 60.8 |
| npn13G2_nx4 | npn13G2 Nx=4 le=0.9u we=0.07u | 12.250 | 7.110 | 87.1 |

## Placement rules

npn13G2 units are placed in rows as the layout library draws them. The column pitch is the outline width less 0.9 um because neighbours share one substrate ring, which gives 5.80 um at Nx = 1 and 11.35 um at Nx = 4. The script stops if the outlines disagree with the library's pitch. Every block has rows of about 93 um (the nearest whole number of pitches) with one dummy at each end. A row is the outline height plus a 0.5 um gap, and every row has a routing channel of 4 Metal3 tracks (2.9 um with its gap), with one more channel per block. Risers for nets in more than one channel take 2.6 um at the right of the block. The MOS arrays use the same channels and dummies, with the devices abutted at their outlines. Every HBT and MOS block has a guard ring of 1.7 um per side (1.0 um margin and 0.7 um ring). The MIM units sit on a 10 um pitch in a near-square grid inside a ring of dummy units. Routing between blocks is taken as 10% of the placed blocks, and the blocks are taken to pack without other gaps.

The same rules applied to the library's signed-off test cells (built by `make`) give the following, against the bounding box of each cell's GDS. The quads carry 12 nets in their channels and come out taller than the rule.

| cell | units | rule (um) | GDS (um) | rule over GDS |
|---|---|---|---|---|
| quad_nx1_u2 | 8 x npn13G2_nx1 | 64.9 x 16.8 | 62.4 x 19.2 | 0.91 |
| quad_nx2_u4 | 16 x npn13G2_nx2 | 83.4 x 27.3 | 83.0 x 29.7 | 0.92 |
| pair_1to1_nx2_u2 | 4 x npn13G2_nx2 | 52.8 x 16.8 | 51.5 x 15.0 | 1.15 |
