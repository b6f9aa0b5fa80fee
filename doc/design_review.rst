Design review
=============

Before any design work, the plan of the library and the log-domain section was broken on purpose:
concrete cases were worked through it with only the requirements and the plan at hand. Each
finding below came with a failing case, the plan was corrected for every one of them, and no limit
was eased. The last column names the test or
signoff run that covers the finding, or the part that will bring it; such a part stands in
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Every Q_L diode pushes I_B into the node that drives it. With the connection pair also sinking
       those currents, a constant K enters each capacitor node, the section becomes
       s^2 - (A1 + A2) s + 2 A1 A2 and latches: a 0.05 I_B, 10 ns kick drove the output to about
       100 I_B, while op and ac still showed a balanced, plausible section.
     - serious
     - Each Q_L current leaves its node through its own sg13_hv NMOS sink. The pair carries only the
       E+ currents of its integrator. A kick bench and the settling row were added.
     - The kick bench at every corner, row ``settling``, and the planted fault
       ``removed_ql_sink`` that must fail it (both run on the schematic until the layout exists).
   * - R2
     - A sink error e moves 1/Q by about -2.9 e. At slow_cold the 40/1 PMOS source loses 4.8% at
       120 mV of headroom while an NMOS sink loses almost nothing, which alone lifts Q by more than
       15%.
     - serious
     - The sinks are mirrored from a replica held at the drain voltage of the PMOS sources and track
       them within 1% at every corner.
     - Rows ``q``, ``q_low`` and ``q_high`` at every corner, and the op bench printing source and
       sink currents, with the section schematic (pending).
   * - R3
     - The kit's mismatch model gives every npn13G2 instance an area factor agauss(1, 0.1) whatever
       its Nx. With one or two instances per junction, 20 seeds gave Q from 0.80 to 1.42.
     - serious
     - Every junction is built from several separate instances. The primitives keep every unit a
       separate PCell instance, and the extraction keeps them separate. Offset and DC gain under
       mismatch are printed as stretch rows.
     - The primitives' LVS and extracted netlists keep one device per instance (``quad_nx2_u4``
       extracts 16 devices of Nx = 2 besides its four dummies), and the stretch rows ``*_mismatch`` of
       ``signoff/primitives.toml`` show the spread (``quad_nx1_u2``, two instances per device:
       spread up to 30% over 20 seeds in ``signoff run signoff/primitives.toml`` at commit
       ``c98ed1c``). Row ``q_mismatch`` comes with the section (pending).
   * - R4
     - The E+ base node lags about 2 degrees per cell at fc. With C2/C1 = 21/17, probes gave Q from
       1.22 to 1.34 at tt, against 1.221.
     - serious
     - C2/C1 is set from the simulated and extracted section, near 1.0 to 1.1. The study uses
       1/Q = sqrt(C1/C2) - omega_0 (tau_1 + tau_2).
     - Rows ``q``, ``q_low``, ``q_high``, and the hand-calculation test with tau, with the study
       and the section (pending).
   * - R5
     - An Nx = 10 npn13G2 measures 23.35 by 7.11 um. The HBTs need 10,500 to 11,300 um2, not 3,000,
       and the whole section about 33,000 um2 before rings and routing.
     - major
     - The area budget is built from PCell outlines. The primitives place units with their
       substrate rings overlapping (pitch 5.8 um + 1.85 um per extra emitter).
     - Row ``area`` on the section layout (pending ``log_lowpass:spec:area``); the primitives'
       ``area_um2`` figures in every ``signoff run signoff/primitives.toml``.
   * - R6
     - On a clean checkout the device step needed the device list that the Magic scripts write,
       and the scripts needed the device GDS.
     - major
     - Every primitive returns a plan in plain Tcl. ``tclsh layout/devices.tcl`` runs the cell
       scripts without drawing and writes the list, KLayout writes the GDS, then Magic draws and
       compares what it placed with the list.
     - ``.ci/run`` on a clean clone; tests ``build.list.unplaced``, ``build.gds.missing`` and
       ``build.gds.garbled`` in ``tests/build.test``.
   * - R7
     - The plan drove 0.5 I_B on each pin in antiphase while the row said 0.5 I_B differential.
     - major
     - Both now state 0.5 I_B peak on each input pin in antiphase (1.0 I_B differential), the
       stricter reading. The dynamic range uses the same full scale.
     - The thd bench (``bench/thd.sch``).
   * - R8
     - At slow_cold the PTAT top current is 8.87 uA, not 6.5 uA. The stack then reaches 1.380 V
       (1.401 V at the signal peak) and the PMOS source gives 95.2% (92.4% at the peak), which took
       fc to about 17.5 MHz against 17.0.
     - minor
     - The study computes the headroom at that current and peak, with the real junction currents.
     - ``study/headroom.md`` and the op bench node voltages at slow_cold.
   * - R9
     - Output shot noise, 4 q I_B over 2 fc, sets a ceiling near 51 dB at 6.5 uA with a 1.0 I_B
       differential full scale. 60 dB needed about 5 mA.
     - minor
     - The stretch row is 50 dB and the ceiling is stated in the design note.
     - Row ``dynamic_range`` with the noise bench, 32.4 dB at tt (pending
       ``log_lowpass-stretch:spec:dynamic_range``).
   * - R10
     - A fixed I_B moves fc by +9.9% at 0 C and -16.2% at 85 C, and the kit's n_F = 1.018 lowers
       fc by 1.8%.
     - minor
     - Every bench drives a PTAT I_TUNE, and sizing uses n_F V_T.
     - Row ``fc`` at every corner and ``tests/handcalc.test``.

Not covered in this round: the CI time on a 2-core machine. The first CI runs measure it.

The drawn section
-----------------

The schematic changed the plan in six ways: I_B equals I_TUNE and the tuning range is 0.2 to 1.25
times nominal, one level shift serves every E+ transistor that reads a node, the input diodes take
their bias from the level shift above them, the sinks sit only on the capacitor nodes, the state
currents sit at about 3.6 I_B (input and output units doubled, connection pair halved), and C2/C1 is
below 1. These changes were broken the same way, on the drawn netlist at commit 04d39fe, with short
ngspice probes (ac, tune, thd, kick, op and noise decks at the corners, at 90 crossings of MOS, HBT,
MIM, temperature and supply, from a 0 V supply ramp, and on 60 mismatch seeds).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - The device outlines of the drawn netlist add up to 34,400 um2, 86% of the area row before any
       dummy, ring, channel or wire. Placed by the library's rules the section needs about
       72,700 um2 (``study/area.md``).
     - serious
     - None at schematic level. The layout must cut it: smaller MOS sources and sinks (6,400 um2
       of outline for 13 devices), fewer units on the junctions that set neither Q nor THD, or a
       lower I_B with less capacitance. If that fails the row goes out of reach with its analysis.
     - Row ``area`` after layout: 102,385 um2 in the first layout, 39,987 um2 (met) after the re-sizing of R20 (signoff run at e48ff10).
   * - R12
     - ``.noise`` on the differential output gives 170 nA rms up to 2 fc against a full scale of
       7.07 uA rms, a dynamic range of 32.4 dB at tt, far below the 50 dB stretch row. The noise is
       in-band shot noise of the capacitor-node devices, and the state current of 3.6 I_B raises it.
       The plan's ceiling of 51 dB counted the output transistors only.
     - major
     - None yet. The state level is a trade between THD under mismatch and noise, stated in the
       design note.
     - Row ``dynamic_range`` with the noise bench: 170.1 nA rms and 32.4 dB at tt, against 167.0 nA
       from the source-by-source estimate of ``study/noise.py`` (pending
       ``log_lowpass-stretch:spec:dynamic_range``).
   * - R13
     - THD under mismatch passes the 20 fixed seeds with 2.1 dB to spare (worst -42.1 dBc), but
       seed 53 of 60 gives -39.5 dBc, almost all second harmonic.
     - major
     - None yet. More units in the connection pairs and the E+ arrays would cut the even-order
       leak, at the cost of area (R11).
     - Row ``thd_mismatch``.
   * - R14
     - The sinks miss the 1% tracking of R2 at slow_cold with the THD peak held at DC (-1.27% at
       X2P) because the replica carries no E+ base current, while the level shift of X2 feeds 32
       E+ bases. The replica drain sits 25 mV below the base nodes at tt. No row fails (q_high 1.069
       at slow_cold).
     - minor
     - None yet. The replica could carry a dummy E+ base load.
     - ``study/headroom.md`` (listed miss ``headroom.section``) and the q rows.
   * - R15
     - The faults halved_connection_emitter and cut_capacitor_units had no entry.
     - minor
     - Both are planted in the layout and the schematic alike, with removed_ql_sink and the
       section's removed_guard_ring.
     - ``signoff run signoff/log_lowpass.toml``, faults (4 of 4 caught).
   * - R16
     - The fc margin at slow_cold (4.3% on the schematic) holds up to about 100 fF of wiring on
       each capacitor node and 20 fF on each base node: 17.01 MHz there, 16.53 MHz at 200 fF.
     - minor
     - The capacitor units were set again on the extracted section (R18).
     - Row ``fc`` after extraction: 19.12 to 22.48 MHz.
   * - R17
     - The drawn primitives exceed the wiring that R16 allows. The extracted cap_24a_24b_18c_18d
       gives 2.492 pF on C1P at tt against 2.335 pF for its 24 units in the schematic (+157 fF,
       +6.7%) and 1.869 pF against 1.751 pF on C2P (+118 fF), and each output of
       mirror_p_1_1_1_1_1_1_1_1 carries about 50 fF, which lands on an E+ base node. Between R16's
       probe points (17.01 MHz at 100 fF, 16.53 MHz at 200 fF on each capacitor node) slow_cold
       would fall to about 16.8 MHz. Part of the added capacitance couples C1P to C1N, which counts twice for the
       differential signal.
     - serious
     - The unit counts were set again on the extracted section (R18).
     - Rows ``fc`` and ``q`` after extraction. The figures come from ``signoff run
       signoff/primitives.toml`` at commits ``870f771`` (capacitors) and ``66f3bdc`` (sources).
   * - R18
     - The first drawn section (commit 43f53f2, 24 and 18 units) extracted to fc 12.4 to 14.6 MHz
       and Q 1.24 to 1.31. The wiring adds about 0.55 pF to each capacitor node and up to 0.3 pF to
       a base node, and tracks of the two sides of one node ran side by side in the array channels,
       so their coupling (190 fF on X1, 243 fF on X2, 118 fF on BX2) counted twice for the
       differential signal. The base nodes' extra delay raised Q.
     - serious
     - The arrays' channels now put the P nets first and the N nets last with a free track or a
       shared net between them (X1 106 fF, X2 119 fF, BX2 47 fF), the PMOS sources sit among the
       quads they feed, and C1 and C2 were set again on the extracted netlist to 15 and 5 units.
       C2 is then mostly device and wiring capacitance, and the schematic alone gives 31.4 MHz.
     - Rows ``fc``, ``q``, ``q_low``, ``q_high`` and the mismatch rows after extraction (signoff
       run at c5c6caf, see the design note).
   * - R19
     - After extraction THD under mismatch keeps 0.36 dB to the row (worst -40.36 dBc of 20
       samples, -43.2 dBc at tt; signoff run at c5c6caf). The nonlinear junction capacitance of the devices on X2 is now
       the larger part of C2. The area is 102,385 um2, 2.6 times the row, with the arrays in one
       column whose width the PMOS sources set.
     - major
     - The section was re-sized and drawn dense in two columns (R20, R21). Most of the nominal
       THD came from the wiring on INP and INN, which ran beside X2P and OUTP in the common log
       quad; QD and QO now have a quad each, and THD is -50.5 dBc at tt after extraction.
     - Rows ``thd``, ``thd_mismatch`` and ``area`` after extraction (signoff run at e48ff10,
       SIGNOFF PASS, area 39,987 um2).
   * - R20
     - The area budget for dense arrays left out the row-end dummies, the rings, the risers and most
       of the MIM array. Priced at the drawn widths with 6.2 um rows, the arrays come to about
       39,000 um2 at 16 units a junction and about 45,000 um2 with routing, over the 40,000 um2
       row, against the 33,000 um2 first written.
     - serious
     - The library draws its arrays dense (``doc/primitives.rst``), and ``study/area.py`` sizes
       the section's arrays from the library's own plans. The section was drawn in two columns,
       with the pairs in one Nx=1 quad, the input junctions at 12 units and the PMOS sources at
       160/1. Its arrays add up to 37,361 um2 and the box to 39,962 um2 by its plan (1.07 times),
       39,987 um2 as measured on the GDS. Five attempts are recorded in the design note, Layout.
     - ``python3 study/area.py run`` at commit c6c22ac (``study/area.md``); the ``area`` row after
       extraction (signoff run at e48ff10).
   * - R21
     - The plan cut the groups that hold THD under mismatch. At QD and QO 8 x Nx=4 9 of 20 samples
       missed -40 dBc, and the first layout's 60-sample THD worst was -40.26 dBc (sd 0.91), so a
       fresh draw stayed inside only about half the time.
     - serious
     - QD, QO and both pairs keep 16 instances. The mismatch study run one group at a time
       (``study/mismatch.md``) and probes of the extracted section showed that the Nx=1 level
       shifts and E+ groups weigh on THD as much as the pairs, so they stay at 16 and only the
       input junctions, which move only DC gain and offset, went to 12. The margin came from the
       state level instead: QO at four times a pair side's area (pairs at Nx=1) and the log
       devices apart from the output tracks. The 60-sample worst is -44.0 dBc.
     - ``thd_mismatch`` with 20 fixed samples (-44.7 dBc worst, signoff run at e48ff10) and
       ``signoff sim signoff/log_lowpass.toml ac thd op --samples 60 --seed 1414`` at e48ff10
       (THD -50.7 to -44.0 dBc, Q 1.020 to 1.183, fc 20.08 to 22.35 MHz, no sample outside a
       binding row).

Checks that held: fc 17.72 to 22.53 MHz and Q 1.048 to 1.132 over the 90 crossings, tuning ratio at
least 5.85, THD -50.9 to -55.8 dBc at six crossings, settling residual at most 0.0011% at four,
start-up at the balanced point from a 0 V supply at five corners, return to balance after a 3 I_B
overdrive and after 0.55 V forced across the capacitor nodes, supply 0.16 to 0.22 mA.
Not checked in this round: slow supply ramps, mismatch away from tt, group delay and a
device-by-device noise breakdown.

The cascade at schematic level
------------------------------

Review items R22 to R24 of the cascade's plan, as built in ``doc/cascade.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - A boost built from one biquad's states cancels weights about ten times the output.
     - serious
     - The next issue's. Both delay rows already read up to 2 fc of the unboosted filter, and the
       delay budget leaves the boost 0.9 points (``study/cascade.md``).
     - Not covered yet: the boost bench is the next issue's.
   * - R23
     - The cascade's THD row gave seven integrators the budget that one section barely meets.
     - serious
     - Measured in place instead of scaled: the sections' second harmonics under mismatch add in
       power, and at ITUNE per section the worst of 60 samples was -46.1 dBc with no count
       changed (``study/thd_budget.md``). The sections now run at half of ITUNE for their source
       headroom while the bench still drives 0.5 ITUNE a pin, so they carry twice the modulation,
       and the worst of 20 samples fell to -38.3 dBc (at a quarter of ITUNE the three worst
       samples give -44.1 to -47.3 dBc). Which I_B the row means is left to the next issue, which
       owns the thd rows.
     - ``thd`` at three corners (-58.7 to -55.7 dBc) and ``thd_mismatch`` on the schematic (signoff
       run signoff/cascade7.toml at dcd3203, sample 16 outside, in ``signoff/pending``).
   * - R24
     - The cascade capacitors were to be set through a fit that the sections do not follow in
       place.
     - serious
     - Every section is fitted in the cascade netlist at the three corners
       (``bench/cascade7_fit.py``, the ac bench's post), and the capacitors were trimmed on the
       cascade's own delay at all three corners at once (``study/cascade_trim.py``). The MIM
       shares are not similar (57% in the high section to 85% in the pole), so the MIM corners
       alone still detune the sections. Under mismatch the Q junctions of every section and the
       sink replica share the error, and no instance count inside the area row closes the
       mismatch row (``study/gd_mismatch.md``).
     - ``group_delay`` at three corners (0.69 to 1.60%) and ``group_delay_mismatch`` (0.65 to
       7.02%, three samples outside, in ``signoff/pending``), signoff run at dcd3203; the MIM
       crossings (``signoff/cascade7_crossings.toml`` at 77c164b, row ``cascade7-review:crossings``).

Checks that held: the section order (``study/cascade.py order``), the closed-form delay and its
sensitivities against the architecture's figures, and the group delay and fc of the ac bench on
an ideal stand-in of the prototype (``tests/cascade7.test``).

The cascade's CI time is now measured per bench (``doc/cascade.rst``, Run time).

The section over corners and mismatch together
----------------------------------------------

The third round left the section's corner spread of Q to the section's own study.
``study/corner_q.md`` puts it down to the PMOS sources' headroom at the cold top of the tuning
range, by way of the sink tracking of R2 and of the sources themselves, then to the MIM corner. The
sink replica now has four units, so that its source loses the same share as the sources it copies.
That departs from R2 on purpose at slow_cold, where the sinks return up to 2.2% less than their Q_L
currents at the top of the range, because that error cancels the loss of E+ gain of the sources
with low headroom and holds Q flat over the tuning range. The rows ``q``, ``q_low`` and ``q_high``
cover it at the three corners and the crossings, and ``signoff/corner_draws.toml`` under mismatch
at the extreme corners (``doc/design.rst``, Corners and mismatch together).

The section documents
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - Outputs at 1.65 V failed q_low at fast_hot, 2 pF inputs failed fc, Q and THD, and the
       benches' page used 10 uA.
     - minor
     - Pin tables state both. The page gives 8.6 uA.
     - Runs in 48ba2f9's message, no bench.
