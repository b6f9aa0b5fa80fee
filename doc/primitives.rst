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

``tl::quad`` and ``tl::pair`` both build rows of units with ``tl::hbt_array``. Neighbouring units
share their substrate rings, so the column pitch is 5.8 um plus 1.85 um for each emitter beyond the
first. Each row ends in a dummy unit on both sides (``-dummies 0`` leaves them out). The dummy's
collector, base and emitter are strapped in Metal1 to the guard ring, which leaves a fully shorted
device that LVS drops.

The quad repeats ``A B C D D C B A`` along each row and ``C D A B B A D C`` along odd rows. Both are
palindromes holding every device equally often, so every device's centroid lies at the array centre
in x and y. Units must be even for this, and the row count must divide units/2.

``-keep {B 4 D}`` draws device B with 4 of its units and gives its other places to device D, so a
device can have fewer units than its partners without leaving gaps in the rows. The kept units are
mirrored pairs of places in a row, taken from the innermost places of the rows nearest the middle,
in pairs of rows equally far above and below it, so the kept device stays centred in x and y. The
count must be even and smaller than units, and it must share out evenly over those rows. Without
``-rows`` a row count whose rows cannot share it is no candidate. The
section's level-shift quad uses it for the sink replica (four units) and its dummy group (D), which
takes the other twelve places.

Without ``-rows`` the quad builds the plan for every row count that divides units/2 and keeps the
one whose bounding box (``tl::bbox``, guard ring not included) is closest to square, judged by the
ratio of its longer to its shorter side. When two candidates have exactly the same ratio, the one
with fewer rows is kept, because it has fewer dummies and channels. For example, eight units per
device at Nx = 5 come out on four rows, 133.1 by 25.7 um, where two rows would give 238.5 by
13.3 um. ``-rows`` overrides the choice, and the test cells give it where the section needs a
particular shape (four rows for ``quad_nx1_u16``).

The pair interleaves its sides over one half of the row and mirrors it, with the odd side's middle
unit in the centre. The area ratio is set by the unit counts (``-units {2 1}``), by Nx per side
(``-nx {2 1}``), or both. Two odd counts cannot share a centroid and are refused. ``-rows`` (1 to
8, default 1) repeats the same row, which must then divide both counts, so a 16 + 16 pair at Nx = 2
is 138.6 um wide on two rows instead of 261.0 um on one.

Wiring
------

Odd rows are mirrored about the x axis, so the rows face each other in pairs: between two rows lie
either the collector and emitter tracks of both or their base tracks. Each terminal leaves its unit
on a Metal2 strap to a Metal3 track of its net. A column has four strap lanes, 290 nm wide on a
500 nm pitch, and a strap that reaches its tracks from below never uses a lane of one that reaches
them from above, so facing rows cannot short whatever order the tracks take. The PCell keeps its own
metal within about 2 by 2.5 um of its centre: the collector and base strips in Metal1 and the
emitter plate in Metal2 (1.85 by 1.56 um at Nx = 1). A collector or base strap therefore never
crosses its own unit's emitter plate, and every strap keeps to the side of the plate it starts on.

In the dense form (``-form dense``, the default) the tracks lie over the facing halves of the two
rows, between their emitter plates. Rows share their substrate rings, so row origins step by 6.66
and 5.76 um in turn (6.21 um on average). A track keeps 1.185 um from the origin of a row whose
collector faces it (1.295 um at Nx > 1) and 1.2 um from one whose base faces it, so that every
strap stays 210 nm clear of the facing emitter plate and is at least 500 nm long from its contact
(M2.d). That leaves 4.29 um for the collector and emitter tracks and 3.36 um for the base tracks,
eight and seven tracks at the minimum Metal3 pitch of 0.51 um, and a pair of rows spreads apart
only when its tracks do not fit. Where they fit with room to spare, the tracks are spread evenly
over the room to keep their coupling low. The tracks below the first row and above the last lie
between the row and its implant edge, and run past it when there are many of them. A net with tracks in more than one channel has a Metal2 riser on each side
of the array, mirrored about its centre, and each of its tracks runs from one riser to the other.
The risers use the lanes between the row-end dummy's emitter plate and the next unit first (seven at
Nx = 1), then lanes outside the end columns, all 240 nm from the emitter plates, which are wider than
0.39 um (M2.e).

.. figure:: pictures/quad_nx2_u4.png

   ``quad_nx2_u4`` in the dense form, two rows of eight units and two dummies in its guard ring,
   from ``make picture CELL=quad_nx2_u4`` at commit ``4c8e6ef``. The collector and emitter tracks
   lie between the rows, the base tracks above and below them, and the risers over the dummy
   columns.

The channel form (``-form channel``) keeps the tracks in a channel of its own between the rows, at a
0.7 um pitch, with every riser at the right of the array. The first layout of the section was drawn
in it. The section is now drawn dense (``doc/design.rst``, Layout), and only test cases of the
library use the channel form.

Within a channel the nets of side P (names ending in P) come first, then the shared nets, then the
nets of side N, and a free track lies between the sides where no shared net does. The coupling
between the two sides of a balanced node counts twice for the differential signal, and in the
section this order halved it (``doc/design.rst``, Layout). Every net is labelled on its lowest
track. The plan also lists every track with its net and every strap with its unit and terminal
(keys ``tracks`` and ``leads``), a mirror gives its tap riser (``tap_riser``), and ``tl::shift``
moves a plan, so that a cell script can place arrays and route between them.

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

Each device's units are split evenly between the two rows that face a channel, and a strap from
the lower row and one from the upper row to the same track add up to the same length wherever the
track lies. Every device of a quad or pair therefore has the same total strap length in the inner
channels, whatever the track order. With an even number of rows the channels below the first row
and above the last mirror each other, so the totals are equal there too, terminal by terminal
(``tests/primitives.test``, ``dense.straps.equal``). With an odd number of rows the straps of those
channels differ by the track pitch from one net to the next, as in the channel form.

Mirror arrays
-------------

``tl::mirror`` draws an sg13_hv current mirror from unit transistors, each a separate instance of
the kit's ``pmosHV`` or ``nmosHV`` PCell. ``-w``, ``-l`` and ``-ng`` give the unit (total width,
length and fingers), and ``-ratios`` the size of every device in units of ``-units`` with the
reference first. For example, ``-ratios {1 1 2 4} -units 2`` gives the reference and the first
output two units each, the second four and the third eight. ``-form`` picks the dense form (the
default) or the channel form.

The units fill a grid that is point-symmetric about its centre, so each device's centroid falls on
the reference's. Pairs of places are dealt to the devices in turn, which interleaves them. A device
with an odd unit count can only take the middle place of an odd number of rows, so two odd counts,
or one odd count in an even number of rows, are refused. Without ``-rows``, two odd counts are
reported before any row count is tried::

    unit counts {1 1 2} cannot share one centroid in any number of rows: REF, OUT1 odd

Every row ends in a dummy unit on each side (``-dummies 0`` leaves them out), with its gate, source
and drain tied to S. Every unit has its sources on the outer and every other strip and its drains in
between. Each strip is widened to 290 nm in Metal1 and carries a Via1. The fingers are joined by a
poly bar with one contact each, and a Metal1 bar with a Metal2 gate line over it runs along the bar
across the active units.

Dense form
~~~~~~~~~~

The rows are stacked with no channel between them. Each strip carries a Metal2 strap over its whole
height, and the nets of a row run on Metal3 tracks over that same row, with a Via2 wherever a strap
meets the track of its net. Every strip of every unit is therefore wired the same way. The tracks
are spread evenly over the finger width, the reference nearest the gate bar and the source furthest
from it, and each needs 700 nm, so a unit of 3 um fingers can hold four nets in a row. A row that
cannot hold its nets is refused, with a pointer to the channel form.

Between two rows there is either a tap or nothing. A tap lies 1.1 um from the rows on both sides
and takes 2.9 um in all, and rows with nothing between them stand 0.6 um apart, which keeps their
gate poly ends clear. Every row must have a tap beside it, and its gate bar lies in the gap toward
that tap. The spacings must also read the same from either end, because unequal gaps would pull the
centroids of the outer and middle rows apart. ``tl::mirror_stack`` picks the lowest stack that
meets both:

.. list-table:: dense stacks (bottom to top)
   :header-rows: 1

   * - rows
     - below, between and above the rows
   * - 1
     - none, tap
   * - 2
     - none, tap, none
   * - 3
     - none, tap, tap, none
   * - 4
     - none, tap, none, tap, none
   * - 5
     - tap, none, tap, tap, none, tap

The furthest Activ of a unit is thus the finger width plus 1.1 um from a tap, as in the channel
form. For the 15 um fingers of the NMOS cells that is 16.1 um, inside the 20 um of the kit's
latch-up rules.

Nets that appear in more than one row are joined by Metal2 risers on both sides of the array, on a
500 nm pitch and mirrored about its centre line. The innermost pair joins the gate lines and meets
every reference track, so the reference is diode-connected from both sides. The outputs and the
source come next, and outermost a tap riser joins the Metal1 of the taps, which runs out under all
the risers. When the source is the bulk net (``-nets {REF OUT1 OUT2 VSS} -bulk VSS``), the source
risers take a Via1 on every tap and replace the tap riser. The plan gives the left riser that joins
the taps as ``tap_riser``.

``-rows`` takes 1 to 8. Without it the procedure draws every row count that the units fill and
keeps the squarest box by ``tl::squarest``, as the quad does, skipping row counts whose rows cannot
hold their tracks. Each row adds two dummies, so the squarest array is not always the smallest.

.. figure:: pictures/mirror_p_1_1_2_4.png

   ``mirror_p_1_1_2_4`` in the dense form on two rows, in its guard ring, from
   ``make picture CELL=mirror_p_1_1_2_4`` at commit ``4c8e6ef``.

Channel form
~~~~~~~~~~~~

One or two rows (``-rows``, two by default) lie around a channel of shared tracks. Each strap runs
from its strip to its track in the channel. The second row is shifted in x to the place that keeps
its straps furthest from the first row's, so both rows share one track per net. Below l = 620 nm no
shift leaves the Metal2 space, and the procedure asks for one row. The gate bars lie on the outer
side of each row with a tap beyond, and a riser at the right carries the gate to the REF track. A
Metal2 riser at the left joins the taps. When the source is the bulk net, its track is carried on
in Metal3 to that riser and joined to it by a Via2.

Taps are n+ in the well for a PMOS array (the well port B) and p+ for an NMOS array, where they are
the substrate.

.. list-table:: mirror ports
   :header-rows: 1

   * - port
     - net
   * - REF
     - reference drain and every gate
   * - OUT1 to OUTn
     - output drains
   * - S
     - sources, tied to the taps when ``-bulk`` names the same net
   * - B
     - the well of a PMOS array; an NMOS array's taps are the substrate, named by ``-bulk``

The procedure checks the kit's limits before drawing: fingers of 300 nm to 50 um on the 10 nm grid,
l of at least 400 nm (PMOS) or 450 nm (NMOS), 1 to 32 fingers and ratios of 1 to 16.

Guard ring
----------

``tl::guard`` draws a closed ring of p+ substrate diffusion with contacts and Metal1 around a plan,
0.5 um clear of it by default (``-margin``, at least 500 nm also with ``-box``), 0.7 um wide
(``-width``), and labels it with its net (``-net``, VSS by default). The PCell's own substrate rings
have no contacts, so this ring is the substrate tie of the whole array. The section keeps the
default margin.

A track on the ring's own net, such as the emitters of a quad on VSS, is tied to the ring at both
ends: the track runs on to a Via2 beside the ring's Metal1 band, and a Via1 joins it to the band.
Without the tie such a track is an open piece of Metal3 with its own VSS label, which LVS reports as
an open port. ``tl::mirror`` ties its source tracks to its taps in the same way when the source net
is the bulk net (``-nets {... VSS} -bulk VSS``). The tie needs the ring net to equal the net name of
the track, so a quad whose emitters go to a net called GND under a ring on VSS is not tied.

Nets, dummies and forms
-----------------------

Every primitive names its ports after its terminals, and ``-nets`` renames them. Two terminals on the
same name are joined by the primitive, over its tracks and risers.

.. list-table::
   :header-rows: 1

   * - procedure
     - ``-nets``
     - example
   * - ``tl::quad``
     - a dict of devices A to D, each a dict of terminals C, B and E; terminals left out keep their
       names (CA, BA, EA and so on)
     - ``tl::quad -nx 4 -units 8 -nets {A {C INP B INP E VSS} B {C INN B INN E VSS}
       C {C INP B INP E VSS} D {C INN B INN E VSS}}``, the section's log quad, each input diode
       on two devices
   * - ``tl::pair``
     - the collector of side P, the collector of side N and the joined emitters; each base is on the
       other side's collector
     - ``tl::pair -nx 2 -units {16 16} -rows 2 -nets {X1P X1N VSS}``, the first integrator's
       connection pair
   * - ``tl::mirror``
     - REF, OUT1 to OUTn and S in that order; ``-bulk`` names the taps' net
     - ``tl::mirror -type nmos -w 30000 -l 4000 -ng 2 -ratios {1 3 5} -units 2
       -nets {REF OUT1 OUT2 VSS} -bulk VSS``, sources on the substrate
   * - ``tl::caparray``
     - none; capacitor X of the map comes out on ``TX``, the bottom plates on ``BOT``
     - ``tl::caparray -w 8000 -l 8000 -map {ABBA BAAB}``
   * - ``tl::guard``
     - ``-net``, the ring's net
     - ``tl::guard [tl::quad -nx 1 -units 2] -net VSS``

``-dummies 1`` (the default of ``tl::quad``, ``tl::pair`` and ``tl::mirror``) ends every row in a
dummy unit on each side, which gives the outer units the same neighbours as the inner ones.
``-dummies 0`` leaves them out, for an array that abuts another one on the same pitch. ``-form dense``
(the default) and ``-form channel`` choose the wiring of ``tl::quad``, ``tl::pair`` and
``tl::mirror`` (see Wiring).

Adding a cell
-------------

A new test cell needs four files and its entries in ``signoff/primitives.toml``. For example, for a
quad of four Nx = 2 units per device:

1. ``layout/cells/quad_nx2_u4.tcl`` calls the primitives inside ``tl::cell``, which names the cell
   and draws the plan that the body returns::

       tl::cell quad_nx2_u4 {
           tl::guard [tl::quad -nx 2 -units 4]
       }

   Every script in ``layout/cells`` runs twice, first in ``tclsh`` to list the device variants
   (``layout/devices.tcl``), then in Magic to draw (``layout/build.tcl``). A script must therefore do
   nothing but build plans.
2. ``schematic/quad_nx2_u4.sch``, drawn in xschem apart from the layout, with the kit's symbols
   (``sg13g2_pr/npn13G2.sym`` and so on), one ``iopin`` per port and ``sim_pinnumber`` giving the
   port order. Repeat an instance (``QA[3:0]``) rather than give it ``m``. ``make netlist`` writes
   ``build/netlist/quad_nx2_u4.spice``.
3. ``bench/quad_nx2_u4_dc.spice``, a plain ngspice deck that places ``XDUT ... quad_nx2_u4`` in the
   port order of the schematic, takes the supply from ``{vdd}`` where it has one, and prints every
   figure as ``echo "name = $&value"`` in its ``.control`` block.
4. In ``signoff/primitives.toml``: the cell in ``[library] cells``, a ``[[bench]]`` with the deck,
   a ``[[spec]]`` row at the corners for each figure that the cell must meet (``figure =
   "quad_nx2_u4_dc.spread_pct"``, with ``min`` or ``max``, ``unit`` and ``about``), and a row with
   ``samples = 20`` and ``stretch = true`` for the same figure under mismatch. A bench that does
   not use the supply needs a ``reason``.

Then run::

    make                                   # device list, PCells, layout, netlists, benches
    make checks LIBRARY=quad_nx2_u4        # the guard and centroid checks on this cell only
    signoff run signoff/primitives.toml    # DRC, LVS, extraction and the benches, all cells
    make instances                         # npn13G2 instances against the extracted devices

``LIBRARY`` takes a list of cells (``make checks LIBRARY="quad_nx2_u4 pair_2to1_nx1"``); without it
the checks run on every ``[library]`` cell. Only a last line of ``SIGNOFF PASS`` signs the cell off.
Add the cell to the table in the README.

Test cells
----------

Each test cell is an array inside its guard ring, with an xschem schematic drawn apart from the
layout, and every one is drawn in the dense form. ``quad_nx1_u16`` and ``pair_1to1_nx2_u16`` are the
section's Nx = 1 quads and connection pairs at their size, with emitters on the ring's net (A and C
of the quad, both sides of the pair), so they rely on the ring tie. ``bench/CELL_dc.spice`` biases an
npn13G2 cell at 0.68 V and measures the collector currents after extraction. The mirror cells hold
the devices of the section's bias arrays and two ratio mirrors, on two rows each.
``mirror_p_1_1_1_1_1_1_1_1`` holds the ITUNE diode and its seven PMOS sources (160/2 um each, four
units of 40/2 um with four fingers), and ``mirror_n_1_1_1_1_1`` the replica diode and the four Q_L
sinks (120/4 um each, four units of 30/4 um with two fingers). ``mirror_p_1_1_2_4`` shows the
ratios, with units of 10/2 um and two fingers, two units per step. ``mirror_n_1_3_5`` is a grounded
1:3:5 NMOS mirror of the sinks' unit, two units per step, whose sources and substrate are both VSS,
so it relies on the bulk tie. The mirror benches draw 10 uA from the reference, hold every output
at the reference's voltage and print the largest departure of an output from its ratio times the
reference current. The figures below come from ``signoff run signoff/primitives.toml -j 4`` at
commit ``184d954`` (SIGNOFF PASS; tt, slow_cold and fast_hot, and 20 mismatch samples at tt).

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring (fF)
     - figure at corners (worst)
     - range under mismatch (20 samples)
   * - ``quad_nx1_u2``
     - 665.4
     - 52.9
     - spread 2e-9 %
     - spread 4.8 to 31.7 %
   * - ``quad_nx2_u4``
     - 1260.2
     - 185.4
     - spread 2e-9 %
     - spread 3.7 to 20.3 %
   * - ``quad_nx1_u16``
     - 3038.8
     - 467.0
     - spread 2e-9 %
     - spread 0.56 to 8.98 %
   * - ``pair_1to1_nx2_u2``
     - 471.4
     - 20.7
     - ratio 1.000
     - not run
   * - ``pair_2to1_nx1``
     - 309.7
     - 12.4
     - ratio 1.9932
     - ratio 1.57 to 2.37
   * - ``pair_nx2_nx1_u2``
     - 436.0
     - 18.1
     - ratio 1.9932
     - ratio 1.57 to 2.37
   * - ``pair_1to1_nx2_u16``
     - 2225.9
     - 105.0
     - ratio 1.000
     - ratio 0.945 to 1.079
   * - ``mirror_p_1_1_1_1_1_1_1_1``
     - 5354.6
     - 876.4
     - error 1e-8 %
     - error 0.32 to 1.45 %
   * - ``mirror_n_1_1_1_1_1``
     - 4379.7
     - 535.3
     - error 3e-9 %
     - error 0.41 to 1.29 %
   * - ``mirror_p_1_1_2_4``
     - 1088.0
     - 160.6
     - error 2e-9 %
     - error 0.10 to 2.10 %
   * - ``mirror_n_1_3_5``
     - 3935.6
     - 383.6
     - error 4e-10 %
     - error 0.29 to 1.70 %

The spread is the largest minus the least collector current of A to D over their mean. The pair
ratio falls short of 2 by about 1.5/beta, because each side's base current enters the other side's
collector. With every drain at the reference's voltage and no wiring resistance in the extraction,
a mirror's error at the corners only shows that each output is wired to its own units. The
mismatch rows are stretch rows of the project's own. They show why the section needs several
instances per junction: the quads and pairs of two units a device miss their rows in 7 to 14 samples
of 20, the cells at the section's size meet them, and ``mirror_p_1_1_2_4`` misses its 2% in one
sample (2.10%).

Channel and dense forms compared
--------------------------------

The table holds the drawn area of every test cell (its bounding box with the guard ring) over the
pitch area of its units: npn13G2 units at 5.80 + 1.85 (Nx - 1) by 6.21 um, MOS units at their Activ
width plus the gap to the next unit (0.7 um in the well, 0.5 um outside) by the finger width plus
0.6 um, and cmim units at 9.2 um. Dummies count as area, not as units. The channel column comes from
``signoff run signoff/primitives.toml --only drc,lvs,pex -j 2`` on a copy of commit ``cd4e562``
whose cell scripts add ``-form channel`` to every array and ``-margin 1000`` to every ring, which
is how the library drew them before; its ten earlier cells give the areas and wiring of the signoff
run at commit ``faefe8c`` to the last digit. The dense column is the run at ``184d954`` above. The
table is printed by ``python3 study/pitch.py --report "channel form"=REPORT --report "dense
form"=REPORT CELL ...`` with the two runs' ``report.json``.

.. list-table::
   :header-rows: 1

   * - cell
     - units
     - pitch area (um2)
     - channel form (um2)
     - channel form over pitch
     - dense form (um2)
     - dense form over pitch
   * - ``quad_nx1_u2``
     - 8
     - 288
     - 1195
     - 4.15
     - 665
     - 2.31
   * - ``quad_nx2_u4``
     - 16
     - 760
     - 2465
     - 3.24
     - 1260
     - 1.66
   * - ``quad_nx1_u16``
     - 64
     - 2305
     - 5963
     - 2.59
     - 3039
     - 1.32
   * - ``pair_1to1_nx2_u2``
     - 4
     - 190
     - 770
     - 4.05
     - 471
     - 2.48
   * - ``pair_2to1_nx1``
     - 3
     - 108
     - 517
     - 4.79
     - 310
     - 2.87
   * - ``pair_nx2_nx1_u2``
     - 4
     - 167
     - 715
     - 4.28
     - 436
     - 2.61
   * - ``pair_1to1_nx2_u16``
     - 32
     - 1520
     - 3550
     - 2.34
     - 2226
     - 1.46
   * - ``mirror_p_1_1_1_1_1_1_1_1``
     - 32
     - 3568
     - 6866
     - 1.92
     - 5355
     - 1.50
   * - ``mirror_n_1_1_1_1_1``
     - 20
     - 2983
     - 5179
     - 1.74
     - 4380
     - 1.47
   * - ``mirror_p_1_1_2_4``
     - 16
     - 516
     - 1432
     - 2.78
     - 1088
     - 2.11
   * - ``mirror_n_1_3_5``
     - 18
     - 2684
     - 4617
     - 1.72
     - 3936
     - 1.47
   * - ``cap_24a_24b_18c_18d``
     - 84
     - 7110
     - 11801
     - 1.66
     - 11801
     - 1.66
   * - ``cap_8a_8b``
     - 16
     - 1354
     - 3047
     - 2.25
     - 3047
     - 2.25

The section-size quad comes to 1.32 times its pitch area. The eight row-end dummies on 72 places
add 0.13, the half rings and implant edges outside the outer units 0.05 and the guard ring with its
0.5 um margin 0.14. The devices themselves, 64 units on four rows of sixteen, are drawn at their
pitch. A smaller ratio needs longer rows (fewer dummies a unit) or arrays that share a ring; on
eight rows, the squarest, the same quad comes to 1.41. The pair at the section's size comes to
1.46, as its two rows of sixteen at Nx = 2 carry more ring per unit. The capacitor arrays are
unchanged. The dense mirrors gain less, because their units are tall and the channel took a small
part of their height, and each of their rows needs a tap or a gap.

Wiring capacitance per net, from the extracted netlists of the same two runs
(``python3 study/wiring.py channel=NETLIST dense=NETLIST``), every coupling counted on both of its
nets:

.. list-table:: ``quad_nx1_u16``
   :header-rows: 1

   * - net
     - channel (fF)
     - dense (fF)
   * - BA
     - 64.57
     - 70.27
   * - BB
     - 91.32
     - 99.60
   * - BC
     - 93.15
     - 99.00
   * - BD
     - 68.32
     - 72.00
   * - CA
     - 65.05
     - 61.74
   * - CB
     - 76.45
     - 75.31
   * - CC
     - 76.84
     - 70.45
   * - CD
     - 73.40
     - 72.05
   * - EB
     - 78.65
     - 84.61
   * - ED
     - 81.76
     - 87.94
   * - VSS
     - 167.63
     - 141.06
   * - coupling
     - channel (fF)
     - dense (fF)

.. list-table:: ``pair_1to1_nx2_u16``
   :header-rows: 1

   * - net
     - channel (fF)
     - dense (fF)
   * - CN
     - 74.78
     - 60.86
   * - CP
     - 76.20
     - 62.41
   * - VSS
     - 118.64
     - 86.82
   * - coupling
     - channel (fF)
     - dense (fF)

The quad carries 467.0 fF in all against 468.6 fF, and the pair 105.0 fF against 134.8 fF. The dense
tracks are longer, because they run from riser to riser on both sides, but they are spread over the
whole room between the emitter plates, where the channel form packs them on a 0.7 um pitch. Tracks
over the rows couple to the collector and base strips of the units they cross, which is why the base
and emitter nets of the quad gain 5 to 9% while the collectors lose up to 8% and VSS 16%. The largest coupling in the quad is
between neighbouring base nets (BA to BB 43.4 fF, against 38.9 fF), mostly along their risers, which
lie side by side on a 0.5 um pitch over the full height of the array. In the pair the two sides
couple by 18.2 fF in the dense form (``--couplings``), against 16.2 fF.

The dense mirrors carry more wiring on their outputs: 73.5 to 86.7 fF on each PMOS output of
``mirror_p_1_1_1_1_1_1_1_1`` against 42.4 to 50.7 fF, and 38.0 to 51.9 fF on each NMOS output of
``mirror_n_1_1_1_1_1`` against 23.2 to 26.4 fF. Each output has a track over both rows, where the
channel form shares one track between them, and the outer risers lengthen the tracks of the later
outputs, so the outputs also differ from each other by up to 13 fF. The section's PMOS sources feed
the E+ base nodes, and their wiring is part of the extracted section that its capacitors were set
on (``doc/design.rst``, Layout).

Capacitor arrays
----------------

``tl::caparray -w W -l L -map MAP -dummy_ring 1`` draws MIM capacitors from units of the kit's
``cmim`` PCell, w by l in nm (8200 by 8200 in the section). Each unit is its own instance, made by
the device step like the npn13G2 (variant ``cmim_w8p0_l8p0``). The map is a list of rows of
capacitor letters, the first row on top, such as ``{ABBA BAAB}``; capacitor X comes out on port
``TX`` and all bottom plates on ``BOT``. The procedure refuses a unit below the PCell's 1.14 um, below
the kit's MIM area of 1.3 um2 (MIM.f) or above the PCell's 8 pF, sizes off the 10 nm grid, an empty
map, rows of unequal length, characters other than A to Z, more than two capacitors in a row, a
map in which a capacitor's unit centroid lies more than half a pitch from the centre of all units,
and a map whose capacitors would carry unequal wiring per unit (see the wiring balance below).

The PCell's outline sits in ``tl::cmim`` (``layout/primitives/caparray.tcl``): Metal5 0.6 um beyond
the MIM, and the TopMetal1 plate over the PCell's Vmim grid, 0.22 um inside the MIM at 8 um. The
pitch is the larger of the MIM plus 0.6 um (MIM.b) and the plate plus 1.64 um (TM1.b), and at
least 8 um across the rows for two TopMetal2 tracks. An 8 um unit sits on 9.2 um in both
directions, where the plates are 1.64 um apart and the Metal5 plates just touch.
``tests/caparray.test`` holds these rule numbers against the kit's own rule tables, and signoff's
DRC run finds the test cells clean at this pitch.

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

Wiring balance
~~~~~~~~~~~~~~

A capacitor's measured value is its units plus every coupling of its net to the other nets, which
the benches hold at ac ground. Wiring that is not in proportion to the units skews the ratio. The
TopVia2 cuts are the same on every unit and never skew it. A track runs the whole row whatever
number of units it serves, so its wiring is shared among them. The other capacitor's track over a
unit counts, its own does not, so a track in a row shared with another capacitor carries about five
times the wiring of a track alone in its row. A plate edge that faces another capacitor's plate or
a dummy counts as well, and it weighs about as much as the tracks. The spine and the stretch of
track out to it grow with the rows that a capacitor spans.

``tl::caparray`` therefore estimates each capacitor's wiring from these counts and refuses the map
when two capacitors differ by more than 0.5% of a unit in wiring per unit. The message names both
capacitors, the figures, and the rows of their tracks with the units on each. The estimate, in fF
for 8 um units:

.. list-table::
   :header-rows: 1

   * - term
     - counts
     - fF
   * - unit
     - every unit (plate fringe to the sheet, TopVia2)
     - 0.960
   * - edge
     - per um of plate edge facing another net's plate or a dummy
     - 0.0804
   * - shared
     - per um of track in a row shared with another capacitor
     - 0.0879
   * - alone
     - per um of track alone in its row
     - 0.0168
   * - beside
     - per um of track beside another net's track, or the ring, across a row boundary
     - 0.0577
   * - reach
     - per um of track beyond the array to its spine
     - 0.0736
   * - spine
     - per um of TopMetal2 spine, of TopMetal1 spine
     - 0.105, 0.344

The terms were fitted to Magic's extraction (``signoff extract``) of 57 arrays of 8 um units with
two and four capacitors, drawn as cells of their own outside the library by ``tl::caparray`` at
``dbfed39`` with the limit raised. On 91 further arrays, drawn and extracted the same way, the
estimated spread of wiring per unit was within 0.34% of a unit of the extracted one. The 12 that it
accepted spread by 0.63% at most when extracted, and the 79 that it refused by at least 0.79%. The
limit is half the 1% ratio row, which leaves the other half for the estimate's own error and for
mismatch. Other unit sizes scale the terms by length, which has not been checked against
extraction.

Spreading a capacitor's units evenly over its tracks does not balance a map. Four 3 x 5 maps of 6 A
and 9 B units were drawn and extracted the same way and simulated at tt with the ac bench of
``cap_8a_8b``. Their C_A/C_B against 2/3 (``tests/cases/caparray_2to3.txt``):

.. list-table::
   :header-rows: 1

   * - map
     - units on each track
     - ratio error
     - estimate
   * - ``BABAB ABBBA BABAB``
     - A 2, 2, 2 and B 3, 3, 3
     - +1.51%
     - refused
   * - ``ABABA BBBBB ABABA``
     - 3 on every track
     - +1.91%
     - refused
   * - ``ABBBB BABBA ABAAB``
     - A 1, 2, 3 and B 4, 3, 2
     - +1.58%
     - refused
   * - ``ABABB AABAA BBBBB``
     - A 2, 4 and B 3, 1, 5
     - +0.10%
     - accepted

The map just past the limit in ``tests/caparray.test``, ``BAAB BAAB BABB`` (estimate 0.52%), and the
one just inside, ``ABABA ABBBA`` (0.4999%), measured +0.48% each in the same run. The estimate for
the first layout's map of the section was 0.06%, for the section's map now 0.31% (at 8 um
units, ``tests/caparray.test``), and for the two test cells 0.001% and 0.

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
BOT to the substrate included (107 fF in ``cap_24a_24b_18c_18d``). The array of 84 units needs
11,801 um2, 30% of it in the dummy ring and 10% in the TopMetal1 spines. The area study now takes
every block, the section's MIM array included, from the library's own plans
(``study/area.md``).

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

``make checks`` at commit ``4c8e6ef`` (the layout of ``184d954``) passes all thirteen test cells.
The guard check finds every npn13G2 and sg13_hv MOS device (dummies included) inside the VSS ring
of the eleven transistor cells and of the section, and prints ``nothing to guard`` for the two
capacitor arrays. The centroid check finds every device 0.000 um off its array centre. In the dense
cells the smallest distance between unit centres is often the row pitch (5.76 or 6.66 um) rather
than the column pitch:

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
     - 6.660
     - 3.330
   * - ``quad_nx1_u16``
     - A to D 16 each (8)
     - 5.760
     - 2.880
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
   * - ``pair_1to1_nx2_u16``
     - P 16, N 16 (4)
     - 6.660
     - 3.330
   * - ``mirror_p_1_1_1_1_1_1_1_1``
     - REF and OUT1 to OUT7 4 each (4)
     - 10.520
     - 5.260
   * - ``mirror_n_1_1_1_1_1``
     - REF and OUT1 to OUT4 4 each (4)
     - 9.560
     - 4.780
   * - ``mirror_p_1_1_2_4``
     - REF 2, OUT1 2, OUT2 4, OUT3 8 (4)
     - 5.760
     - 2.880
   * - ``mirror_n_1_3_5``
     - REF 2, OUT1 6, OUT2 10 (4)
     - 9.560
     - 4.780
   * - ``cap_24a_24b_18c_18d``
     - A 24, B 24, C 18, D 18 (42)
     - 9.200
     - 4.600
   * - ``cap_8a_8b``
     - A 8, B 8 (20)
     - 9.200
     - 4.600

The pitch of pair_nx2_nx1_u2 is that of its two Nx = 1 units in the middle, since unit centres are
emitter centres.

Half a pitch is loose for larger arrays. The same swap in a two-row quad of four units per device
moves A and B by a quarter pitch and passes, and MOS units abutted on shared source and drain
strips merge into one Activ island, which stops the check. Both stand as misses in
``tests/misses``. Two arrays of one device kind in one cell are judged as a single array.

Instances
~~~~~~~~~

The kit's mismatch model draws one 10% area spread for every npn13G2 instance, so the mismatch rows
of a cell are only right when the netlist that signoff simulates keeps each PCell instance as a
device of its own. LVS cannot tell, because netgen compares the devices after merging parallel ones.
``checks/instances.py`` therefore counts the instances in the built GDS and the devices in the
extracted netlist, for each Nx::

    klayout -zz -r checks/instances.py -rd gds=build/gds/quad_nx1_u2.gds \
        -rd netlist=build/signoff/primitives/netlists/quad_nx1_u2.spice
    python3 checks/instances.py gds=build/gds/quad_nx1_u2.gds \
        netlist=build/signoff/primitives/netlists/quad_nx1_u2.spice

In the GDS, a device cell is a cell with emitter windows of its own, all inside one TRANS marker,
which is how the device step writes the kit's npn13G2 PCell. Its Nx is the number of windows. Every
placement of a device cell counts, an array element by element, and a device inside a subcell counts
as often as the subcell is placed. Unlike the other two checks, this one needs the hierarchy, so a
flattened layout cannot be judged.

In the netlist, the check reads the subcircuit named like the GDS top cell. Every X line whose
subcircuit is npn13G2 (in any case) is one device of its ``nx``, 1 when none is given. A line with
``m`` or ``mult`` other than 1 still counts as one device and is reported as a miss, because ngspice
draws a single spread for it. The cell passes when the counts agree for every Nx, and the output
gives both counts:

.. list-table:: results of the instance check
   :header-rows: 1

   * - exit
     - when
   * - 0
     - the counts agree for every Nx
   * - 1
     - the counts differ for an Nx (``instances differ: npn13G2 Nx=1 2 in the GDS, 0 in the
       netlist``), or a device has ``m`` other than 1
   * - 2
     - a missing or unreadable GDS or netlist, several top cells, emitters that no single device
       cell holds (a flattened layout), no subcircuit of the cell, no npn13G2 in the GDS or in the
       netlist, an npn13G2 line that cannot be read (nodes other than four, a parameter the kit's
       subcircuit does not have, an Nx that is no positive integer, an npn13G2 outside an X line), a
       subcircuit of the netlist placed inside the cell, or a crash

``make instances`` runs the check on every ``[library]`` cell of ``signoff/primitives.toml`` whose
schematic netlist holds an npn13G2, with the netlist that signoff left in
``build/signoff/primitives/netlists/``. ``signoff run signoff/primitives.toml`` must therefore come
first, after ``make``, so the target is not part of ``make checks``.

After ``signoff run signoff/primitives.toml -j 4`` at commit ``184d954`` (SIGNOFF PASS),
``make instances`` at commit ``4c8e6ef``, which leaves the layout and schematic sources as they
were, passes six cells and misses ``pair_nx2_nx1_u2``:

.. list-table::
   :header-rows: 1

   * - cell
     - Nx
     - instances in the GDS
     - devices in the netlist
   * - ``quad_nx1_u2``
     - 1
     - 10
     - 10
   * - ``quad_nx2_u4``
     - 2
     - 20
     - 20
   * - ``pair_1to1_nx2_u2``
     - 2
     - 6
     - 6
   * - ``pair_2to1_nx1``
     - 1
     - 5
     - 5
   * - ``pair_nx2_nx1_u2``
     - 1
     - 2
     - 0
   * - ``pair_nx2_nx1_u2``
     - 2
     - 4
     - 5
   * - ``quad_nx1_u16``
     - 1
     - 72
     - 72
   * - ``pair_1to1_nx2_u16``
     - 2
     - 36
     - 36

The counts include the dummies, which stay in the extracted netlist with every terminal on VSS.
Magic finds one emitter in each npn13G2, and signoff 1.6c rebuilds the devices from the emitter
windows. As its source shows, it groups the emitters by their terminal nets and keeps a group's
units as drawn only when the group's emitter count is no Nx of the cell's schematic. Otherwise it
splits the group into devices of the largest Nx that divides the count. Side N of ``pair_nx2_nx1_u2`` has two Nx = 1
units, whose two emitters equal the schematic's Nx = 2 of side P, so they come out as one Nx = 2
device. The simulated pair therefore has one mismatch draw on side N where the layout has two, and
the mismatch range of ``pair_nx2_nx1_u2`` in the test cell table (ratio 1.57 to 2.37) comes from
that netlist. In the other six cells every group of two or more units has more emitters than any
Nx of the schematic, so every instance stays a device.

Pictures
--------

``make picture CELL=NAME`` builds the layout and draws ``build/gds/NAME.gds`` to
``doc/pictures/NAME.png`` with ``layout/picture.py``, a KLayout batch script::

    klayout -zz -r layout/picture.py -rd gds=build/gds/quad_nx2_u4.gds -rd png=doc/pictures/quad_nx2_u4.png

The picture shows the whole top cell with a margin of 2% of its longer side, 800 px along that side
(``-rd size=N`` sets 100 to 2000 px) and in proportion along the other. Layers take the colours of
the kit's layer table from ``$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech``, and a fixed palette when
that table is missing or does not load. Texts are hidden. The script exits with 1 and a message on a
missing or unreadable GDS, on a GDS with no top cell or with several, and on a cell without area.
