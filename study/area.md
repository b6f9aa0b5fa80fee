# Area of the section

The section is drawn in two columns of dense arrays. Every array sits in the library's default guard ring (0.5 um margin, 0.7 um ring), and the rings of a column abut. From the bottom up the left column holds pairs, antilogs, logs, input, sources, sinks, and the right column shift, feedback, forward, caps. The input quad carries the input level shifts and the input E+ transistors. The forward, shift and feedback quads carry the junctions that set Q, which are the X1 and X2 level shifts and the E+ transistors of both integrators. The shift quad also holds the sink replica QLR and the shorted dummy group that fills the replica's other places. The pairs quad holds both connection pairs at Nx = 1, and the log devices QD and the antilog devices QO have Nx = 4 quads of their own (logs and antilogs).

The counts are set per group. The input quad holds 12 instances a device and every other Nx = 1 quad 16, because the input junctions move only the DC gain and the offset. The replica keeps 4 of its 16 places, because its unit count sets the voltage of its base node BR and not Q. The PMOS sources and the NMOS sinks are dense mirrors, and the MIM array of C1 and C2 is a 7 x 8 map of 6.75 um units in a ring of dummies.

Every size comes from the library's own plans. `study/blocks.tcl` runs the section's array calls from its layout script in tclsh, so every array keeps the rows, nets and tracks of the drawn section, and the section's plan (`section::plan`) gives the box and the place of every array. The GDS box is read with KLayout from the cell that `make` builds.

Written by `python3 study/area.py run` at commit 416d3bb.

## Budget of the drawn section

| array | devices | rows x columns | size (um) | area (um2) | units (um2) | dummies (um2) | tracks and risers (um2) | ring (um2) |
|---|---|---|---|---|---|---|---|---|
| input | 48 + 6 npn13G2_nx1 | 3 x 18 | 107.70 x 22.70 | 2444 | 1828 | 229 | 81 | 307 |
| forward | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| shift | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| feedback | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.14 | 3031 | 2409 | 301 | 0 | 320 |
| pairs | 64 + 8 npn13G2_nx1 | 4 x 18 | 107.70 x 28.56 | 3076 | 2409 | 301 | 44 | 321 |
| logs | 32 + 8 npn13G2_nx4 | 4 x 10 | 116.80 x 28.14 | 3287 | 2356 | 589 | 0 | 342 |
| antilogs | 32 + 8 npn13G2_nx4 | 4 x 10 | 116.80 x 28.14 | 3287 | 2356 | 589 | 0 | 342 |
| sources | 32 + 4 pmosHV_w40p0_l1p0_ng4 | 2 x 18 | 128.24 x 26.54 | 3403 | 2375 | 297 | 366 | 366 |
| sinks | 20 + 4 nmosHV_w30p0_l4p0_ng2 | 2 x 12 | 122.80 x 35.30 | 4335 | 3132 | 626 | 203 | 374 |
| caps | 56 + 34 cmim_w6p75_l6p75 | 9 x 10 | 93.12 x 71.95 | 6700 | 3555 | 2158 | 986 | 0 |
| sum of arrays | | | | 35624 | 25238 | 5693 | 1681 | 3013 |

The devices column gives signal units plus dummies. Units and dummies split the box of the devices by their count. Tracks and risers is what the plan adds beyond the devices (taps and well for the MOS arrays, TopMetal1 spines for the MIM array), and ring is the guard ring with its margin.

| outline | size (um) | area (um2) | over the sum of arrays |
|---|---|---|---|
| sum of arrays | | 35624 | 1.000 |
| section plan | 235.94 x 169.38 | 39962 | 1.122 |
| section GDS | 236.00 x 169.44 | 39987 | 1.122 |
| area row (max) | | 40000 | 1.123 |

The GDS box of the section is 39987 um2, within the area row by 13 um2, and 1.122 times the sum of its arrays (the packing ratio). Of the arrays, 25238 um2 are signal units, 5693 um2 row-end dummies and the MIM dummy ring, 1681 um2 tracks, risers, taps and spines beyond the devices, and 3013 um2 guard rings. The MOS arrays take 7738 um2 and the MIM array 6700 um2.

The arrays hold exactly the devices of the drawn netlist (56 mim, 52 mos, 304 npn13G2_nx1, 64 npn13G2_nx4).

## Packing

Each column is as wide as its widest array. The box splits into the arrays, the room beside the narrower arrays of a column, the room between the arrays of a column and the room above the shorter column.

| column | arrays, bottom up | width x height (um) | arrays (um2) | beside (um2) | between (um2) | above (um2) |
|---|---|---|---|---|---|---|
| 1 | pairs, antilogs, logs, input, sources, sinks | 128.24 x 169.38 | 19832 | 1889 | 0 | 0 |
| 2 | shift, feedback, forward, caps | 107.70 x 163.87 | 15792 | 1049 | 808 | 593 |

Of the 4363 um2 between the sum of the arrays and the GDS box, 2938 um2 lie beside narrower arrays, 808 um2 between arrays and 593 um2 above the shorter column. The room between arrays is the band below the MIM array, 7.50 um high, where the capacitor spines drop to Metal3 toward the trunks. The remaining 24 um2 is the p+ implant that Magic writes 30 nm beyond the outer rings (see the last section).

## Other counts in the Q-setting quads

Here k is the instance count a device of the forward, shift and feedback quads, which the mismatch study varies. Each of them is drawn in the row count that gives its smallest box in its ring, and every other array stays as drawn, the input quad at 12 and the pairs quad at 16 included. The replica keeps its 4 units at every k, and the shorted dummy group takes the other places of the shift quad. The estimated box is the sum of the arrays times the drawn packing ratio, which assumes columns that match the new widths as well as the drawn ones do.

| k | forward | shift | feedback | arrays (um2) | estimated box (um2) | limit (um2) | result |
|---|---|---|---|---|---|---|---|
| 16 (drawn) | 4 x 18, 107.70 x 28.14 | 4 x 18, 107.70 x 28.14 | 4 x 18, 107.70 x 28.14 | 35624 | 39987 | 40000 | within |
| 12 | 2 x 26, 154.10 x 15.72 | 3 x 18, 107.70 x 21.93 | 3 x 18, 107.70 x 21.93 | 33678 | 37803 | 40000 | within |
| 8 | 2 x 18, 107.70 x 15.72 | 2 x 18, 107.70 x 15.72 | 2 x 18, 107.70 x 15.72 | 31611 | 35482 | 40000 | within |

At k = 16 the smallest boxes are the drawn ones, so the arrays add up to the drawn sum. Fewer units shrink only these three quads, and where the smallest box takes fewer and longer rows it no longer fits the drawn column width.

## Placement rules

Every size comes from the library's plans, which follow these rules. npn13G2 units sit on a column pitch of 5.8 um plus 1.85 um for every emitter beyond the first, the outline less 0.9 um because neighbours share their substrate ring, and a block is its columns times the pitch plus 0.9 um wide. Each row has a dummy at both ends. Rows face each other in pairs and share their substrate rings, so row origins step 6.66 and 5.76 um in turn (6.21 um a row on average). A channel's Metal3 tracks keep 1.185 um from the origin of an Nx = 1 row on its collector side (1.295 um for Nx > 1) and 1.2 um on its base side, which clears the emitter plate and leaves a 0.5 um strap from every contact. They are spread evenly over the room between, at least 0.51 um apart. A row pair parts only where they do not fit, which happens above 8 tracks between rows that face with their collectors and above 7 between rows that face with their bases. The channels below the first row and above the last start as far from the row and stick out of its implant when they carry more than 4 tracks on the base side or 5 on the collector side. Where that happens, fewer and longer rows can give the smaller box. Nets that reach more than one channel get a Metal2 riser on both sides, in 7 lanes between each end dummy and its neighbour, then outside the end columns. Four fit inside the end columns' outline, the fifth passes it by 0.1 um and each one after that adds 0.5 um on both sides. The guard ring adds 1.2 um on every side. The MIM units sit on the tightest pitch that their plates and the top-metal rules allow inside a ring of dummy units, 7.94 um between columns and 8.00 um between rows for the section's 6.75 um units. A row carries two TopMetal2 tracks of 2 um at 2 um spacing, so the row pitch is at least 8 um. TopMetal1 spines stand outside the ring where a side serves two capacitors.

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
