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
       ``removed_ql_sink`` that must fail it. Both come with the section schematic (pending rows
       ``log_lowpass:spec:settling`` and ``log_lowpass-planned:faults:removed_ql_sink``).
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
     - The thd bench, with the section schematic (pending ``log_lowpass:spec:thd``).
   * - R8
     - At slow_cold the PTAT top current is 8.87 uA, not 6.5 uA. The stack then reaches 1.380 V
       (1.401 V at the signal peak) and the PMOS source gives 95.2% (92.4% at the peak), which took
       fc to about 17.5 MHz against 17.0.
     - minor
     - The study computes the headroom at that current and peak, with the real junction currents.
     - The study's headroom table and the op bench node voltages at slow_cold, with the section
       (pending).
   * - R9
     - Output shot noise, 4 q I_B over 2 fc, sets a ceiling near 51 dB at 6.5 uA with a 1.0 I_B
       differential full scale. 60 dB needed about 5 mA.
     - minor
     - The stretch row is 50 dB and the ceiling is stated in the design note.
     - Row ``dynamic_range`` with the noise bench (pending
       ``log_lowpass-planned:spec:dynamic_range``).
   * - R10
     - A fixed I_B moves fc by +9.9% at 0 C and -16.2% at 85 C, and the kit's n_F = 1.018 lowers
       fc by 1.8%.
     - minor
     - Every bench drives a PTAT I_TUNE, and sizing uses n_F V_T.
     - Row ``fc`` at every corner and the hand-calculation test, with the section (pending).

Not covered in this round: the CI time on a 2-core machine. The first CI runs measure it.
