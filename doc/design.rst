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
     - tuning reference, drawn out of the pin (10 uA PTAT at 27 C nominal, 0.2 to 1.25 times that
       over the tuning range); I_B equals it
   * - INP, INN
     - input
     - signal currents into the log input diodes, each pin at one V_BE (0.66 V at slow_cold)
   * - OUTP, OUTN
     - output
     - collector currents of the antilog transistors, about 3.6 I_B each at rest; each needs at
       least 0.9 V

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
   * - ``integrator``
     - QEAP, QEFP, QEAN, QEFN, 16 x npn13G2 Nx=1 each; QPA, QPB, 16 x npn13G2 Nx=2 each
     - E+ transistors and connection pair of one integrator
   * - ``antilog``
     - QO, 16 x npn13G2 Nx=4
     - output transistor of one side
   * - ``log_lowpass_bias``
     - MPT and seven PMOS sources, each four sg13_hv 40/2 ng=4 units; replica QLR (16 x Nx=1) and
       MNR; four sinks MK, each four sg13_hv NMOS 30/4 ng=2 units; the shorted dummy group QDUM
       (16 x Nx=1) that fills the level-shift quad
     - ITUNE mirror, replica and Q_L sinks
   * - ``log_lowpass``
     - C1, 15 units, and C2, 5 units, of cap_cmim 8 x 8 um per side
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

Bias level. I_B equals I_TUNE, 10 uA at 27 C. The parasitic capacitance of a node and the delay of
a base node both grow with the number of emitters, so at a fixed current density they are a fixed
share of the integrator capacitance whatever I_B is. What does not scale is the instance count that
mismatch asks for. At 5 uA, in exploratory probes that are not kept in the repository, 16 Nx=1
units per junction left only about 0.8 pF of MIM per node against 0.7 pF of parasitics, and Q rose
to 1.33 with equal capacitors. At 10 uA the MIM
is 2.3 pF (C1) and 1.75 pF (C2) against 0.58 and 0.80 pF of parasitics (``study/excess_phase.md``).

Current density. Every Q-setting junction is 16 npn13G2 Nx=1 units, 0.63 uA per emitter at the
nominal current, and the connection pairs are 16 Nx=1 units a side, 1.25 uA per emitter. At
slow_cold the base nodes of X1 and X2 sit at 1.399 V and 1.404 V (op bench at nominal current, the
run of Results), and at the top of the tuning range their sources keep 84 to 91 mV and deliver 93.5%
to 94.9% of I_TUNE (``study/headroom.md``), under the 95% that the study asks for. In exploratory probes that are not kept in the repository, halving the density (Nx=2)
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
16 Nx=1), so the output pins carry about 7 I_B each (70 uA at tt). On the schematic of the first
layout this lever gave a 60-sample worst of -43.0 dBc against -39.75 dBc with the pairs at Nx=2
(``study/mismatch.md``, THD levers). It costs about 12 mV of source headroom at slow_cold, which
shows as Q at the top of the tuning range (Results), and shot noise (Dynamic range).

Capacitors. The E+ transistors that read X2 share one base node with two groups of bases, which
lags at fc and raises Q above sqrt(C2/C1). The capacitors are set on the extracted section, so the
schematic is not the reference for the pole (Layout).

Replica. The sink gate comes from an NMOS diode (120/4, W/L = 30, four 30/4 units) whose V_GS is
close to V_BE at 10 uA. At slow_cold the replica drain sits at 1.383 V against 1.399 V and 1.404 V
on the base nodes (op bench), so the replica keeps more headroom than the sources it copies, and at
the top of the tuning range the sinks of X2 run 2.5% to 2.9% high and those of X1 1.0% to 1.7%
(``study/headroom.md``). At tt they run 0.6% to 1.0% high. The replica carries no E+ base current.
The Q rows hold at slow_cold with these errors (q_high 1.006, Results), and the study's own misses
stand in the listed miss ``headroom.section`` and in ``signoff/pending``.

Layout
------

The arrays stand in one column about a vertical axis, each in its own guard ring, the rings
abutting. Every net of the section runs on Metal4 trunks over the column, and a trunk drops a Via3
onto each Metal3 track of its net that it crosses. The trunks of the P side lie left of the axis and
those of the N side mirror them on the right, so both signal paths see the same wiring. VSS runs on a
4 um trunk on the axis with a via stack to every ring, VDD on two 2 um trunks, and every other net on
a 1 um trunk. The capacitor array sits on top, and its TopMetal1 spines come down past its Metal5
sheet to Metal3 tracks that reach the trunks. The PMOS sources sit among the quads whose bases they
feed, which keeps the base nodes short. The build refuses a layout in which a trunk misses every
track of its net or an array's net reaches no trunk.

The arrays are drawn in the library's channel form (``-form channel``) with 1 um ring margins, as
they were extracted and signed off. The dense form of the library (``doc/primitives.rst``, Wiring)
comes to the section when it is re-sized and laid out again inside the area row, because the
capacitors are set on the extracted section and every track moves. Until then the channel form
stays in the library for the section alone. The library now ties a track on the ring's own net to
the ring (the VSS emitters of the log quad and the pairs, the dummy group's VSS terminals, the sink
sources) and a mirror's source track to its taps (the sinks on VSS, the sources on VDD), which the
cell script did by hand before. ``signoff run signoff/log_lowpass.toml -j 4`` at commit cd4e562
(SIGNOFF OPEN, only the area row open, faults 4 of 4 caught) gives fc 19.17 to 22.55 MHz, Q 1.057 to
1.095 and THD -43.2 to -42.9 dBc over the corners, and THD -43.2 to -40.37 dBc over the 20 mismatch
samples, the figures of Results to three digits. The settling residual is 0.010% at slow_cold,
against 0.003% before, still a hundredth of its row.

.. figure:: pictures/log_lowpass.png

   The section, drawn by ``make picture CELL=log_lowpass`` (``layout/picture.py``) on the
   sources of commit 27216cb. From the bottom: input quad, forward quad, PMOS sources, feedback quad, level-shift
   quad, the two connection pairs, log quad, NMOS sinks, capacitors.

.. list-table:: Arrays, from the bottom up (``tclsh layout/floorplan.tcl`` at commit c5c6caf)
   :header-rows: 1

   * - array
     - devices
     - drawn (um)
     - drawn (um2)
     - study estimate (um2)
   * - input
     - quad Nx=1, 4 rows: QL_BINP, QEA1P, QL_BINN, QEA1N
     - 112.4 x 49.9
     - 5,613
     - 19,650 for the four Nx=1 quads
   * - forward
     - quad Nx=1: QL_BX1P, QEA2P, QL_BX1N, QEA2N
     - 112.4 x 49.9
     - 5,613
     -
   * - sources
     - PMOS mirror, ITUNE diode and seven sources, four 40/2 units each
     - 196.3 x 34.9
     - 6,852
     - 8,048
   * - feedback
     - quad Nx=1: QEF1P, QEF2P, QEF1N, QEF2N
     - 112.4 x 47.1
     - 5,298
     -
   * - shift
     - quad Nx=1: QL_BX2P, QLR, QL_BX2N, the dummy group
     - 112.4 x 52.0
     - 5,849
     -
   * - pair1, pair2
     - cross-coupled pairs Nx=2, 16 + 16 units, 2 rows
     - 143.2 x 24.7 each
     - 7,080
     - 8,625
   * - logs
     - quad Nx=4, 8 rows: QD_P, QO_P, QD_N, QO_N
     - 121.5 x 96.2
     - 11,685
     - 11,640
   * - sinks
     - NMOS mirror, replica diode and four sinks, four 30/4 units each
     - 122.5 x 42.2
     - 5,170
     - 4,959
   * - caps
     - cap array, 15 + 15 + 5 + 5 units in a ring of dummies
     - 78.1 x 92.0
     - 7,187
     - 13,200 (84 units)
   * - section
     - bounding box
     - 196.3 x 521.3
     - 102,348
     - 72,735 with routing

The arrays add up to 60,300 um2, close to the study's 66,100 um2 before routing, but the column
is as wide as the PMOS sources (196 um) while most arrays are 112 to 143 um wide, so the bounding box
is 1.7 times their sum and 2.6 times the area row. The row stays in ``signoff/pending``. A second
column beside the sources would take most of the slack, at the cost of trunks that cross between
the columns.

Wiring capacitance. The first layout (commit 43f53f2) put the tracks of each channel in name order,
so the two sides of a node (X1P and X1N, BX2P and BX2N) ran side by side, and their coupling counts
twice for the differential signal. The extraction gave 190 fF between X1P and X1N, 243 fF between
X2P and X2N and 118 fF between BX2P and BX2N, and the section came out at fc 12.4 to 14.6 MHz with
Q 1.24 to 1.31 (design review R18). The library now puts the P nets of a channel first, then the
shared nets, then the N nets, with a free track between the sides when no shared net separates them.
With the sources moved among their quads this brought the three couplings to 106, 119 and 47 fF
(``signoff extract`` at the sources of commit de0f151, before the capacitors changed). About half of
the remaining coupling on X1 and X2 is the capacitor array's own TopMetal2 tracks.

Capacitors on the extracted section. We scanned the unit counts on a copy of the extracted netlist
(units taken out of it, ac bench at tt, a probe that is not kept) and chose C1 = 15 and C2 = 5
units, which fit a common-centroid map of 5 by 8 with rows of one capacitor pair each. C2 is then
mostly device and wiring capacitance (about 0.5 pF of MIM against about 1.3 pF on the node). The
scan gave, at tt, fc 20.4 MHz and Q 1.12 for 15 and 5 units, 19.8 MHz and 1.11 for 16 and 6, and
21.6 MHz and 1.35 for 10 and 8.

Instances. Every signal junction keeps its 16 units as 16 devices in signoff's extracted netlist
(23 groups: 240 Nx=1, 64 Nx=2 and 64 Nx=4 devices, counted by their nets in ``tests/section.test``), so mismatch is drawn per
instance (R3). The 72 shorted dummies (48 at Nx=1, 8 at Nx=2 and 16 at Nx=4, every terminal on VSS)
come out merged into 32 Nx=4 devices, so ``checks/instances.py`` on the section reports 288, 72 and
80 instances in the GDS against 240, 64 and 96 devices in the netlist. That case stands as the
listed miss ``instances.section``.

Lead resistance. Magic gives the wires to an npn13G2 no resistance, so ``study/leads.py`` estimates
every emitter and base lead from the drawn straps and tracks (``layout/leads.tcl`` lists them) and the
kit's typical sheet resistances (Metal2 and Metal3 88 mohm/sq, 9 ohm a Via1 to Via3 cut), with the
op currents at tt. Each track is solved as a resistor ladder from its straps to its trunk vias, and
a side of a matched group is the mean over its units. In the four quads of the level shifts and E+
transistors the sides are devices A against C and B against D. The connection pairs are devices A
against B (X1) and C against D (X2) of the ``pairs`` quad, and the QD and QO sides are devices A and
C (P) against B and D (N) of the ``logs`` and ``antilogs`` quads. The largest lead drop is 296 uV
(1.13% of n_F V_T, 67.7 ohm) on the emitters of antilog devices A and C, which carry 4.38 uA a unit.
Every base lead stays under 0.5 uV, and no two base sides differ by more than 0.0001%.

.. list-table:: Emitter difference between the sides of each group, as a share of n_F V_T
   :header-rows: 1

   * - group
     - sides
     - difference
   * - input
     - A against C
     - +0.0052%
   * - forward
     - A against C
     - +0.0028%
   * - feedback
     - A against C
     - +0.0035%
   * - shift
     - A against C
     - +0.0028%
   * - pair1
     - P against N
     - -0.0254%
   * - pair2
     - P against N
     - -0.0254%
   * - qd
     - P against N
     - +0.0312%
   * - qo
     - P against N
     - +0.2215%

The QO difference (58 uV) is the one that stands out. Devices A and C of a quad are point images of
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

Results
-------

Every row of the specification runs on the netlist that signoff extracts from the layout, with wire
capacitance and resistance, at the three corners, and the mismatch rows on 20 fixed-seed samples at
tt. The extracted figures are from ``signoff run signoff/log_lowpass.toml -j 5`` inside ``make
datasheet``, started at commit c5c6caf (the commits after it up to 464e0ed change documents and
tests only), which ends in SIGNOFF OPEN: drc, lvs, pex and the faults pass, every
binding row is met, and the area row stays in ``signoff/pending``. The schematic figures are from
``signoff sim signoff/log_lowpass.toml BENCH --schematic`` at the same sources.

.. list-table:: Extracted (schematic in brackets)
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - fc (MHz)
     - 17 to 23
     - 21.01 (31.38)
     - 19.17 (27.72)
     - 22.55 (34.89)
   * - tuning
     - at least 5
     - 6.22 (6.18)
     - 5.90 (5.83)
     - 6.23 (6.20)
   * - q
     - 0.999 to 1.221
     - 1.086 (1.023)
     - 1.056 (1.005)
     - 1.094 (1.023)
   * - q_low
     - 0.999 to 1.221
     - 1.097 (1.016)
     - 1.084 (1.009)
     - 1.106 (1.018)
   * - q_high
     - 0.999 to 1.221
     - 1.081 (1.024)
     - 1.047 (1.006)
     - 1.090 (1.025)
   * - thd (dBc)
     - at most -40
     - -43.2 (-50.5)
     - -43.2 (-49.4)
     - -42.9 (-50.8)
   * - supply (mA)
     - at most 1.0
     - 0.182 (0.182)
     - 0.162 (0.162)
     - 0.219 (0.219)
   * - settling (%)
     - at most 1
     - 0.008 (0.0002)
     - 0.003 (0.0002)
     - 0.003 (0.0001)
   * - dc_gain (dB)
     - -1 to +1
     - 0.013 (0.003)
     - 0.069 (0.055)
     - 0.015 (0.006)
   * - offset (% of I_B)
     - at most 5
     - 0.61 (3e-6)
     - 0.58 (7e-7)
     - 0.63 (5e-7)
   * - area (um2)
     - at most 40,000
     - 102,385
     -
     -
   * - dynamic_range (dB, stretch)
     - at least 50
     - 31.4 (30.3)
     - 31.7 (30.5)
     - 31.8 (30.4)
   * - group_delay (%, stretch)
     - at most 5
     - 28.0 (22.1)
     - 25.5 (21.0)
     - 29.0 (22.3)

.. list-table:: Mismatch after extraction, 20 samples at tt
   :header-rows: 1

   * - row
     - limit
     - range
   * - fc_mismatch (MHz)
     - 17 to 23
     - 20.30 to 21.57
   * - q_mismatch
     - 0.999 to 1.221
     - 1.053 to 1.153
   * - thd_mismatch (dBc)
     - at most -40
     - -43.2 to -40.4
   * - dc_gain_mismatch (dB, stretch)
     - -1 to +1
     - -0.58 to +0.64
   * - offset_mismatch (% of I_B, stretch)
     - at most 5
     - 0.31 to 59.5, 19 of 20 samples outside

The schematic is no longer the reference for the pole, since the capacitors were set on the
extracted section, so every shift beyond 5% follows from the wiring. fc falls by a third because
the wiring adds about 0.5 pF to each capacitor node (Layout). Q rises by 6% because the base nodes
carry 0.2 to 0.3 pF of wiring, which adds delay to the E+ cells. THD loses about 7 dB because C2
is now mostly the nonlinear junction capacitance of the devices on X2, and under mismatch it keeps
0.36 dB to the row (design review R19). The settling residual grows from 0.0002% to 0.008% and stays
far below 1%. The offset of 0.6% comes from the wire resistance, which the extraction without it
gave as 1e-5%. The group delay error grows with the input node's wiring (8.72 ns at DC against
1/(Q w0) = 6.98 ns at tt).

The four planted faults are caught in the same run, each patched into the layout and the schematic
alike. One Q_L sink removed (``removed_ql_sink``) latches the section and gives a kick residual of
1.2e5% or more, QPA at half its emitter area in both pairs (``halved_connection_emitter``) gives an
offset of 436 to 440% of I_B, C1 cut from 15 to 10 units (``cut_capacitor_units``) takes fc to 25.2
MHz at fast_hot, and the input quad drawn without its ring (``removed_guard_ring``) makes
``make guard`` report the missing ring.

Second calculations
-------------------

``tests/handcalc.test`` compares the ac bench at tt with the formulas of the section, using the
simulated node capacitance and base-node delays of ``study/excess_phase.md``, on the schematic.
With the capacitors of the extracted section the schematic runs at 31.38 MHz, and Q comes out at
0.941 by formula against 1.023 simulated (-8.0%, inside the 10% of the test). The formula fc is
37.35 MHz (+19.0%), outside, because the lag of the input node (0.37 pF against V_T/I_B) moves the
-90 degree point, the formula leaves it out, and the lag grows with fc. The case stays in as a
listed miss (``handcalc.tt.fc``; ``python3 study/handcalc.py`` at commit 464e0ed). Before the layout (24 and 18 units) the same comparison gave
22.17 MHz against 20.00 MHz (+10.8%) and Q 1.051 against 1.098. ``tests/benches.test`` compares the ``fourier`` THD of the thd bench with
an FFT of the same transient (``bench/thd_fft.py``); they agree within 0.01 dB.

Dynamic range
-------------

The noise bench integrates the differential output noise from 1 kHz to 2 fc and sets it against the
full scale of the thd row, 1.0 I_B differential peak (7.07 uA rms at tt). After extraction it gives
189.9 nA rms and 31.4 dB at tt, 31.7 dB at slow_cold and 31.8 dB at fast_hot (the run of Results),
far below the 50 dB stretch row, which stays in ``signoff/pending``. The schematic before the layout
(24 and 18 units) gave 170.1 nA and 32.4 dB at tt (``signoff run signoff/log_lowpass.toml -j 4`` on
the sources of e65c563), and the analysis below is from that stage.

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

The estimate is 1.9% below the bench. On the schematic as drawn now (15 and 5 units, fc 31.4 MHz)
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
of the same fc and Q. After extraction the largest difference up to fc is 25.5 to 29.0% over the
corners (the run of Results), with 8.72 ns at DC against 1/(Q w0) = 6.98 ns at tt. On the schematic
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

The area row is missed at 102,385 um2 (Layout, design review R11 and R19) and stands in
``signoff/pending`` with the stretch rows dynamic_range, group_delay and offset_mismatch, which are
missed after extraction. THD under mismatch keeps only 0.36 dB to its row. The design review of the
drawn section (R11 to R19 in ``doc/design_review.rst``) lists the rest.
