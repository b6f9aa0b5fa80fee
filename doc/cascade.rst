Seventh-order cascade
=====================

The cascade is the seventh-order 0.05 degree equiripple-phase low-pass of the thesis "Log-Domain
Filter Design" (section 5.2) at a -3 dB frequency of 10 MHz: a real pole and three biquads built
from the section's sub-blocks, one log input cell in front, one antilog output cell behind, and one
bias tree that tunes every section from ITUNE. This release draws it at schematic level
(``schematic/cascade7.sch`` and the cells it places) and judges it with ``signoff/cascade7.toml``.
The boost, the gain-controlled output stage and the layout come next. The specification is the
locked ``signoff/cascade7.limits.toml``.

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
       over the tuning range); the sections run at half of it
   * - INP, INN
     - input
     - signal currents into the log input diodes, which carry ITUNE at rest
   * - OUTP, OUTN
     - output
     - collector currents of the antilog transistors; each needs at least 0.9 V

How it works
------------

Every section passes its state to the next in the log domain. The level shift of the last
capacitor node of a section (its X2, or X for the real pole) is the base node that the input E+
transistors of the next section read, so the signal never leaves the log domain between the input
diodes and the output transistors. The real pole is one lossy integrator (``cascade_pole``): E+
transistors from the input and, for its damping, from the opposite side of its own level shift. A
biquad (``cascade_biquad``) is the section's loop, two integrators with the damping on the second.
Each block carries its own four (or two) level shifts, PMOS sources and NMOS sinks, so a section is
placed as one cell with its capacitors beside it in ``cascade7``.

.. list-table:: Cells
   :header-rows: 1

   * - schematic
     - devices
     - function
   * - ``cascade7_bias``
     - MPT (eight 40/1 units), the input sources MPBINP and MPBINN (eight units each), the replica
       source MPBR (four units), QLR (16 x npn13G2 Nx=1) and MNR
     - ITUNE diode, input level-shift sources, replica and the sink gate line NG
   * - ``log_input``, ``eplus_shift``
     - QD 16 x Nx=4 a side; two level shifts of 16 x Nx=1 a side
     - log input at ITUNE, as in the section, with twice the level-shift area
   * - ``cascade_pole``
     - one ``integrator`` (E+ and connection pair, 16 units each), two ``eplus_shift``, two PMOS
       sources of four 40/1 units, two sinks of four 30/4 units
     - the real pole
   * - ``cascade_biquad``
     - two ``integrator``, four ``eplus_shift``, four sources, four sinks
     - the low, middle and high sections
   * - ``antilog``
     - QO 16 x Nx=4 a side
     - output transistors on the last X2
   * - ``cascade7``
     - the cells above and each section's cap_cmim units
     - the filter

Order of the sections
---------------------

The sections run in order of rising Q: real pole, low, middle, high. A biquad's X1 peaks near its
own f0 at about Q sqrt(Q^2 + 1) over its input, 4.57 for the high section, and only the low-pass
sections ahead of it can take that down. In this order no state rises more than 0.16% above its
DC value (high X1 near 0.41 fc), where the reverse order lets the high section's X1 reach 4.57 and
the middle section's 3.0. Of the 24 orders, pole, low, high, middle keeps every state at or below
its DC value, which is 0.16% better and no better for any node's swing (``study/cascade.py order``,
``study/cascade.md``). The input node's lag lands on the real pole, outside every integrator loop,
so it adds delay but moves no Q.

Bias
----

The sections run at half of ITUNE: their PMOS sources are four 40/1 units against the eight-unit
ITUNE diode. At ITUNE itself, as in the proof section, the level-shift sources at slow_cold sit
on base nodes at 1.396 to 1.407 V with about 100 mV left, and their output conductance there
loads every base node of the cascade. In probes of a working copy at ITUNE, with its capacitors
fitted at tt (not kept), slow_cold gave fc 8.08 MHz, a group-delay error of 8.1% and a DC gain of
-1.55 dB, and the high section's Q fell from 2.02 to 1.72. With the PMOS sources alone on a 1.65 V
supply the cold corner came back to fc 10.24 MHz and 2.1%, so the sources' headroom was the
cause. At half the current both junctions of the stack drop by
V_T ln 2, and the base nodes sit at 1.366 to 1.375 V at slow_cold (op bench, the run of Results).
The capacitors halve with the current, which also halves the MIM area.

The input cells stay at ITUNE, so the thd bench's drive (0.5 ITUNE peak a pin) modulates the
input diodes as it does in the section, while the sections, at half of ITUNE, carry it at twice
the modulation (THD, under Budgets). The two input level shifts a side
carry ITUNE over 32 units, the same density as a section's level shift, so the real pole's input
E+ transistors deliver half of ITUNE into its nodes and its DC gain stays at one. The sink gate
line NG comes from one replica (QLR at half of ITUNE into MNR) for all fourteen sinks.

Capacitors
----------

Each section was fitted in place, in the cascade netlist with its real driver and load
(design review R24). The ac bench writes the differential state of every section, and
``bench/cascade7_fit.py`` fits each section's transfer (its state over the state before it) with a
pole or a pole pair and a delay, in log magnitude and phase up to three times the cascade's fc.
The capacitors were first stepped until every fit sat on the prototype at tt, four steps of
scaling C1 C2 and C2/C1 by the fitted f0 and Q (that script is not kept; its result is
``study/cascade_trim_start.json``). That left a
group-delay error of 2.6% at tt: the middle section's transfer carries a dip of up to 1.9 ns near
19 MHz that no pole pair follows. We take it for the load of the high section's input E+
transistors on the middle section's X2 base node, near the high section's own f0, but that was not
isolated. The capacitors were then trimmed on the cascade's own
group delay, a Gauss-Newton fit of the seven node capacitances to the delay curve up to 2 fc at
tt, slow_cold and fast_hot at once, with fc held at 10 MHz at tt. The trim moved the fitted high
section to Q 1.876 and the middle to 17.88 MHz, where the prototype has 2.023 and 17.18 MHz, and
took the delay error to 0.69, 1.60 and 1.07%. The trim and the choice of units are
``study/cascade_trim.py``:

    signoff sim signoff/cascade7.toml ac --schematic --corner tt,slow_cold,fast_hot --samples 0 --out BASE
    python3 study/cascade_trim.py trim BASE study/cascade_trim_start.json OUT --iterations 4
    python3 study/cascade_trim.py units TRIMMED.json

Every section has one unit size, on the 10 nm grid that ``tl::caparray`` takes, and C2/C1 is a
ratio of unit counts.

.. list-table:: Capacitors, cap_cmim units per side
   :header-rows: 1

   * - section
     - unit (um)
     - C1 units
     - C2 units
     - C1 (pF)
     - C2 (pF)
     - MIM share at mim_wcs
   * - pole
     - 7.99
     - 32
     -
     - 3.10
     -
     - 85%
   * - low
     - 8.34
     - 35
     - 12
     - 3.70
     - 1.27
     - 80%
   * - middle
     - 7.70
     - 16
     - 13
     - 1.44
     - 1.17
     - 77%
   * - high
     - 7.00
     - 8
     - 14
     - 0.60
     - 1.04
     - 57%

The MIM share is read from the section's fitted f0 at the MIM corner alone (tt with cap wcs, 10%
more MIM, ``signoff/cascade7_crossings.toml`` at 77c164b) against tt (the run of Results):
share = (f0_tt / f0_wcs - 1) / 0.1. R24 asks for similar shares, and they are not. Every node
carries about 0.33 to 0.41 pF of device capacitance (0.62 pF on the high X2 with the antilog
bases), read as the imaginary part of the node admittance at 200 MHz in a probe deck at tt that is
not kept, and the high section's MIM is the smallest. The locked corners tie the MIM
corner to the process corner, and the trim balances the two, but the MIM corners alone detune the
high section against the pole by 2.6% (mim_wcs) and 3.1% (mim_bcs) in f0 (Crossings). Equal shares need the high section at a
higher current than the others, which its source headroom does not give at slow_cold, or the low
sections at lower currents, which costs THD under mismatch (THD). That is left open.

.. list-table:: Sections fitted in place (``bench/cascade7_fit.py``, the run of Results)
   :header-rows: 1

   * - corner
     - pole f0 (MHz)
     - low f0, Q
     - middle f0, Q
     - high f0, Q
     - fc of the fits (MHz)
     - fc (MHz)
   * - prototype
     - 8.615
     - 11.475, 0.681
     - 17.178, 1.114
     - 23.175, 2.023
     - 10.000
     - 10.000
   * - tt
     - 8.543
     - 11.403, 0.682
     - 17.885, 1.093
     - 22.513, 1.876
     - 9.724
     - 9.998
   * - slow_cold
     - 7.748
     - 10.271, 0.673
     - 16.150, 1.070
     - 20.272, 1.793
     - 8.519
     - 8.755
   * - fast_hot
     - 9.510
     - 12.733, 0.684
     - 19.899, 1.099
     - 25.165, 1.890
     - 10.938
     - 11.228

The fitted delays are 1.0 to 1.1 ns for the pole (with the input node), 1.3 to 1.6 ns for the low
section and 1.9 to 2.8 ns for the middle and high ones. The product of the fits falls 3 dB 2.7%
below the bench's fc at every corner because the fits leave out the middle section's dip.
``tests/cascade7.test`` holds that figure to 5% of the bench's on a recorded tt sweep, and holds
every fit to the prototype's exact figures on an ideal stand-in of the prototype
(``tests/cases/cascade7/prototype.spice``), where the bench's fc, DC delay and delay error agree
with the closed form within 0.1% (within 1% for the delay error, which the bench samples at 400 points a
decade).

Budgets
-------

Group delay. The prototype's own delay stays within 0.53% of its DC value up to 2 fc, and the row
is most sensitive to the low section's Q and the high section's f0 (a 1% error costs 1.2 to 1.3
points). ``study/cascade.py budget`` splits the 5% into 0.6 for the prototype, 1.5 for the
corners, 2.0 for mismatch and 0.9 for the next issue's boost. The corners use 1.1 of their 1.5 at
slow_cold. Mismatch does not fit its share at 16 units a Q junction (Results).

THD. Design review R23 asked for about -47 dBc per section. Under mismatch the sections' second
harmonics add in power, not in amplitude, so four sections at -47 dBc give about -41 dBc. With the
sections at ITUNE the worst of 60 samples was -46.1 dBc at the counts drawn. At half of ITUNE the
thd bench still drives 0.5 ITUNE a pin, which is a whole I_B of the sections' own, so the states
carry twice the modulation: the worst of 20 samples is -38.3 dBc, and the connection pairs carry
about half of it. Halving the drive gives -44.1 to -47.3 dBc on the three worst samples, and
halving the junction capacitance or doubling the MIM moves them by less than 1 dB
(``study/thd_budget.md``). Whether the row's I_B is ITUNE or the sections' bias is for the next
issue, which owns the thd rows; at the sections' bias the full scale, and with it the dynamic
range, halves.

Area and supply. ``study/budget.py`` prices the schematics at the per-unit areas of the section's
drawn arrays, with the MIM arrays on the library's pitch and the section's packing ratio. It
gives 121,600 um2 for the cascade, 38,400 um2 under the area row, against about 42,200 um2 that the
next issue's boost and gain stage are expected to take (``study/budget.md``). The supply is 0.35 mA
at fast_hot at the top of the tuning range, 0.37 mA by the branch count, against 2 mA.

Results
-------

All figures are on the schematic netlist (no layout yet), from ``signoff run signoff/cascade7.toml
-j 4`` at commit dcd3203 (3 min 22 s of spec on four cores beside other runs), which also runs the
20 fixed mismatch samples at tt. Every row stands in ``signoff/pending`` for the layout, with its
schematic figure, so the verdict is SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - fc (MHz)
     - 8.5 to 11.5
     - 9.998
     - 8.755
     - 11.228
   * - tuning
     - at least 5
     - 6.22
     - 5.98
     - 6.23
   * - group_delay (%)
     - at most 5
     - 0.69
     - 1.60
     - 1.07
   * - dc_gain (dB)
     - -1 to 1
     - -0.55
     - -0.89
     - -0.40
   * - thd (dBc)
     - at most -40
     - -57.4
     - -55.7
     - -58.7
   * - supply (mA)
     - at most 2
     - 0.291
     - 0.260
     - 0.352
   * - settling (%)
     - at most 1
     - 0.0030
     - 0.0077
     - 0.0065
   * - offset (%)
     - at most 5
     - 0.00002
     - 0.00008
     - 0.00012
   * - DC delay (ns)
     -
     - 57.9
     - 64.8
     - 51.7

.. list-table:: Mismatch, 20 fixed samples at tt (same run)
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - outside
   * - fc_mismatch (MHz)
     - 8.5 to 11.5
     - 8.68 (sample 6)
     - 11.12 (sample 8)
     - none
   * - group_delay_mismatch (%)
     - at most 5
     - 0.65
     - 7.02 (sample 6)
     - samples 6, 8, 14
   * - thd_mismatch (dBc)
     - at most -40
     - -56.8
     - -38.3 (sample 16)
     - sample 16
   * - dc_gain_mismatch (dB, stretch)
     - -1 to 1
     - -1.08 (sample 8)
     - +0.62
     - sample 8

Group delay under mismatch is the row that instance counts do not reach
(``study/gd_mismatch.md``). On the worst samples no group carries the error: the Q-setting
junctions of every section (both level shifts, the feedback E+ of integrator 1, both E+ groups of
integrator 2) add 0.5 to 3 points each, and the replica pair MPBR and MNR, which sets every sink
against every source, up to 4.9 points on sample 19, most of it through the high section's Q.
Scaling the spread of every device to 41 instances gives a worst of 4.24% on the same 20
samples, and the Q junctions at 64 with MPBR and MNR at 16 units 4.14%. Drawn on the schematic
that sizing lags so much more that the fit no longer holds (fc 17 MHz, high Q 3.8 at tt) before
any mismatch, and it would add about 106,000 um2. The row needs a per-section Q trim or another
bias point, and stays open in ``signoff/pending``.

The supply and settling rows are measured without the boost and the gain stage, which the next
issue adds, and the boost, group_delay_boost, gain_range and dynamic_range rows have no bench yet.

Run time
--------

One run of each bench at tt on the schematic, one ngspice thread, alone on the machine
(``signoff sim signoff/cascade7.toml BENCH --schematic --corner tt --samples 0 -j 1``, at 9f0e81b):

.. list-table::
   :header-rows: 1

   * - bench
     - one run (s)
     - runs in the sign-off
   * - op
     - 2.3
     - 3
   * - kick
     - 27.0
     - 3
   * - ac
     - 5.6
     - 23 (three corners and the 20 samples)
   * - tune
     - 6.9
     - 3
   * - supply
     - 1.7
     - 3
   * - thd
     - 23.8
     - 23

That is about 790 s of ngspice for ``signoff run signoff/cascade7.toml``, which took 131 s alone on
the eight cores of this machine at 9f0e81b.

Crossings
---------

``signoff/cascade7_crossings.toml`` adds the section's eight crossing corners (doc/crossings.rst)
and the MIM corners alone. They gate nothing and run outside CI:

    signoff sim signoff/cascade7_crossings.toml op kick ac tune supply --corner fast_hot_1v50,slow_cold_1v65,mim_bcs_slow_cold,mim_wcs_fast_hot_1v50,mim_wcs_fast_hot_1v65,slow_hot,sf_typical,fs_typical,mim_wcs,mim_bcs --schematic --samples 0 -j 2

.. list-table:: Crossings at commit 77c164b (the capacitors of Results)
   :header-rows: 1

   * - corner
     - fc (MHz)
     - tuning
     - group delay (%)
     - dc_gain (dB)
     - supply (mA)
   * - fast_hot_1v50
     - 11.185
     - 6.24
     - 1.25
     - -0.42
     - 0.351
   * - slow_cold_1v65
     - 9.100
     - 6.26
     - 0.30
     - -0.55
     - 0.265
   * - mim_bcs_slow_cold
     - 11.528
     - 5.96
     - 9.22
     - -0.89
     - 0.260
   * - mim_wcs_fast_hot_1v50
     - 8.610
     - 6.23
     - 7.14
     - -0.42
     - 0.351
   * - mim_wcs_fast_hot_1v65
     - 8.647
     - 6.22
     - 7.27
     - -0.40
     - 0.352
   * - slow_hot
     - 8.817
     - 6.26
     - 1.24
     - -0.63
     - 0.348
   * - sf_typical
     - 10.029
     - 6.22
     - 0.93
     - -0.48
     - 0.291
   * - fs_typical
     - 9.968
     - 6.21
     - 0.45
     - -0.62
     - 0.290
   * - mim_wcs
     - 8.811
     - 6.21
     - 3.88
     - -0.55
     - 0.291
   * - mim_bcs
     - 11.550
     - 6.22
     - 6.45
     - -0.55
     - 0.291

The supply and temperature crossings and the skewed MOS corners hold every row. The MIM corners
do not: the MIM moves fc by about 12% either way, and the high section, with the smallest MIM
share, lags the others, so the delay error reaches 6.5% with MIM alone and 9.2% with MIM against
the active devices. A trim that took the MIM corners into its fit (tt, slow_cold, fast_hot,
mim_wcs, mim_bcs at once; the trim's algorithm in a scratch copy, three iterations from the
capacitors of Results at 77c164b, not kept) reached 4.9% at worst but gave up the locked corners
to 1.9 to 3.3%, so its capacitors were not taken. The row ``cascade7-review:crossings`` in ``signoff/pending`` holds this open.
