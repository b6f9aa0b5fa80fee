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
