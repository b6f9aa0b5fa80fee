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
