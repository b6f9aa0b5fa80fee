Log-domain low-pass section
===========================

The section is the balanced second-order log-domain low-pass of the thesis "Log-Domain Filter
Design" (sections 5.1 and 5.2): two E+ integrators closed into a loop, a log input cell in front and
an antilog output cell behind, all tuned by one current. It is drawn from kit devices only
(npn13G2, sg13_hv MOS, cap_cmim) in xschem, ``schematic/log_lowpass.sch`` and its sub-blocks, and
netlisted by ``make`` to ``build/netlist/log_lowpass.spice``. It has no layout yet, so every figure
below is from the schematic.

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
     - MPT and seven PMOS sources, sg13_hv 160/2 ng=8; replica QLR (16 x Nx=1) and MNR;
       four sinks MK, sg13_hv NMOS 120/4 ng=2
     - ITUNE mirror, replica and Q_L sinks
   * - ``log_lowpass``
     - C1, 24 units, and C2, 18 units, of cap_cmim 8 x 8 um per side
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
nominal current. The base nodes then sit at 1.39 V at slow_cold, so the PMOS sources keep 97 mV at
the top of the tuning range and the signal peak and still deliver 95.6% of I_TUNE
(``study/headroom.md``). In the same exploratory probes, halving the density (Nx=2) took 36 mV off
the stack but raised Q from 1.18 to 1.36, because the base nodes grew, and made the replica track
worse. The
PMOS sources are 160/2 (W/L = 80, weak inversion) for the same reason, and the top of the tuning
range is 1.25 times nominal rather than 1.5 so that the sources stay out of triode at slow_cold.
The range still spans 6.25:1 ideally and 5.86:1 at slow_cold.

Instances per junction. The kit gives every npn13G2 instance a 10% area spread, and
Q^2 = g1b g2a / g2b^2 makes Q follow the area ratios of Q_E to Q_L with weights of about one half
(one for the damping transistors). Sixteen units per junction put all 20 samples inside the Q row
with 0.035 to spare below and 0.07 above; eight left one sample out (``study/mismatch.md``).

State level. Each half of a balanced log-domain integrator is strongly nonlinear: the connection
pair holds the product of the two state currents, so their common mode carries a second harmonic
of about (y/Y)^2/8. Symmetry cancels it in the difference, and mismatch lets a share of it through.
With the states at I_B, 9 of 20 samples missed the THD row (worst -36.2 dBc). Doubling the input
and output units and halving the connection pair lifts the states to about 3.6 I_B (the output
pins carry 36 uA each), and the worst of 20 is -42.1 dBc (``study/mismatch.md``, THD table). The
price is shot noise: the output transistors alone set a ceiling of about 47 dB, below the 50 dB
stretch row, and the noise bench gives 32 dB for the whole section (see Dynamic range).

Capacitors. The E+ transistors that read X2 share one base node with two groups of bases, and it
lags 4.3 degrees at fc (1.8 degrees for X1). The first-order formula
1/Q = sqrt(C1/C2) - w0 (tau1 + tau2) then asks for C2/C1 = 0.96 with parasitics included, where the
simulation needs 0.87 (24 and 18 units of 96 fF, 0.75 for the MIM alone). The capacitors were set
from the simulated section, to fc = 20.0 MHz and Q = 1.10 at tt, slightly below 1.11 because wiring
on the base nodes will raise Q after extraction.

Replica. The sink gate comes from an NMOS diode (120/4, W/L = 30) whose V_GS is close to V_BE at
10 uA. At slow_cold, where the headroom is short, the replica drain sits at 1.384 V against 1.385 V
to 1.390 V on the base nodes (op bench). At tt it sits 25 mV lower, where the sources have 190 mV
and the difference costs little. The replica carries no E+ base current, so the sinks of X2 run 0.5% to 0.7% high at tt
and one X1 sink misses the 1% tracking by 0.03 points at slow_cold, top of range, at the signal peak
(listed miss ``headroom.section``).

Results
-------

Every row of the specification runs on the schematic at the three corners, and the mismatch rows on
20 fixed-seed samples at tt. The figures are from ``signoff run signoff/log_lowpass.toml`` at commit
99445ff, which ends in SIGNOFF OPEN because the section has no layout: every row is met on the
schematic, and its extracted item stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - fc (MHz)
     - 17 to 23
     - 20.00
     - 17.72
     - 22.22
   * - tuning
     - at least 5
     - 6.19
     - 5.86
     - 6.20
   * - q
     - 0.999 to 1.221
     - 1.098
     - 1.072
     - 1.102
   * - q_low
     - 0.999 to 1.221
     - 1.092
     - 1.082
     - 1.097
   * - q_high
     - 0.999 to 1.221
     - 1.099
     - 1.069
     - 1.103
   * - thd (dBc)
     - at most -40
     - -53.8
     - -52.2
     - -54.2
   * - supply (mA)
     - at most 1.0
     - 0.182
     - 0.162
     - 0.219
   * - settling (%)
     - at most 1
     - 0.0006
     - 0.0011
     - 0.0003
   * - dc_gain (dB)
     - -1 to +1
     - 0.004
     - 0.060
     - 0.006
   * - offset (% of I_B)
     - at most 5
     - 3e-6
     - 1e-5
     - 1e-5

.. list-table:: Mismatch, 20 samples at tt
   :header-rows: 1

   * - row
     - limit
     - range
   * - fc_mismatch (MHz)
     - 17 to 23
     - 19.32 to 20.80
   * - q_mismatch
     - 0.999 to 1.221
     - 1.034 to 1.149
   * - thd_mismatch (dBc)
     - at most -40
     - -54.2 to -42.1
   * - dc_gain_mismatch (dB, stretch)
     - -1 to +1
     - -0.73 to +0.85
   * - offset_mismatch (% of I_B, stretch)
     - at most 5
     - 6.2 to 50.8, every sample outside

The three planted faults are caught in the same run: one Q_L sink removed (``removed_ql_sink``)
latches the section and gives a kick residual of 1.7e5% or more, QPA at half its emitter area
(``halved_connection_emitter``) gives an offset of 435% of I_B, and C1 at half its units
(``cut_capacitor_units``) takes fc to 28.8 MHz at fast_hot.

Second calculations
-------------------

``tests/handcalc.test`` compares the ac bench at tt with the formulas of the section, using the
simulated node capacitance and base-node delays of ``study/excess_phase.md``. Q comes out at 1.051
by formula against 1.098 simulated (-4.3%, inside the 10% of the test). The formula fc is 22.17 MHz
against 20.00 MHz (+10.8%), just outside, because the lag of the input node (0.37 pF against
V_T/I_B) moves the -90 degree point and the formula leaves it out. The case stays in as a listed
miss (``handcalc.tt.fc``). ``tests/benches.test`` compares the ``fourier`` THD of the thd bench with
an FFT of the same transient (``bench/thd_fft.py``); they agree within 0.01 dB.

Dynamic range
-------------

The noise bench integrates the differential output noise from 1 kHz to 2 fc and sets it against the
full scale of the thd row, 1.0 I_B differential peak (7.07 uA rms at tt). It gives 170.1 nA rms and
32.4 dB at tt, 32.7 dB at slow_cold and 32.6 dB at fast_hot (``signoff run
signoff/log_lowpass.toml -j 4`` on the sources of e65c563), far below the 50 dB stretch row, which
stays in ``signoff/pending``.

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

The estimate is 1.9% below the bench. ``tests/noise.test`` holds them within 20%, a window that a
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
of the same fc and Q. At tt the section has 8.41 ns at DC against 1/(Q w0) = 7.25 ns, and the
largest difference up to fc is 18.8% of 7.25 ns (17.8% at slow_cold, 19.2% at fast_hot, same run as
above), against the 5% stretch row. Most of it is a constant delay of the input node. Its 0.372 pF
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

The section has no layout, so area, DRC, LVS and extraction are open, and the study's placed
estimate is 72,700 um2 against the 40,000 um2 row (``study/area.md``, design review R11). The
stretch rows dynamic_range, group_delay and offset_mismatch are missed on the schematic and are
listed in ``signoff/pending``. The design review of the drawn section
(R11 to R16 in ``doc/design_review.rst``) lists the rest.
