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

Mirror arrays
-------------

``tl::mirror`` draws an sg13_hv current mirror from unit transistors, each a separate instance of
the kit's ``pmosHV`` or ``nmosHV`` PCell. ``-w``, ``-l`` and ``-ng`` give the unit (total width,
length and fingers), ``-ratios`` the size of every device in units of ``-units`` with the reference
first, and ``-rows`` one or two rows. For example, ``-ratios {1 1 2 4} -units 2`` gives the
reference and the first output two units each, the second four and the third eight.

The units fill a grid that is point-symmetric about its centre, so each device's centroid falls on
the reference's. Pairs of places are dealt to the devices in turn, which interleaves them. A device
with an odd unit count can only take the middle place of a single odd row, so two odd counts, or
one odd count in two rows, are refused. Every row ends in a dummy unit on each side, with its gate,
source and drain tied to S.

Every unit has its sources on the outer and every other strip and its drains in between. The
fingers are joined by a poly bar with one contact each on the outer side of the row, and a Metal1
bar runs along the bar across the active units. A Metal2 line over it passes the dummy and joins a
riser at the right, which carries the gate to the REF track, so the reference is diode-connected.
Each source and drain strip is widened to 290 nm and strapped in Metal2 to its Metal3 track in the
channel. Two rows share the channel and one track per net, because the second row is shifted in x
to the place that keeps its straps furthest from the first row's. Below l = 620 nm no shift leaves
the Metal2 space, and the procedure asks for one row. A tap runs along the outer side of each row,
n+ in the well for a PMOS array (the well port B) and p+ for an NMOS array, where it is the
substrate. The taps keep every finger within the 20 um latch-up distance of the kit's rules.

.. list-table:: mirror ports
   :header-rows: 1

   * - port
     - net
   * - REF
     - reference drain and every gate
   * - OUT1 to OUTn
     - output drains
   * - S
     - sources
   * - B
     - the well of a PMOS array; an NMOS array's taps are the substrate, named by ``-bulk``

The procedure checks the kit's limits before drawing: fingers of 300 nm to 50 um on the 10 nm grid,
l of at least 400 nm (PMOS) or 450 nm (NMOS), 1 to 32 fingers and ratios of 1 to 16.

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

The mirror test cells are the section's bias arrays. ``mirror_p_1_1_1_1_1_1_1_1`` holds the ITUNE
diode and its seven PMOS sources (160/2 um each, four units of 40/2 um with four fingers), and
``mirror_n_1_1_1_1_1`` the replica diode and the four Q_L sinks (120/4 um each, four units of
30/4 um with two fingers). ``mirror_p_1_1_2_4`` shows the ratios, with units of 10/2 um and
two fingers, two units per step. ``bench/CELL_dc.spice`` draws 10 uA from the reference, holds every
output at the reference's voltage and prints the largest departure of an output from the
nominal share of the reference current. The figures come from ``signoff run
signoff/primitives.toml -j 3`` on the sources of commit ``66f3bdc`` (``mirror_p_1_1_2_4`` on those
of commit ``35a7307``).

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - error at corners (worst)
     - error under mismatch (20 samples)
   * - ``mirror_p_1_1_1_1_1_1_1_1``
     - 6866.1
     - 756.6
     - 9e-9 %
     - 0.21 to 2.04 %
   * - ``mirror_n_1_1_1_1_1``
     - 5179.4
     - 476.6
     - 6e-10 %
     - 0.22 to 2.25 %
   * - ``mirror_p_1_1_2_4``
     - 1432.4
     - 124.9
     - 8e-10 %
     - 0.27 to 1.55 %

Each output net of the PMOS array carries about 50 fF of wiring in the extracted netlist, 10 to
13 fF of it to each neighbouring track. Under mismatch one sample of 20 misses the 2% stretch row
in each of the section's arrays. With every drain at the reference's voltage and no wiring
resistance in the extraction, the error at the corners only shows that each output is wired to its
own units.

Layout checks
-------------

DRC and LVS do not ask whether a transistor sits in a substrate ring or whether matched devices
share a centroid, so we check both ourselves on the built GDS. ``checks/guard.py`` and
``checks/centroid.py`` are KLayout batch scripts::

    klayout -zz -r checks/guard.py -rd gds=build/gds/quad_nx1_u2.gds
    klayout -zz -r checks/centroid.py -rd gds=build/gds/quad_nx1_u2.gds

``make guard`` and ``make centroid`` run them on every cell of the ``[library]`` list in
``signoff/primitives.toml``, and ``make checks`` runs both. Each script flattens the single top cell
and finds the devices by their layers, so a flattened layout is checked the same way as one with
PCell instances. It exits with 0 on a pass, 1 on a miss and 2 when it cannot judge the input: a
missing or unreadable GDS, several top cells, no device, or a crash.

.. list-table:: devices as the checks find them
   :header-rows: 1

   * - device
     - found by
     - unit centre
     - terminals
   * - npn13G2
     - EmWind, grouped by the TRANS marker around them
     - centre of its emitter windows
     - C on the contacts over Activ inside TRANS, B on the other contacts inside TRANS, E on the
       Metal1 over the emitters
   * - nmosHV, pmosHV
     - GatPoly over Activ, overlapping ThickGateOx, one unit for each Activ island (pmosHV when the
       gates lie in NWell)
     - centre of its gates
     - the Metal1 over the contacts of each source or drain strip, and the gate poly
   * - cap_cmim
     - MIM
     - centre of the plate
     - top plate on TopMetal1 over Vmim, bottom plate on Metal5

Nets are traced with KLayout's LayoutToNetlist from p+ taps and gate poly through Cont and the
metal stack up to TopMetal2. They are named by the port labels that Magic writes, texts on datatype
25 of each metal (8/25 for Metal1, 30/25 for Metal3 and so on). Plain Activ is not traced, so a
source never joins its drain through the channel.

Guard ring
~~~~~~~~~~

The ring material is Activ and pSD outside NWell, the p+ substrate tap. A device passes when its
footprint lies in a hole of such a ring and a contact on the ring reaches a net labelled VSS (the
net can be changed with ``-rd net=NAME``). The footprint of an npn13G2 is its TRANS marker with the
emitter windows, and that of a MOS is its Activ island with its gate poly. The npn13G2 PCell's own
ring has no contacts, so it never counts. A ring with a gap of any width, a ring on another net or
on no net, and a device left outside the ring are all reported, one line each. The planted fault
``removed_guard_ring`` (quad_nx1_u2 drawn without its ring) gives ten lines such as::

    guard ring missing: npn13G2 at (0.000, 6.230) um

A cell with cap_cmim devices and no transistor prints ``nothing to guard``. A cell with no device at
all cannot be judged. Low-voltage MOS devices (no ThickGateOx) are not looked for, and neither
ring width nor contact density is judged. The ring's Metal1 may be open as long as the p+ ring is
closed and one of its contacts reaches VSS.

Common centroid
~~~~~~~~~~~~~~~

The units of each device kind in a cell form one array. A unit whose terminals all sit on one net,
or are all unlabelled, is a dummy and is left out. The others are grouped into devices by their
terminal nets: an npn13G2 by its collector and base nets (in that order, because the two sides of
a pair share the same set of nets), a MOS by the nets of its source and drain strips, and a
cap_cmim by its two plates. The array centre is the centroid of all devices' units, and the unit
pitch is the smallest distance between two unit centres, dummies included. Every device's centroid
must lie less than half a pitch from the centre. Exactly half a pitch counts as a miss, because
that is how far a swap of two neighbouring units moves the centroids in a row of two units per
device. The test cell ``quad_swapped`` of ``tests/checks.test`` (row ``A B C D D C A B``) gives::

    centroid off: npn13G2 C=CA B=BA 2.900 um off the array centre, limit 2.900 um

On a pass the script prints the units of every device, which shows that it did not pass on an
empty set, and the device furthest off the centre.

``make checks`` at commit ``f6b0cb1`` passes all five test cells. The guard check finds 10, 20, 6,
5 and 6 npn13G2 devices (dummies included) inside the VSS ring of quad_nx1_u2, quad_nx2_u4,
pair_1to1_nx2_u2, pair_2to1_nx1 and pair_nx2_nx1_u2. The centroid check finds every device of these
cells 0.000 um off the array centre:

.. list-table::
   :header-rows: 1

   * - cell
     - units per device (dummies)
     - pitch (um)
     - limit (um)
   * - ``quad_nx1_u2``
     - A to D 2 each (2)
     - 5.800
     - 2.900
   * - ``quad_nx2_u4``
     - A to D 4 each (4)
     - 7.650
     - 3.825
   * - ``pair_1to1_nx2_u2``
     - P 2, N 2 (2)
     - 7.650
     - 3.825
   * - ``pair_2to1_nx1``
     - P 2, N 1 (2)
     - 5.800
     - 2.900
   * - ``pair_nx2_nx1_u2``
     - P 2, N 2 (2)
     - 5.800
     - 2.900

The pitch of pair_nx2_nx1_u2 is that of its two Nx = 1 units in the middle, since unit centres are
emitter centres.

Half a pitch is loose for larger arrays. The same swap in a two-row quad of four units per device
moves A and B by a quarter pitch and passes, and MOS units abutted on shared source and drain
strips merge into one Activ island, which stops the check. Both stand as misses in
``tests/misses``. Two arrays of one device kind in one cell are judged as a single array.
