# Area of the section drawn dense

The section holds four Nx = 1 quads (input, forward, feedback and shift, which carry the level shifts, the replica and the E+ transistors of both integrators), the Nx = 4 quad of the log input and antilog output (QD and QO), the two Nx = 2 connection pairs, the PMOS sources, the NMOS sinks and the MIM array of C1 and C2. We size every array as the layout library draws it in the dense form. `study/blocks.tcl` runs the section's own array calls from its layout script in tclsh, so every array keeps the nets, and with them the tracks, of the drawn section. The npn13G2 arrays and the two mirrors are switched to the dense form, each in the row count that gives the smallest box in its ring, and the MIM array is the section's own. Every array gets the library's default guard ring (0.5 um margin, 0.7 um ring).

Here k is the instance count of every Q-setting junction (the level shifts, the replica and each E+ junction, all Nx = 1), which the mismatch study varies. The Nx = 1 quads hold k units a device, the shorted dummy group of the shift quad included. QD, QO and the connection pairs stay at 16 instances, as in the mismatch study, and k = 16 is the drawn design.

Written by `python3 study/area.py run` at commit 961ea04.

## Budget

| k | arrays (um2) | with routing (um2) | limit (um2) | result |
|---|---|---|---|---|
| 16 (drawn) | 39103 | 44968 | 40000 | over |
| 12 | 36609 | 42101 | 40000 | over |
| 8 | 33752 | 38815 | 40000 | within |

At k = 16 the arrays add up to 39103 um2 and 44968 um2 with routing, 1.12 times the area row. Of the arrays, 27701 um2 are signal units, 5507 um2 row-end dummies and the MIM dummy ring, 2218 um2 tracks, risers, taps and spines beyond the devices, and 3676 um2 guard rings. The MOS arrays take 9431 um2 (11628 um2 in the channel form that the section draws today) and the MIM array 7187 um2. With routing the section fits the area row at k = 8 and misses it at k = 16 and 12.

## Routing allowance

We add 15% of the arrays for routing. The section routes every net on Metal4 trunks over the arrays and lets the rings abut, so wiring takes area of its own only in the 7.5 um band below the MIM array where the capacitor spines drop to Metal3. Across the widest block (214.4 um) that band is 1608 um2, 4.1% of the arrays at the drawn k. The rest of the allowance covers packing blocks of unequal width into one outline, and it assumes a floorplan whose row counts are chosen to match the block widths. The drawn section shows what an unmatched floorplan costs, because its single column, as wide as the PMOS sources, is 1.7 times the sum of its arrays (design note "Log-domain low-pass section", section Layout).

## Blocks at k = 16

| block | form | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | tracks and risers (um2) | ring (um2) |
|---|---|---|---|---|---|---|---|---|---|
| input | dense | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| forward | dense | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| sources | dense | 32 + 4 pmosHV_w40p0_l2p0_ng4 | 2 x 18 | 200.24 x 26.54 | 5314 | 3840 | 480 | 456 | 539 |
| feedback | dense | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| shift | dense | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| pair1 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| pair2 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| logs | dense | 64 + 8 npn13G2_nx4 | 4 x 18 | 207.60 x 28.56 | 5929 | 4695 | 587 | 86 | 561 |
| sinks | dense | 20 + 2 nmosHV_w30p0_l4p0_ng2 | 1 x 22 | 214.40 x 19.20 | 4116 | 2861 | 286 | 414 | 555 |
| caps | as in the section | 40 + 30 cmim_w8p0_l8p0 | 10 x 7 | 78.12 x 92.00 | 7187 | 3386 | 2539 | 1262 | 0 |
| sum | | | | | 39103 | | | | |
| with routing | | | | | 44968 | | | | |

## Blocks at k = 12

| block | form | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | tracks and risers (um2) | ring (um2) |
|---|---|---|---|---|---|---|---|---|---|
| input | dense | 48 + 4 npn13G2_nx1 | 2 x 26 | 154.10 x 15.72 | 2422 | 1865 | 155 | 0 | 402 |
| forward | dense | 48 + 4 npn13G2_nx1 | 2 x 26 | 154.10 x 15.72 | 2422 | 1865 | 155 | 0 | 402 |
| sources | dense | 32 + 4 pmosHV_w40p0_l2p0_ng4 | 2 x 18 | 200.24 x 26.54 | 5314 | 3840 | 480 | 456 | 539 |
| feedback | dense | 48 + 6 npn13G2_nx1 | 3 x 18 | 107.70 x 21.93 | 2362 | 1828 | 229 | 0 | 305 |
| shift | dense | 48 + 4 npn13G2_nx1 | 2 x 26 | 154.10 x 15.72 | 2422 | 1865 | 155 | 0 | 402 |
| pair1 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| pair2 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| logs | dense | 64 + 8 npn13G2_nx4 | 4 x 18 | 207.60 x 28.56 | 5929 | 4695 | 587 | 86 | 561 |
| sinks | dense | 20 + 2 nmosHV_w30p0_l4p0_ng2 | 1 x 22 | 214.40 x 19.20 | 4116 | 2861 | 286 | 414 | 555 |
| caps | as in the section | 40 + 30 cmim_w8p0_l8p0 | 10 x 7 | 78.12 x 92.00 | 7187 | 3386 | 2539 | 1262 | 0 |
| sum | | | | | 36609 | | | | |
| with routing | | | | | 42101 | | | | |

## Blocks at k = 8

| block | form | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | tracks and risers (um2) | ring (um2) |
|---|---|---|---|---|---|---|---|---|---|
| input | dense | 32 + 4 npn13G2_nx1 | 2 x 18 | 107.70 x 15.72 | 1693 | 1247 | 156 | 0 | 290 |
| forward | dense | 32 + 4 npn13G2_nx1 | 2 x 18 | 107.70 x 15.72 | 1693 | 1247 | 156 | 0 | 290 |
| sources | dense | 32 + 4 pmosHV_w40p0_l2p0_ng4 | 2 x 18 | 200.24 x 26.54 | 5314 | 3840 | 480 | 456 | 539 |
| feedback | dense | 32 + 4 npn13G2_nx1 | 2 x 18 | 107.70 x 15.72 | 1693 | 1247 | 156 | 0 | 290 |
| shift | dense | 32 + 4 npn13G2_nx1 | 2 x 18 | 107.70 x 15.72 | 1693 | 1247 | 156 | 0 | 290 |
| pair1 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| pair2 | dense | 32 + 4 npn13G2_nx2 | 2 x 18 | 141.00 x 15.72 | 2217 | 1641 | 205 | 0 | 370 |
| logs | dense | 64 + 8 npn13G2_nx4 | 4 x 18 | 207.60 x 28.56 | 5929 | 4695 | 587 | 86 | 561 |
| sinks | dense | 20 + 2 nmosHV_w30p0_l4p0_ng2 | 1 x 22 | 214.40 x 19.20 | 4116 | 2861 | 286 | 414 | 555 |
| caps | as in the section | 40 + 30 cmim_w8p0_l8p0 | 10 x 7 | 78.12 x 92.00 | 7187 | 3386 | 2539 | 1262 | 0 |
| sum | | | | | 33752 | | | | |
| with routing | | | | | 38815 | | | | |

The devices column gives signal units plus dummies. Units and dummies split the box of the devices by their count. Tracks and risers is what the plan adds beyond the devices (taps and well for the MOS arrays, TopMetal1 spines for the MIM array), and ring is the guard ring with its margin.

At k = 16 the arrays hold exactly the devices of the drawn netlist (40 mim, 52 mos, 256 npn13G2_nx1, 64 npn13G2_nx2, 64 npn13G2_nx4). At other k the shorted dummy group follows the quad, while the mismatch study keeps it at 16.

## Placement rules

Every size comes from the library's plans, which follow these rules. npn13G2 units sit on a column pitch of 5.8 um plus 1.85 um for every emitter beyond the first, the outline less 0.9 um because neighbours share their substrate ring, and a block is its columns times the pitch plus 0.9 um wide. Each row has a dummy at both ends. Rows face each other in pairs and share their substrate rings, so row origins step 6.66 and 5.76 um in turn (6.21 um a row on average). A channel's Metal3 tracks keep 1.185 um from the origin of an Nx = 1 row on its collector side (1.295 um for Nx > 1) and 1.2 um on its base side, which clears the emitter plate and leaves a 0.5 um strap from every contact. They are spread evenly over the room between, at least 0.51 um apart. A row pair parts only where they do not fit, which happens above 8 tracks between rows that face with their collectors and above 7 between rows that face with their bases. The channels below the first row and above the last start as far from the row and stick out of its implant when they carry more than 4 tracks on the base side or 5 on the collector side. Where that happens, fewer and longer rows can give the smaller box. Nets that reach more than one channel get a Metal2 riser on both sides, in 7 lanes between each end dummy and its neighbour, then outside the end columns. Four fit inside the end columns' outline, the fifth passes it by 0.1 um and each one after that adds 0.5 um on both sides. The guard ring adds 1.2 um on every side. The MIM units sit on the tightest pitch that their plates and the top-metal rules allow (9.2 um at 8 um) inside a ring of dummy units, with TopMetal1 spines outside the ring where a side serves two capacitors.

The dense `tl::mirror` places sg13_hv units on a pitch of their Activ, ng (l + 0.38) + 0.3 um, plus 0.7 um (PMOS) or 0.5 um (NMOS), with a dummy at each row end. Rows are w/ng high and stack with a tap row between the two rows of a pair (2.9 um), 0.6 um between pairs and a tap 1.8 um outside a row left without a partner, in the lowest stack that reads the same from both ends. Risers run on both sides on a 0.5 um pitch from 0.3 um outside the units: one for the gate, one for every output in more than one row, one for the source where it spans rows or carries the bulk, and one for the taps where it does not. The taps reach 0.6 um past the outer units. A PMOS array sits in a well 0.3 um beyond its taps, and 0.62 um beyond an outer row with no tap outside it. A row holds the Metal3 tracks of its source and of every device in it, at least 0.7 um apart, and the library refuses a row count where they do not fit.

## Plans against the drawn cells

Every cell of the library (`layout/cells`), sized by its plan in tclsh, against the bounding box of its GDS built by `make`. A plan more than 10% off the drawn box fails the run.

| cell | plan (um) | GDS (um) | plan over GDS |
|---|---|---|---|
| cap_24a_24b_18c_18d | 142.52 x 82.80 | 142.52 x 82.80 | 1.000 |
| cap_8a_8b | 55.20 x 55.20 | 55.20 x 55.20 | 1.000 |
| mirror_n_1_1_1_1_1 | 123.80 x 35.30 | 123.86 x 35.36 | 0.998 |
| mirror_n_1_3_5 | 111.24 x 35.30 | 111.30 x 35.36 | 0.998 |
| mirror_p_1_1_1_1_1_1_1_1 | 201.24 x 26.54 | 201.30 x 26.60 | 0.997 |
| mirror_p_1_1_2_4 | 65.48 x 16.54 | 65.54 x 16.60 | 0.995 |
| pair_1to1_nx2_u16 | 141.00 x 15.72 | 141.06 x 15.78 | 0.996 |
| pair_1to1_nx2_u2 | 49.20 x 9.51 | 49.26 x 9.57 | 0.993 |
| pair_2to1_nx1 | 32.30 x 9.51 | 32.36 x 9.57 | 0.992 |
| pair_nx2_nx1_u2 | 45.50 x 9.51 | 45.56 x 9.57 | 0.992 |
| quad_nx1_u16 | 107.70 x 28.14 | 107.76 x 28.20 | 0.997 |
| quad_nx1_u2 | 61.30 x 10.79 | 61.36 x 10.85 | 0.993 |
| quad_nx2_u4 | 79.80 x 15.72 | 79.86 x 15.78 | 0.995 |

The GDS is 60 nm wider and taller than the plan where the cell has a guard ring, because Magic writes the ring's p+ implant 30 nm beyond the box that the plan gives it.
