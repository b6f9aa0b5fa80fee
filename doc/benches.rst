Section testbenches
===================

Every figure of the log-domain section comes from one of eight xschem testbenches in ``bench/``. Each
places the ``log_lowpass`` symbol, feeds VDD from ``{vdd}`` and holds OUTP and OUTN at 1.0 V through
zero-volt sources (``VOP``, ``VON``) that measure the collector currents. The differential output is
the current into OUTP minus the current into OUTN, and the differential input is the current into INP
minus the current into INN. The ngspice control block sits in a code symbol on the sheet.

``make benches`` netlists them with ``schematic/netlist.sh --bench`` to ``build/bench/NAME.spice``,
which are the sign-off decks of ``signoff/log_lowpass.toml``. A deck carries the section as xschem
expanded it from its schematic. signoff drops that copy and simulates its own netlist of the cell, and
the script refuses a deck whose cell came out empty because the schematic was missing.

Tuning current
--------------

The tuning reference is a B source that draws 8.6 uA x (T + 273.15)/300.15 out of ITUNE, with T read
from ``temper``, so it follows the corner temperature without any parameter from the corner. It
gives 7.826 uA at 0 C, 8.600 uA at 27 C and 10.262 uA at 85 C. The parameter ``tune`` scales it
(0.2 and 1.25 at the ends of the tuning range). The section's bias I_B equals this current, so the
decks read I_B from the current in ``VIT`` and size every stimulus from it.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - op
     - operating point, inputs at zero
     - ``offset_pct`` (magnitude of the differential output over I_B), ``i_b_ua``, ``iout_p_ua``,
       ``iout_n_ua``, ``inp_v``, ``inn_v``, and the headroom nodes ``vdd_v``, ``binp_v`` to
       ``bx2n_v``, ``br_v``, ``ur_v``, ``x1p_v`` to ``x2n_v``
   * - kick
     - transient to 1.1 us, a 10 ns pulse of +0.025 I_B into INP and -0.025 I_B into INN at 10 ns
     - ``residual_pct``, ``peak_pct``
   * - ac
     - AC from 100 kHz to 1 GHz, 200 points a decade, 1 A differential
     - ``fc_mhz``, ``q``, ``dc_gain_db``, ``f3db_mhz``
   * - tune
     - the ac analysis at 0.2 and 1.25 times the nominal tuning current
     - ``fc_low_mhz``, ``fc_high_mhz``, ``ratio``, ``q_low``, ``q_high``
   * - thd
     - AC for fc, then a transient at fc/3 with 0.5 I_B peak on each input in antiphase
     - ``thd_dbc``, and ``thd_fft_dbc`` from ``bench/thd_fft.py``
   * - supply
     - operating point at 1.25 times the nominal tuning current
     - ``idd_ma``, ``i_b_ua``
   * - noise
     - AC for fc, then ``.noise`` of the differential output current from 1 kHz to 2 fc
     - ``noise_na`` (integrated, rms), ``dr_db``
   * - gd
     - AC from 100 kHz to 1 GHz, 400 points a decade
     - ``gd_error_pct``, ``gd_dc_ns``, ``gd_ideal_ns``, ``fc_mhz``, ``q``

fc is where the differential output lags the input by 90 degrees, and q is the gain there over the
gain at 100 kHz. An inverted section has the right magnitude, so the ac and tune benches also check
the phase at 100 kHz and print an error line instead of figures when it lies beyond 90 degrees.

The kick bench takes the output at 9 ns as its baseline. ``peak_pct`` is the largest deviation from
it up to 1 us after the pulse, as a share of I_B. ``residual_pct`` is the largest deviation between
1.022 us and 1.1 us as a share of that peak. We take the largest value over a window rather than the
value at 1.022 us, so a growing or ringing output cannot pass by crossing the baseline at that
instant. A healthy section stays far below 1%, while a latched or unstable one shows 100% or more.
The deck reports an error when the peak stays under 0.1% of I_B, since a dead output would settle
perfectly.

The thd bench lets the section settle for 400 ns and then saves exactly eight periods (one time
step more at the start). ngspice's ``fourier`` takes the last period and harmonics 2 to 9. The same
waveform goes to ``thd_wave.txt`` in the run folder, with the fundamental in its last column, and
``bench/thd_fft.py`` resamples exactly the eight periods onto 2048 points and sums the same
harmonics from an FFT. signoff runs it as the bench's ``post`` script. At 17 MHz the transient ends
at 1.81 us, so fc must stay above about 15 MHz to keep the simulated time under 2 us.

ngspice's ``.noise`` needs a voltage as its output, so the noise bench turns the currents in
``VOP`` and ``VON`` into volts with two current-controlled sources of 1 V/A and takes the noise
between them. The band starts at 1 kHz, where the flicker noise of the PMOS sources is already
negligible, and ends at twice the fc that the same deck measured at that corner. The full scale is
the thd bench's drive, I_B differential peak, as rms (I_B/sqrt(2), read from ``VIT``), and ``dr_db``
is its ratio to the integrated noise.

The gd bench takes the group delay as the derivative of the unwrapped phase of the differential
output over angular frequency. The ideal section has the fc and q that the same deck measured, and its
delay is written in closed form,
tau(w) = (w0/Q)(w0^2 + w^2)/((w0^2 - w^2)^2 + (w w0/Q)^2), which is 1/(Q w0) at DC.
``gd_error_pct`` is the largest difference between the two from 100 kHz up to fc, as a share of
1/(Q w0).

Every control block sets ``num_threads=1``, because ngspice runs two threads by default.

Tests
-----

``tests/benches.test`` runs every bench with ideal stand-ins from ``tests/cases/`` in place of the
section. They are built from B sources, resistors and capacitors with the section's ports, and their
figures follow from a hand calculation.

.. list-table::
   :header-rows: 1

   * - stand-in
     - circuit
     - expected
   * - ``ideal_lowpass``
     - g = 40 S/A x I_TUNE, C1 = 2.8 pF, C2 = 3.5 pF, 1 uA offset on OUTP, cubic output term of
       355 /V^2, supply current of 20 I_TUNE
     - fc 20.34 MHz, q 1.118, f3db 27.03 MHz, dc gain 0 dB, ratio 6.25, offset 10%, 0.2625 mA,
       THD -40.2 dBc from both estimates, output noise 33.9 nA rms from the thermal noise of the
       two 1 kOhm input resistors through the low-pass (within 1%), group delay 1/(Q w0) = 7.000 ns
       at DC and a gd error under 0.1%
   * - ``ideal_lowpass`` with 1 pF on each input
     - a 1 ns pole ahead of the low-pass
     - group delay at DC 1 ns above 1/(Q w0) of the stand-in, and a gd error at least the
       deviation at 100 kHz
   * - ``ideal_ringing``
     - C1 = 0.16 pF, C2 = 64 pF (Q = 20), linear
     - kick peak and residual (about 4.3%) from a direct integration of the same two integrators
   * - ``ideal_inverted``
     - outputs swapped
     - ac, tune, thd and gd print no figures
   * - ``ideal_unstable``
     - damping of the second integrator reversed to -0.05 g
     - ac prints no fc, kick reports more than 50%

The tests also run each bench with no cell and two benches with a truncated or garbled deck, and all
of these must print no figure. The last test runs the thd deck on ``build/netlist/log_lowpass.spice``
with the kit models at tt and requires the two THD estimates to agree within 3 dB.

Cascade ac bench
----------------

``bench/cascade7_ac.sch`` places the ``cascade7`` symbol with the same supply, tuning reference and
output ammeters as the section's benches, and drives 1 A differential from 100 kHz to 1 GHz at 400
points a decade. It prints ``fc_mhz``, ``gd_error_pct`` (the largest deviation of the group delay
from its 100 kHz value up to 2 fc), ``dc_gain_db`` and ``gd_dc_ns``, and writes the differential
output and the four section states to ``cascade7_states.txt``. ``bench/cascade7_fit.py`` fits each
section to that file and prints its f0, Q, delay and rms error, with ``fc_fit_mhz`` from the product
of the fits.

``tests/cascade7.test`` runs the deck on ``tests/cases/cascade7/prototype.spice``, an ideal linear
cascade (resistors, capacitors and G sources) of the prototype of ``study/prototype.py`` at 10 MHz,
and compares the figures with the closed form of ``tests/cascade7_closed.py``. A copy at 20 MHz
must read twice the frequency. The same run can be made outside the tests, into a new temporary
folder unless ``--out`` names one::

    make benches
    python3 tests/cascade7_bench.py tests/cases/cascade7/prototype.spice --out build/cascade7_standin
    python3 bench/cascade7_fit.py build/cascade7_standin/cascade7_states.txt

The fit's input cases in ``tests/cases/cascade7/states_*.txt`` are written by
``tests/cases/cascade7/states.py`` from the prototype.

Other cascade benches
---------------------

``bench/cascade7_op.sch``, ``cascade7_kick.sch``, ``cascade7_tune.sch`` and ``cascade7_supply.sch`` are
the section's op, kick, tune and supply benches with the ``cascade7`` symbol. The kick bench reads
the residual over 2.022 to 2.1 us, 2 us after the pulse as the cascade's settling row asks, and
the tune bench takes the -3 dB frequency at both ends of the range, as the cascade's fc row is
written, where the section's takes the -90 degree point. The op bench prints the base and
capacitor nodes of every section for the headroom. ``bench/cascade7_thd.sch`` is the section's thd
bench at 10 MHz/3 (``study/thd_budget.md``).
