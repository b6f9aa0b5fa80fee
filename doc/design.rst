Log-domain low-pass section
===========================

The section is the balanced second-order log-domain low-pass of the thesis "Log-Domain Filter
Design" (sections 5.1 and 5.2): two E+ integrators closed into a loop, a log input cell in front and
an antilog output cell behind, all tuned by one current. It is drawn from kit devices only
(npn13G2, sg13_hv MOS, cap_cmim) in xschem, ``schematic/log_lowpass.sch`` and its sub-blocks, and
netlisted by ``make`` to ``build/netlist/log_lowpass.spice``. The layout,
``layout/cells/log_lowpass.tcl``, is drawn only from the library's primitives, and every row of the
specification is judged on the netlist that signoff extracts from it, with wire capacitance and
resistance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.50 V to 1.65 V
   * - VSS
     - supply
     - ground and substrate
   * - ITUNE
     - input
     - tuning reference, drawn out of the pin (8.6 uA PTAT at 27 C nominal, 0.2 to 1.25 times that
       over the tuning range); I_B equals it
   * - INP, INN
     - input
     - signal currents into the log input diodes, each pin at one V_BE (0.66 V at slow_cold).
       Each must be driven by a high-impedance current source with little capacitance (an on-chip
       source, not a pad). Every bench drives them from an ideal source, and 2 pF on each pin
       fails the fc, Q and THD rows.
   * - OUTP, OUTN
     - output
     - collector currents of the antilog transistors, about 7 I_B each at rest, 0.9 V to 1.5 V

How it works
------------

Each signal node carries a current as the exponential of its voltage. The input current plus the
bias of an input diode (QD) sets the log voltage U at INP or INN. Every node that another cell reads
(INP, INN and the capacitor nodes X1P to X2N) has one level shift (``eplus_shift``): a diode Q_L fed
with I_B from a PMOS source, which puts its base node B one V_BE above the node. An E+ transistor
with its base on B and its emitter on a capacitor node X then delivers I_B e^{(U - X)/V_T} into X.
Integrator 1 has E+ transistors from the input (QEAP, QEAN) and from the opposite side of the output
(QEFP, QEFN). Integrator 2 has them from integrator 1 and, for its damping, from the opposite side
of its own output. The connection pair of each integrator (QPA, QPB, bases crossed, emitters at
VSS) takes the E+ currents away again, and its product law makes the difference of the two sides an
exact integrator:

    C V_T d/dt (e^{Xp/V_T} - e^{Xn/V_T}) = I_B (e^{Up/V_T} - e^{Un/V_T})

The antilog transistors (QO) turn the voltages of X2 back into currents. With g the gain of an E+
transistor (its source current times the area ratio of Q_E to Q_L, over C V_T), the loop gives

    H(s) = g1a g2a / (s^2 + g2b s + g1b g2a)
    w0^2 = g1b g2a,   Q^2 = g1b g2a / g2b^2 = C2 / C1 for equal gains

so fc = I_B / (2 pi n_F V_T sqrt(C1 C2)) with n_F = 1.018 and Q = sqrt(C2/C1) for ideal cells.
Because I_TUNE is PTAT, V_T cancels and fc moves only with the capacitors and the mirror.

Three currents must never stay in a capacitor node. The Q_L of the level shift of X pushes I_B into
X, which would be positive feedback on the state (design review R1), so it leaves again through an
sg13_hv NMOS sink. The sinks are mirrored from a replica of the level shift (PMOS source, Q_L copy,
NMOS diode) whose drain sits at the same voltage as the real sources, so sink and source lose the
same share when the headroom runs out (R2). The Q_L of an input level shift needs no sink: its
current is the bias of the input diode below it, so the input cell needs no source of its own.

.. list-table:: Sub-blocks
   :header-rows: 1

   * - schematic
     - devices
     - function
   * - ``log_input``
     - QD, 16 x npn13G2 Nx=4
     - log input diode, biased by the Q_L current of its level shift
   * - ``eplus_shift``
     - Q_L, 16 x npn13G2 Nx=1
     - level shift of one read node, shared by the E+ transistors that read it
   * - ``eplus_input``
     - Q_L, 12 x npn13G2 Nx=1
     - level shift of an input node
   * - ``integrator``
     - QEAP, QEFP, QEAN, QEFN, 16 x npn13G2 Nx=1 each; QPA, QPB, 16 x npn13G2 Nx=1 each
     - E+ transistors and connection pair of integrator 2
   * - ``integrator_input``
     - as ``integrator`` with QEAP and QEAN at 12 units
     - integrator 1, whose QEA transistors read the input
   * - ``antilog``
     - QO, 16 x npn13G2 Nx=4
     - output transistor of one side
   * - ``log_lowpass_bias``
     - MPT and seven PMOS sources, each four sg13_hv 40/1 ng=4 units; replica QLR (4 x Nx=1) and
       MNR; four sinks MK, each four sg13_hv NMOS 30/4 ng=2 units; the shorted dummy group QDUM
       (28 x Nx=1) that fills the level-shift quad
     - ITUNE mirror, replica and Q_L sinks
   * - ``log_lowpass``
     - C1, 20 units, and C2, 8 units, of cap_cmim 6.75 x 6.75 um per side
     - the section

The prototype
-------------

The 1.11 of the section comes from the seventh-order 0.05 degree equiripple-phase prototype of the
next release. ``study/prototype.py`` recomputes it from its definition (a Remez exchange on the
phase error) and gives the middle section Q = 1.1142, 0.4% above 1.11. Six of the seven figures of
thesis table 5.1 agree within 0.4%. The low section does not: the table prints fc = 1.47 where the
recomputation gives 1.1475, and the thesis's own capacitors of table 5.2 give 1.147 too, so the
printed figure has lost a digit (``study/prototype.md``; the test ``study.thesis.table`` stays in
as a listed miss).

Sizing
------

Bias level. I_B equals I_TUNE, 8.6 uA at 27 C. The parasitic capacitance of a node and the delay
of a base node both grow with the number of emitters, so at a fixed current density they are a fixed
share of the integrator capacitance whatever I_B is. What does not scale is the instance count that
mismatch asks for. At 5 uA, in exploratory probes that are not kept in the repository, 16 Nx=1
units per junction left only about 0.8 pF of MIM per node against 0.7 pF of parasitics, and Q rose
to 1.33 with equal capacitors. The sections up to the layout of e591f96 ran at 10 uA. The current
came down to 8.6 uA with the capacitor units of the present layout so that fc sits at 20 MHz between
the corners (Corners and mismatch together). The MIM is 1.39 pF on C1 and 0.56 pF on C2, and
``study/excess_phase.md`` gives the parasitic part of each node.

Current density. Every Q-setting junction is 16 npn13G2 Nx=1 units, 0.54 uA per emitter at the
nominal current, and the connection pairs are 16 Nx=1 units a side, 1.08 uA per emitter. At
slow_cold the base nodes of X1 and X2 sit at 1.393 V and 1.398 V (op bench at nominal current, the
run of Results), and at the top of the tuning range their sources keep 90 to 99 mV and
deliver 94.7% to 95.7% of I_TUNE (``study/headroom.md``), just under the 95% that the study asks for
on X2. In exploratory probes that are not kept in the repository, halving the density (Nx=2)
took 36 mV off the stack but raised Q from 1.18 to 1.36, because the base nodes grew, and made the
replica track worse. The PMOS sources are 160/1 (W/L = 160, weak inversion, drawn as four 40/1
units): at slow_cold they deliver the share of the 160/2 sources of the first layout in 64% of the
area, where halving W/L instead lost 3 points of share (``study/headroom.py`` on copies of the
netlist, not kept). The top of the tuning range is 1.25 times nominal rather than 1.5 so that the
sources stay out of triode at slow_cold. The range still spans 6.25:1 ideally and 5.91:1 at
slow_cold. The sinks keep 30/4 units, since shorter or narrower ones lost the 1% tracking or the
replica's headroom at slow_cold in the same probes.

Instances per junction. The kit gives every npn13G2 instance a 10% area spread, and
Q^2 = g1b g2a / g2b^2 makes Q follow the area ratios of Q_E to Q_L with weights of about one half
(one for the damping transistors). Sixteen units per junction put all 20 samples inside the Q row,
eight left one sample out (``study/mismatch.md``). The same study, run one junction group at a time,
shows that the input level shift, the input E+ transistors of integrator 1, QD and the PMOS sources
move only the DC gain and the offset, so the input quad holds 12 units a device and every other Q
junction 16. After extraction the Nx=1 groups also carry most of the THD under mismatch (Layout,
attempt 2), so they were not cut further.

State level. Each half of a balanced log-domain integrator is strongly nonlinear: the connection
pair holds the product of the two state currents, so their common mode carries a second harmonic
of about (y/Y)^2/8. Symmetry cancels it in the difference, and mismatch lets a share of it through.
With the states at I_B, 9 of 20 samples missed the THD row (worst -36.2 dBc). The output
transistors QO have four times the emitter area of a connection-pair side (16 Nx=4 units against
16 Nx=1), so the output pins carry about 7 I_B each (60 uA at tt). On the schematic of the first
layout this lever gave a 60-sample worst of -43.0 dBc against -39.75 dBc with the pairs at Nx=2
(``study/mismatch.md``, THD levers). It costs about 12 mV of source headroom at slow_cold, which
shows as Q at the top of the tuning range (Results), and shot noise (Dynamic range).

Capacitors. The E+ transistors that read X2 share one base node with two groups of bases, which
lags at fc and raises Q above sqrt(C2/C1). The capacitors are set on the extracted section, so the
schematic is not the reference for the pole (Layout) On the schematic, the first-order formula with the
simulated lags gives Q 0.980 to 0.998 over the corners with the drawn capacitors, and the ac bench
1.018 to 1.047, so ``study/excess_phase.md`` lists the formula's figure below the row as a miss of
its own. After extraction the wiring of the base nodes lifts Q to 1.075 to 1.123 (Results).

Replica. The sink gate comes from an NMOS diode (120/4, W/L = 30, four 30/4 units) whose V_GS is
close to V_BE at the nominal current. Above it the replica's Q_L (QLR) lifts the drain of the
replica source (BR) to the height of the base nodes. QLR has four Nx=1 units, a quarter of a level
shift, so it runs at four times the current density and BR sits one V_T ln 4 higher than with
sixteen. At slow_cold BR now sits at 1.403 V against 1.393 V and 1.398 V on the base nodes (op bench,
the run of Results), where the layout of e591f96 held it at 1.383 V, 21 mV below BX2. The replica
source therefore loses a little more than the sources it copies when the headroom runs out, and at
the top of the tuning range the sinks return 0.7% to 2.2% less than their Q_L currents
(``study/headroom.md``). At tt they run 0.3% to 0.7% high, as before, because the replica carries no
E+ base current. The choice of four units is not the one that tracks best at DC (eight come
closer). It is the one that holds Q flat over the tuning range at slow_cold, because a sink that
returns a little less than its Q_L current cancels the loss of gain that the sources' low headroom
costs the E+ cells (Corners and mismatch together). The study's own 1% limit on sink tracking and
95% on the sources' share are missed at slow_cold, top of range, and stand in the listed miss
``headroom.section`` and in ``signoff/pending``.

Layout
------

The arrays stand in two columns, each in its own guard ring with the rings abutting, and every
array is drawn in the library's dense form with its default ring. Each column has its own vertical
axis, and every net runs on Metal4 trunks over its column that drop a Via3 onto each Metal3 track of
the net they cross. The trunks of the P side lie left of the axis and those of the N side mirror
them on the right, so both signal paths see the same wiring. VSS runs on a 4 um trunk on each axis
with a via stack to every ring, VDD on two 2 um trunks, and every other net on a 1 um trunk. A net
with trunks in both columns is joined by a Metal5 strap across the bottom of the section, with a
Via4 on each of its trunks. The capacitor array sits on top of the second column, and its
TopMetal1 spines come down past its Metal5 sheet to Metal3 tracks that reach the trunks. The build
refuses a layout in which an array's net reaches no trunk.

The left column holds the connection pairs, the antilog quad, the log quad, the input quad, the
PMOS sources and the NMOS sinks, from the bottom up, so that INP, INN, BINP and BINN stay inside one
column. The right column holds the level-shift, feedback and forward quads and the capacitors. Both
connection pairs share one Nx=1 quad (A and B are the pair of integrator 1, C and D that of
integrator 2). QD and QO have a quad each, with the two halves of a device on A and C (or B and D),
because the first layout's common log quad put INP beside X2P and OUTP on every row. That wiring
alone set the section's nominal THD: removing the parasitic capacitance on INP and INN from the
extracted netlist of attempt 2 below took THD at tt from -43.6 to -49.7 dBc (a probe copy, not
kept), and splitting the quad took the drawn section from -43.5 to -45.8 dBc (``signoff sim
signoff/log_lowpass.toml ac thd --corner tt --samples 0`` on attempt 3 with the quads apart, a
working copy that is not kept).

.. figure:: pictures/log_lowpass.png

   The section, drawn by ``make picture CELL=log_lowpass`` (``layout/picture.py``) at commit
   97962d0. Left column from the bottom: connection pairs, antilog quad, log quad, input quad, PMOS
   sources, NMOS sinks. Right column: level-shift, feedback and forward quads, capacitors.

.. list-table:: Arrays (``tclsh layout/floorplan.tcl`` at commit 97962d0)
   :header-rows: 1

   * - array
     - devices
     - drawn (um)
     - drawn (um2)
   * - pairs
     - quad Nx=1, 16 units a device, 4 rows: QPA1, QPB1, QPA2, QPB2
     - 107.7 x 28.6
     - 3,076
   * - antilogs
     - quad Nx=4, 8 units a device, 4 rows: QO_P, QO_N twice each
     - 116.8 x 28.1
     - 3,287
   * - logs
     - quad Nx=4, 8 units a device, 4 rows: QD_P, QD_N twice each
     - 116.8 x 28.1
     - 3,287
   * - input
     - quad Nx=1, 12 units a device, 3 rows: QL_BINP, QEA1P, QL_BINN, QEA1N
     - 107.7 x 22.7
     - 2,444
   * - sources
     - PMOS mirror, ITUNE diode and seven sources, four 40/1 units each, 2 rows
     - 128.2 x 26.5
     - 3,403
   * - sinks
     - NMOS mirror, replica diode and four sinks, four 30/4 units each, 2 rows
     - 122.8 x 35.3
     - 4,335
   * - shift, feedback, forward
     - quads Nx=1, 16 units a device, 4 rows each; in the shift quad the replica keeps 4 of its places
       and the dummy group takes the other 12 (``-keep {B 4 D}``)
     - 107.7 x 28.1 each
     - 9,093
   * - caps
     - cap array, 20 + 20 + 8 + 8 units of 6.75 um on 7 rows in a ring of dummies
     - 93.1 x 78.0
     - 7,259
   * - section
     - bounding box
     - 235.9 x 169.4
     - 39,962

The arrays add up to 36,184 um2, and the bounding box is 1.10 times their sum. The left column sets
the height, and the smaller capacitor array leaves room at the top of the right one. The GDS measures
39,987 um2 in the sign-off run, because the implant of the outer rings lies 30 nm beyond the plan's
box.

Area attempts. The first layout met every binding row but the area. Each attempt below was drawn,
extracted and run through the spec rows at the three corners and the 20 fixed samples; the commits
of attempts 2 to 4 are kept on the branch ``area-attempts``. The Q-setting junctions are the level
shifts, the replica and the E+ transistors.

.. list-table:: Area attempts (``signoff run signoff/log_lowpass.toml``; attempts 2 to 4 with
   ``--only drc,lvs,pex,spec -j 5`` on the sources of the commit named)
   :header-rows: 1

   * - attempt
     - floorplan and counts
     - area (um2)
     - fc (MHz)
     - Q, q_low, q_high
     - THD, thd_mismatch (dBc)
     - missed
   * - 1, cd4e562
     - one column, channel form; Q junctions 16, pairs 16 Nx=2, QD and QO in one quad; C1 15, C2 5
       units of 8 um
     - 102,385
     - 19.17 to 22.55
     - 1.047 to 1.106
     - -42.9; -40.37
     - area
   * - 2, 82517ba
     - two columns, dense; Q junctions 8; pairs 16 Nx=2 in one quad; sources 40/1; C1 15, C2 10
     - 38,144
     - 17.96 to 21.68
     - 1.050 to 1.130
     - -43.5; -38.75
     - thd_mismatch
   * - 3, 8db7dba
     - as 2 with Q junctions 16; C1 15, C2 6
     - 43,471
     - 17.82 to 20.91
     - 1.072 to 1.129
     - -43.4; -39.95
     - area, thd_mismatch
   * - 4, 6cd437e
     - as 3 with pairs at Nx=1, QD and QO in quads of their own; C1 16, C2 8 units of 8.4 um
     - 41,272
     - 18.44 to 22.08
     - 0.997 to 1.126
     - -49.2; -43.99
     - area, q_high
   * - 5, e48ff10
     - as 4 with the input junctions at 12; C1 16, C2 8 units of 8.2 um
     - 39,987
     - 19.10 to 22.90
     - 1.006 to 1.138
     - -50.5; -44.73
     - none

Attempt 2 showed that the Nx=1 groups carry most of the THD under mismatch after extraction: at
its worst sample (seed 2, H2 0.97%), mismatch in the level shifts alone gave H2 0.58%, and in each
E+ group alone 0.29% to 0.39%, against 0.31% for the pairs and 0.27% for QO (probe copies of the
extracted netlist with ``mm_ok=0`` outside one group, not kept). So those groups stay at 16. Two
variants of attempt 5 that were run and not kept bound the rest: with the input junctions at 8 the
section was 39,211 um2 and q_mismatch reached 1.2224 (sample 19), and with 8.6 um capacitor units Q
fell to 1.079 at tt and q_high to 0.985 at slow_cold. The capacitor unit of 8.2 um is the one that
holds both q_high at slow_cold (1.006) and fc at fast_hot (22.90 MHz), so the section has little
room left in either. What limits it is the headroom of the PMOS sources at slow_cold, which the
pairs at Nx=1 take 12 mV of (Sizing). The layout of e591f96 kept these sizes. The present one
leaves that trade through the sink replica (Corners and mismatch together).

Capacitors on the extracted section. The unit counts came from the ac bench at tt on copies of the
extracted netlist with cap_cmim units added on X1 or X2 (a probe that is not kept): four units on
C1 moved fc by -6.3% and Q by -9.2%, four on C2 fc by -5.7% and Q by +9.1%. The parasitic
capacitance is about 13 units on X1 and 20 on X2, so C2 is mostly device and wiring capacitance.
The common-centroid map holds two capacitors a row, so C1 and C2 move in steps of four units, and
the unit size sets fc and Q between the steps. These figures are those of the layout of e48ff10
(C1 16 and C2 8 units of 8.2 um). The present array (C1 20 and C2 8 units of 6.75 um on seven rows)
was set on the same kind of copies of the extracted netlist of e591f96 (Corners and mismatch
together).

Instances. Every signal junction but the sink replica keeps its units as devices of their own in
signoff's extracted netlist (counted by their nets in ``tests/section.test``), so mismatch is drawn
per instance (R3). The four units of the replica come out as one Nx=4 device, so the extracted
section draws the replica's mismatch once, at the 10% of a single instance, where the chip has four
(listed misses ``section.units``, ``section.nx`` and ``section.groups.replica``, and a tool row in
``signoff/pending``). The shorted dummies come out merged too, so ``checks/instances.py`` on the
section cannot match the GDS, and that case stands as the listed miss ``instances.section``.

Lead resistance. Magic gives the wires to an npn13G2 no resistance, so ``study/leads.py`` estimates
every emitter and base lead from the drawn straps and tracks (``layout/leads.tcl`` lists them) and the
kit's typical sheet resistances (Metal2 and Metal3 88 mohm/sq, 9 ohm a Via1 to Via3 cut), with the
op currents at tt. Each track is solved as a resistor ladder from its straps to its trunk vias, and
a side of a matched group is the mean over its units. In the quads of the E+ transistors the sides
are devices A against C and B against D, and in the level-shift quad A against C, since its B is the
sink replica and its D the dummy group. The connection pairs are devices A
against B (X1) and C against D (X2) of the ``pairs`` quad, and the QD and QO sides are devices A and
C (P) against B and D (N) of the ``logs`` and ``antilogs`` quads. With the op currents at 8.6 uA
(``python3 study/leads.py`` on the sources of 97962d0) the largest lead drop is 255 uV (0.97% of
n_F V_T, 67.7 ohm) on the emitters of antilog devices A and C, which carry 3.77 uA a unit. Every
base lead stays under 0.41 uV, and no two base sides differ by more than 0.0001%.

.. list-table:: Emitter difference between the sides of each group, as a share of n_F V_T
   :header-rows: 1

   * - group
     - sides
     - difference
   * - input
     - A against C
     - +0.0045%
   * - forward
     - A against C
     - +0.0024%
   * - feedback
     - A against C
     - +0.0030%
   * - shift
     - A against C
     - +0.0024%
   * - pair1
     - P against N
     - -0.0219%
   * - pair2
     - P against N
     - -0.0219%
   * - qd
     - P against N
     - +0.0268%
   * - qo
     - P against N
     - +0.1909%

The QO difference (50 uV) is the one that stands out. Devices A and C of a quad are point images of
each other, so they get the same lead drop, and in the antilog quad both sit at the outer ends of
their rows, farther from the VSS trunk via than B and D. The P side therefore takes all of the longer
leads. The same placement gives the smaller QD figure. Putting P on A and B and N on C and D would
make the two sides point images of each other, but that has not been drawn or run. With the lead
resistances in series with every emitter and base of the extracted netlist, the ac and thd benches
at tt give fc 21.106 MHz, Q 1.0962 and THD -50.62 dBc, against 21.121 MHz, 1.1031 and -50.61 dBc
without them (``python3 study/leads.py --extracted build/extracted/log_lowpass.spice`` at commit
6591fca, on the netlist that ``signoff extract signoff/log_lowpass.toml log_lowpass`` wrote from
the layout of commit e48ff10). ``tests/leads.test`` holds an antilog lead and a pair's emitter
current against hand calculations, and a QD side against the mean of its two devices.

Corners and mismatch together
-----------------------------

The layout of e591f96 signed off with its corners at the edges of their bands: fc 22.90 MHz at
fast_hot against 23, and q_high 1.006 at slow_cold against 0.999. The specification draws its
mismatch samples at tt, but a chip sits at one corner with its own mismatch. A draw of 30 samples
at each extreme corner at seed 2613 put 18 samples above 23 MHz at fast_hot and 11 below 0.999 in
q_high at slow_cold (``doc/crossings.rst``). So the section is now held to such a draw as well, and
fc and Q were centred and the corner spread of Q narrowed.

Where the spread came from. ``study/corner_q.py`` sets one element of an extreme corner back to
tt's at a time (MOS, MIM, HBT, temperature, or the supply up to 1.65 V) on the extracted section,
and takes one mechanism out at a time on the schematic. On the layout of e591f96
(``study/corner_q.md``, saved results of that layout) Q ran from 1.006 (q_high at slow_cold) to
1.138 (q_low at fast_hot). Only slow_cold moved Q with the tuning current (q_low 1.098, q 1.036,
q_high 1.006), and 1.65 V took that away (q +0.055, q_high +0.080), more than any other element
did. On the schematic the PMOS mirror on a supply of its own at 1.65 V gave the same flat Q at
slow_cold (1.024, 1.033, 1.034), and sinks that track their Q_L currents exactly recovered only
half of it (q_high 0.971 to 0.997). The op bench's currents (``study/headroom.md`` at e591f96)
showed why. At the top of the range the sources of BX2 delivered 93.8% of I_TUNE while the replica's
delivered 95.6%, so the sinks of X2 returned 2.5% to 2.9% more than their Q_L currents. The rest
is the sources' own low headroom, which lowers the gain of the E+ cells they feed. The MIM corner
came second (+0.023 at slow_cold and -0.027 at fast_hot when set back to typical), because C1 holds
a larger share of MIM than C2. The HBT corner moved Q by +0.030 at slow_cold and -0.003 at fast_hot,
and the MOS corner by -0.018 and +0.006.

The change. Three things changed, none of them in the area.

.. list-table::
   :header-rows: 1

   * - change
     - why
   * - sink replica QLR at 4 units instead of 16
     - its base node BR rises by V_T ln 4, so the replica source loses the same share as the
       sources it copies, and a little more, when the headroom runs out. Q at slow_cold then stays
       flat over the tuning range. On the schematic, 8 units left q_high at 0.992 and 2 units
       overshot to 1.103 at slow_cold, while tt and fast_hot moved by 0.01 at most
   * - C1 20 and C2 8 units of 6.75 um, on a seven-row map, instead of 16 and 8 of 8.2 um
     - lowers C2/C1 and so centres Q between the corners. The seven-row map keeps every capacitor
       on the array's centre and its wiring per unit within the library's balance limit
   * - I_TUNE 8.6 uA instead of 10 uA
     - brings fc back to 20 MHz between the corners after the smaller capacitors raised it. The
       tuning range and the THD drive scale with it

The counts and sizes were set on copies of the extracted netlist of e591f96, with replica units
tied off and MIM units moved between X1 and X2 (probes, not kept), then drawn and extracted. The
first drawing used 7.1 um units and 9.0 uA, and the draw at seed 2613 left one sample below the Q
row at slow_cold. The mismatch spread at that seed is skewed, its low tail at slow_cold about as
long as its high tail at fast_hot, so Q was raised by 0.03 with 6.75 um units and fc brought back
with 8.6 uA.

.. list-table:: Steps (extracted; the draw is ``signoff sim ... ac tune --corner slow_cold,fast_hot
   --samples 30 --seed 2613``, with q_low and q_high from ``signoff/corner_draws.toml`` or, for the
   first two, the tune bench of the same runs)
   :header-rows: 1

   * - step
     - change
     - area (um2)
     - fc (MHz)
     - q, q_low, q_high
     - seed 2613 at slow_cold and fast_hot
   * - e591f96
     - as signed off
     - 39,987
     - 19.10 to 22.90
     - 1.006 to 1.138
     - fc up to 23.78 (18 outside), q 0.994 to 1.235 (3 outside), q_high 0.967 to 1.229 (12
       outside), q_low up to 1.256 (1 outside)
   * - 1, working copy
     - replica 4 units; C1 20, C2 8 units of 7.1 um; I_TUNE 9.0 uA
     - 39,987
     - 18.30 to 21.86
     - 1.047 to 1.105
     - fc 17.86 to 22.74, q down to 0.980 (1 outside), q_high down to 0.982 (2 outside), q_low
       down to 0.994 (1 outside)
   * - 2, 97962d0
     - units of 6.75 um; I_TUNE 8.6 uA
     - 39,987
     - 18.23 to 21.65
     - 1.075 to 1.132
     - fc 17.79 to 22.31, q 1.020 to 1.186, q_low 1.032 to 1.201, q_high 1.016 to 1.182, none
       outside

On the present layout Q runs from 1.075 (q at slow_cold) to 1.132 (q_low at fast_hot), a spread of
0.057 against 0.132, centred on 1.103, and fc from 18.23 to 21.65 MHz, centred on 19.94 MHz. At
slow_cold the replica now leaves the MOS corner as the largest element (setting it to tt's lowers
q_high by 0.060), since the replica's height comes from an NMOS diode and the sources' from
npn13G2 junctions. The crossing of ff MOS with the slow passives and HBT at 0 C is therefore the
tightest in Q (``doc/crossings.rst``). The MIM corner moves Q by +0.026 at slow_cold and -0.029 at
fast_hot, as before.

The price is the sink tracking at slow_cold. At the top of the range the sinks return 0.7% to 2.2%
less than their Q_L currents, which lifts the DC gain at slow_cold to +0.16 dB (+0.43 dB at the top
of the range), and the study's 1% limit stays missed there (Sizing, Replica). At tt and fast_hot
nothing changed.

A fresh draw at seed 2701 (``doc/crossings.rst``) left samples outside the Q rows at both corners,
which stand as review rows in ``signoff/pending``. The mismatch spread of Q there is 0.044 to 0.052
(sd) against 0.035 to 0.041 at seed 2613, and with a corner spread of 0.057 the window of the row
leaves about two standard deviations on each side. More margin needs fewer draws of spread, which
means more units a junction, and the area row leaves no room for them.

Results
-------

Every row of the specification runs on the netlist that signoff extracts from the layout, with wire
capacitance and resistance, at the three corners, and the mismatch rows on 20 fixed-seed samples at
tt. The extracted figures are from ``signoff run signoff/log_lowpass.toml -j 6`` on the sources of
commit 97962d0, which ends in SIGNOFF PASS: drc, lvs, pex, the faults and every binding row pass, area
included. The schematic figures are from ``signoff sim signoff/log_lowpass.toml op kick ac tune thd
supply noise gd --schematic --corner tt,slow_cold,fast_hot --samples 0`` on the same sources.

.. list-table:: Extracted (schematic in brackets)
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - fc (MHz)
     - 17 to 23
     - 20.03 (30.39)
     - 18.23 (26.78)
     - 21.65 (34.05)
   * - tuning
     - at least 5
     - 6.20 (6.16)
     - 5.93 (5.88)
     - 6.22 (6.18)
   * - q
     - 0.999 to 1.221
     - 1.108 (1.041)
     - 1.075 (1.018)
     - 1.123 (1.047)
   * - q_low
     - 0.999 to 1.221
     - 1.117 (1.035)
     - 1.096 (1.022)
     - 1.132 (1.040)
   * - q_high
     - 0.999 to 1.221
     - 1.104 (1.042)
     - 1.075 (1.022)
     - 1.119 (1.048)
   * - thd (dBc)
     - at most -40
     - -49.9 (-52.8)
     - -49.8 (-52.4)
     - -49.9 (-53.0)
   * - supply (mA)
     - at most 1.0
     - 0.153 (0.153)
     - 0.135 (0.135)
     - 0.185 (0.185)
   * - settling (%)
     - at most 1
     - 0.0109 (0.0004)
     - 0.0014 (0.0012)
     - 0.0116 (0.0005)
   * - dc_gain (dB)
     - -1 to +1
     - 0.001 (-0.004)
     - 0.159 (0.149)
     - -0.004 (-0.008)
   * - offset (% of I_B)
     - at most 5
     - 0.26 (2e-05)
     - 0.25 (6e-05)
     - 0.27 (2e-06)
   * - area (um2)
     - at most 40,000
     - 39,987
     - -
     - -
   * - dynamic_range (dB, stretch)
     - at least 50
     - 25.6 (24.2)
     - 25.8 (24.5)
     - 25.9 (24.3)
   * - group_delay (%, stretch)
     - at most 5
     - 17.7 (20.0)
     - 16.2 (18.3)
     - 18.3 (20.8)

.. list-table:: Mismatch after extraction at tt: the 20 fixed samples, and 60 samples drawn at seed 1414
   :header-rows: 1

   * - row
     - limit
     - 20 fixed samples
     - 60 samples, seed 1414
   * - fc_mismatch (MHz)
     - 17 to 23
     - 19.37 to 20.62
     - 19.44 to 20.97
   * - q_mismatch
     - 0.999 to 1.221
     - 1.040 to 1.208 (sd 0.049)
     - 1.026 to 1.218
   * - thd_mismatch (dBc)
     - at most -40
     - -50.0 to -43.0
     - -50.6 to -42.3
   * - dc_gain_mismatch (dB, stretch)
     - -1 to +1
     - -1.06 to +1.17, 2 of 20 outside
     - -0.93 to +1.03, 1 of 60 outside
   * - offset_mismatch (% of I_B, stretch)
     - at most 5
     - 3.3 to 77.8, 19 of 20 outside
     - 1.5 to 127.2, 55 of 60 outside

The 60-sample draw is ``signoff sim signoff/log_lowpass.toml ac thd op --corner tt --samples 60
--seed 1414 -j 7`` on the sources of 97962d0. No sample lies outside a binding row. The THD worst
keeps 0.8 dB to the -41.5 dBc that the design review asks for (R21), against 2.5 dB on the layout of
e48ff10, and the highest Q (1.218, sample 14140014) keeps 0.003 to the row. The samples are not those
of e48ff10, since the changed device counts move the kit's draws. A second draw at tt, ``signoff sim
signoff/log_lowpass.toml ac tune thd op --corner tt --samples 60 --seed 2612`` on the sources of
97962d0, gives fc 19.05 to 21.20 MHz, q 1.048 to 1.182, q_low 1.051 to 1.211, q_high 1.046 to 1.175
and THD -50.2 to -43.1 dBc (sd 1.7, the thd bench rerun at commit 5a94e4c), with no sample outside a
binding row. That draw found a fault of the thd bench. The sources took the frequency as printed
(seven digits) while the window was timed from the full value, so in one sample (26120027) the saved
wave fell a fraction of a picosecond short of eight periods and the FFT estimate refused it. The
bench now times the window from the printed frequency and saves two steps ahead of it
(``tests/benches.test``, ``thd.window.margin``). The draws at the extreme corners and the crossings
are in ``doc/crossings.rst``.

Against the schematic, fc falls by a third because the wiring adds about 0.5 pF to each capacitor
node, and the capacitors are set on the extracted section. Q rises by 6% because the base nodes
carry wiring, which adds delay to the E+ cells. THD loses about 3 dB to the wiring on the input
nodes (Layout). The offset of 0.3% comes from the wire resistance and from the antilog quad, whose P
devices (A and C) have the longer emitter leads (Lead resistance).

The four planted faults are caught in the same run, each patched into the layout and the schematic
alike. One Q_L sink removed (``removed_ql_sink``) latches the section and gives a kick residual of
1.5e5% or more, QPA at half its units in both pairs (``halved_connection_emitter``) gives an offset
of 772 to 787% of I_B, C1 cut from 20 to 12 units (``cut_capacitor_units``) takes fc to 24.7 MHz at
fast_hot, and the input quad drawn without its ring (``removed_guard_ring``) makes ``make guard``
report the missing ring. Each fault fails the row it failed in the first layout.

Second calculations
-------------------

``tests/handcalc.test`` compares the ac bench at tt with the formulas of the section, using the
simulated node capacitance and base-node delays of ``study/excess_phase.md``, on the schematic.
With the capacitors of the extracted section the schematic runs at 30.39 MHz, and Q comes out at
0.989 by formula against 1.041 simulated (-5.0%, inside the 10% of the test). The formula fc is
35.80 MHz (+17.8%), outside, because the lag of the input node moves the -90 degree point, the
formula leaves it out, and the lag grows with fc. The case stays in as a listed miss
(``handcalc.tt.fc``; ``python3 study/handcalc.py`` on the sources of 97962d0). The layout of
e48ff10 gave 35.29 against 30.60 MHz (+15.3%). Before the layout (24 and 18 units) the same comparison gave
22.17 MHz against 20.00 MHz (+10.8%) and Q 1.051 against 1.098. ``tests/benches.test`` compares the ``fourier`` THD of the thd bench with
an FFT of the same transient (``bench/thd_fft.py``); they agree within 0.01 dB.

Dynamic range
-------------

The noise bench integrates the differential output noise from 1 kHz to 2 fc and sets it against the
full scale of the thd row, 1.0 I_B differential peak (6.08 uA rms at tt). After extraction it gives
25.6 dB at tt, 25.8 dB at slow_cold and 25.9 dB at fast_hot (the run of Results), against 26.2 to
26.8 dB at 10 uA on the layout of e48ff10 and 5 dB more on the first layout, far below the 50 dB
stretch row, which stays in ``signoff/pending``. Shot noise grows with the square root of I_B and
the full scale with I_B, so the lower tuning current costs about 0.7 dB. The output
transistors now carry twice the state current (State level), and their shot noise alone sets a
ceiling of about 44 dB, scaled by 3 dB from the 47 dB worked out for the first layout. The noise of the capacitor nodes reaches the
output scaled by the QO area over the pair's, now 4 against 2, which accounts for about 6 dB; the
noise of this layout has not been split by source. The analysis below is from the schematic before the first layout (24 and 18
units; ``signoff run signoff/log_lowpass.toml -j 4`` on the sources of e65c563).

The noise is shot noise of the devices on the capacitor nodes, not of the output. A current into X1
reaches the output like an input current scaled by I_O/I_EF1 (3.06), and a current into X2 through
an extra s C1/g_EA2, which peaks near fc at about 4. Every transistor and MOS current that ends on
X1 or X2 therefore counts three to four times over against the input. ``study/noise.py`` builds the
estimate from the junction currents of the op point, 2 q I for each npn13G2 group, the drain noise
of one source and one sink unit from ``.noise`` of the unit alone (0.70 and 0.65 times 2 q I_B), and
the transfers of the two-integrator loop with the simulated fc, Q and X1 node capacitance. A PMOS
source counts twice against its level shift, because its noise runs through the level-shift diode
as well as into the node below.

.. list-table:: Output noise at tt, 1 kHz to 2 fc, both halves (``python3 study/noise.py`` at e65c563)
   :header-rows: 1

   * - source
     - nA rms
     - share of the power
   * - level shifts of X1 and X2 with their PMOS sources
     - 102.0
     - 37%
   * - X2 node: E+ groups, connection pair, sink
     - 90.3
     - 29%
   * - X1 node: E+ groups, connection pair, sink
     - 85.7
     - 26%
   * - input cell: diode, level shift, PMOS source
     - 32.2
     - 4%
   * - output transistors, 4 q I_O over 2 fc
     - 30.5
     - 3%
   * - total, estimate
     - 167.0
     -
   * - total, noise bench
     - 170.1
     -

The estimate is 1.9% below the bench. On the schematic of the first layout (15 and 5 units, fc 31.4 MHz)
the estimate is 199.8 nA against 216.6 nA from the bench (-7.8%, ``python3 study/noise.py`` at
commit 464e0ed). ``tests/noise.test`` holds them within 20%, a window that a
bench reading one half only (-29%) or a factor of 2 in noise power (+41%) falls outside, and holds
the output-transistor line to 4 q I_O over the band within 0.5%. ngspice's per-device split of the
same bench (a probe copy of the tt deck, not kept) agrees with the npn13G2 groups of the estimate
within 1% on the input, X1 and output and within 7% on X2. Its MOS figures are 40 to 75% higher
than the unit estimate, because PSP adds induced gate noise correlated with the drain noise, and
its per-device figures add up in power to 195 nA against the 170 nA total, so that split does not
add and we only compare totals. The 50 dB row would need roughly 25 times less
noise power at the same full scale. Lowering the state currents trades against the THD row under
mismatch (see Sizing), so we leave the architecture as it is and keep the row open.

Group delay
-----------

The gd bench compares the group delay of the section with that of the ideal second-order low-pass
of the same fc and Q. After extraction the largest difference up to fc is 16.2 to 18.3% over the
corners (the run of Results), against 13.7 to 17.0% on the layout of e48ff10 and 25.5 to 29.0% in
the first layout, whose input nodes carried more wiring. The input node's delay is a larger share
of the section's own at 8.6 uA with the smaller capacitors. On the schematic
before the layout the section had 8.41 ns at DC against 7.25 ns, and the largest difference was
18.8% of 7.25 ns (17.8% at slow_cold, 19.2% at fast_hot, the run of e65c563), against the 5%
stretch row. Most of it is a constant delay of the input node. Its 0.372 pF
(``study/excess_phase.md``) against the input diode's n_F V_T/I_B gives 0.98 ns, and
7.25 + 0.98 = 8.23 ns is 2% below the simulated 8.41 ns. A constant delay is a linear phase and does
not distort the pulse shape that the equiripple-phase cascade is built for, but the row counts it, so
it stays in ``signoff/pending``. Fewer or smaller input diodes would shorten it at the cost of THD
under mismatch.

``tests/benches.test`` runs the gd bench on the ideal stand-in, where the delay at DC matches
1/(Q w0) within 0.5% and the error stays below 0.1%, and again with a 1 ns pole ahead of each input,
where the DC delay grows by 1 ns within 0.5%.

Open items
----------

Every binding row is met after extraction at the corners, under the 20 fixed samples and over a
60-sample draw at tt, at the twelve crossings, and over the draw at seed 2613 at the extreme corners
(``doc/crossings.rst``). The draw at seed 2701 at the extreme corners leaves one sample below the Q
rows at slow_cold and three above q_low at fast_hot, which stand as review rows in
``signoff/pending``. The corners now keep 1.23 MHz of fc at slow_cold and 1.35 MHz at fast_hot, and
Q keeps 0.076 below and 0.089 above, but mismatch at a corner spends most of that (Corners and
mismatch together). The tightest crossing is ff MOS against the slow passives and HBT at 0 C (q_high
0.9995). The stretch rows dynamic_range, group_delay, dc_gain_mismatch and offset_mismatch stay
missed in ``signoff/pending``. The headroom study's own limits (95% of I_TUNE from every source, 1%
sink tracking) are missed at slow_cold, top of range, where the replica's sinks return less than
their Q_L currents on purpose (Sizing, Replica), and stand in ``signoff/pending``. The sink replica's
four units come out of the extraction as one device (Instances). The antilog quad gives its P side
the longer emitter leads (0.19% of n_F V_T, Lead resistance); placing the P half on A and B would
balance it by symmetry and has not been drawn.
