Primitive library
=================

The library draws matched npn13G2 arrays for translinear loops. Every unit is a separate instance of
the kit's npn13G2 PCell, written to GDS by KLayout and read into Magic with ``gds readonly true`` so
that Magic never regenerates it. We keep units separate because the kit's mismatch model draws one
10% area spread for each instance whatever its Nx, so a junction matches only as well as its
instance count allows.

A primitive is a Tcl procedure that returns a plan: device placements, shapes on Magic layers,
port labels and the centre of every unit, all in integer nanometres. ``tl::draw`` paints a plan in
Magic; in ``tclsh`` the same call only records the device variants, which is how
``layout/devices.tcl`` writes the device list before any GDS exists.

Arrays
------

``tl::quad`` and ``tl::pair`` both build rows of units with ``tl::hbt_rows``. Neighbouring units
share their substrate rings, so the pitch is 5.8 um plus 1.85 um for each emitter beyond the first.
Each row ends in a dummy unit on both sides. The dummy's collector, base and emitter are strapped in
Metal1 to the guard ring, which leaves a fully shorted device that LVS drops.

The quad repeats ``A B C D D C B A`` along each row and ``C D A B B A D C`` along odd rows. Both are
palindromes holding every device equally often, so every device's centroid lies at the array centre
in x and y. Units must be even for this, and the row count must divide units/2.

The pair interleaves its sides over one half of the row and mirrors it, with the odd side's middle
unit in the centre. The area ratio is set by the unit counts (``-units {2 1}``), by Nx per side
(``-nx {2 1}``), or both. Two odd counts cannot share a centroid and are refused.

Wiring
------

Odd rows are mirrored about the x axis, so collector and emitter channels alternate with base
channels between the rows. Each terminal leaves its unit on a Metal2 strap to a Metal3 track of its
net in the channel. A column has four strap lanes, 290 nm wide on a 500 nm pitch, and a strap that
enters a channel from below never uses a lane of one entering from above. Facing rows therefore
cannot short whatever order the tracks take. A net with tracks in more than one channel is joined by
a Metal2 riser to the right of the array. Every net is labelled on its lowest track.

.. list-table:: strap lanes (x about the unit's emitter centre)
   :header-rows: 1

   * - terminal
     - from below
     - from above
     - contact
   * - C
     - -900 to -610 nm
     - -400 to -110 nm
     - Via1 on the collector strip
   * - E
     - 110 to 400 nm
     - 610 to 900 nm
     - the PCell's own Metal2
   * - B
     - -400 to -110 nm
     - 110 to 400 nm
     - Via1 on the base strip

Guard ring
----------

``tl::guard`` draws a closed ring of p+ substrate diffusion with contacts and Metal1 around a plan,
1 um clear of it by default (at least 500 nm with ``-box``), and labels it with its net. The PCell's
own substrate rings have no contacts, so this ring is the substrate tie of the whole array.

Test cells
----------

Each test cell is an array inside its guard ring, with an xschem schematic drawn apart from the
layout. ``bench/CELL_dc.spice`` biases it at 0.68 V and measures the collector currents after
extraction. The figures below come from ``signoff run signoff/primitives.toml`` at commit
``c98ed1c`` (tt, slow_cold and fast_hot, and 20 mismatch samples at tt).

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - figure at corners (worst)
     - range under mismatch (20 samples)
   * - ``quad_nx1_u2``
     - 1195.4
     - 43.9
     - spread 4e-9 %
     - spread 5.8 to 30.3 %
   * - ``quad_nx2_u4``
     - 2464.9
     - 152.8
     - spread 2e-9 %
     - spread 1.6 to 15.9 %
   * - ``pair_1to1_nx2_u2``
     - 734.2
     - 27.4
     - ratio 1.000
     - not run
   * - ``pair_2to1_nx1``
     - 493.0
     - 16.9
     - ratio 1.9932
     - ratio 1.61 to 2.69
   * - ``pair_nx2_nx1_u2``
     - 681.4
     - 24.5
     - ratio 1.9932
     - ratio 1.57 to 2.37

The spread is the largest minus the least collector current of A to D over their mean. The pair
ratio falls short of 2 by about 1.5/beta, because each side's base current enters the other side's
collector. The mismatch rows are stretch rows of the project's own and show why the section needs
several instances per junction.

Capacitor arrays
----------------

``tl::caparray -w W -l L -map MAP -dummy_ring 1`` draws MIM capacitors from units of the kit's
``cmim`` PCell, w by l in nm (8000 by 8000 in the section). Each unit is its own instance, made by
the device step like the npn13G2 (variant ``cmim_w8p0_l8p0``). The map is a list of rows of
capacitor letters, the first row on top, such as ``{ABBA BAAB}``; capacitor X comes out on port
``TX`` and all bottom plates on ``BOT``. The procedure refuses a unit below the PCell's 1.14 um, below
the kit's MIM area of 1.3 um2 (MIM.f) or above the PCell's 8 pF, sizes off the 10 nm grid, an empty
map, rows of unequal length, characters other than A to Z, more than two capacitors in a row, and a
map in which a capacitor's unit centroid lies more than half a pitch from the centre of all units.

The PCell's outline sits in ``tl::cmim`` (``layout/primitives/caparray.tcl``): Metal5 0.6 um beyond
the MIM, and the TopMetal1 plate over the PCell's Vmim grid, 0.22 um inside the MIM at 8 um. The
pitch is the larger of the MIM plus 0.6 um (MIM.b) and the plate plus 1.64 um (TM1.b), and at
least 8 um across the rows for two TopMetal2 tracks. An 8 um unit sits on 9.2 um in both
directions, where the plates are 1.64 um apart and the Metal5 plates just touch.
``tests/caparray.test`` places PCells at the pitch and 10 nm closer and runs the kit's deck: clean at
the pitch, TM1.b closer.

A ring of dummy units surrounds the map. Their top plates are strapped in TopMetal1 across each gap
of the ring, with a TopVia1 onto Metal5 in the gap, so every dummy is shorted to BOT and LVS drops
it. The schematics therefore hold the capacitor units only. One Metal5 sheet joins the bottom plates
and lies under all the wiring, so that the wiring couples to BOT rather than to the substrate.

Each row carries two TopMetal2 tracks, 2 um wide, a quarter pitch either side of its centre line,
one for each capacitor of the row; a unit joins its capacitor's track through two TopVia2 cuts on its
own plate. Tracks cover the whole row and leave it sideways, the capacitors alternating left and right
in letter order. A side that serves one capacitor joins its tracks with a TopMetal2 spine over the
dummy column. A side that serves more has a TopMetal1 spine per capacitor outside the ring, and each
track crosses the inner spines to drop onto its own through TopVia2. A spine spans only its own
capacitor's tracks.

For equal wiring per unit, every track of a test cell serves the same number of units (six in
``cap_24a_24b_18c_18d``, two in ``cap_8a_8b``), so that each capacitor has tracks in proportion to
its units, and the track slots follow the rows: a row and its mirror
row about the centre line give the first capacitor the same slot. Mirror rows that swap the
letters (``ABBA`` and ``BAAB``) then give each capacitor the other's wiring, and in the middle row of
``cap_24a_24b_18c_18d`` C and D have as many neighbours of their own. The extracted wiring is
6.56 fF per unit for each of A to D (within 0.02%) and 5.75 fF per unit in ``cap_8a_8b``, against
97.28 fF per 8 um unit from the model (64 um2 at 1.5 fF/um2 and 32 um at 0.04 fF/um). The test holds
the extracted C1P, 2.492 pF at tt, between 0 and 10% above this hand figure, 24 x 97.28 fF = 2.335 pF.

``bench/CELL_ac.spice`` drives one top plate at a time with 1 V at 1 MHz, the other plates and BOT at
ac ground, and takes each capacitance from the current. The figures below come from
``signoff run signoff/primitives.toml`` at commit ``870f771`` (tt, slow_cold and fast_hot, and 20
mismatch samples at tt); the run took 18 s on three cores.

.. list-table::
   :header-rows: 1

   * - cell
     - map in the ring
     - area (um2)
     - wiring (fF)
     - figures at the corners
     - range under mismatch (20 samples)
   * - ``cap_24a_24b_18c_18d``
     - 7 x 12 in 9 x 14, 142.5 x 82.8 um
     - 11800.7
     - 469.3
     - C_A/C_C 1.33334, C_A/C_B and C_C/C_D 1.00000 at all three; C_A 2.492 pF at tt (2.722 slow_cold,
       2.262 fast_hot), C_C 1.869 pF
     - C_A/C_C 1.3324 to 1.3345, C_A/C_B 0.99965 to 1.0005, C_C/C_D 0.99908 to 1.0003
   * - ``cap_8a_8b``
     - 4 x 4 in 6 x 6, 55.2 x 55.2 um
     - 3047.0
     - 99.2
     - C_A/C_B 1.00000 at all three; C_A 0.824 pF at tt (0.901 slow_cold, 0.748 fast_hot)
     - C_A/C_B 0.99927 to 1.0008

The ratio rows hold 1% about 1 and about 24/18. Wiring is the cell's sum of extracted capacitances,
BOT to the substrate included (107 fF in ``cap_24a_24b_18c_18d``). The area study placed the section's
MIM block at 13,200 um2 on a 10 um pitch; the drawn array needs 11,801 um2, 30% of it in the dummy
ring and 10% in the TopMetal1 spines.
