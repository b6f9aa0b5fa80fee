Crossing corners
================

The specification holds the section to three corners, and its two extremes move everything together.
The slow_cold corner is ss MOS with wcs HBT, resistors and MIM at 0 C and 1.50 V, and fast_hot is ff
MOS with bcs HBT, resistors and MIM at 85 C and 1.65 V. The crossings pull these apart. They put the
supply against the temperature, the MIM capacitors and resistors against the active devices, the
slow devices at the hot end, and the skewed MOS corners at 27 C. Q is the figure we watch most,
because C1 and C2 hold MIM and junction capacitance in different shares, so a MIM corner that runs
against the HBT corner moves their ratio.

The crossings gate nothing, since the locked specification names only tt, slow_cold and fast_hot.
They are run outside CI, which already spends its time on the sign-off run of the
section. ``signoff/crossings.toml`` includes the section's configuration and adds the twelve corners
below. The last four (MOS against the passives and HBT at both ends of the temperature range, and
typical devices cold and hot) came with the sink replica of four units, whose height follows an
NMOS diode against npn13G2 junctions (``doc/design.rst``, Corners and mismatch together).
``signoff run`` on it would judge every row at all fifteen corners and plant the faults as well, so
the crossings are run with ``signoff sim`` and a list of corners instead.

Corners
-------

A corner without res, cap or hbt takes the kit's typical libraries (``res_typ``, ``cap_typ``,
``hbt_typ``), as tt does.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - HBT
     - res, cap
     - temp (C)
     - vdd (V)
   * - ``fast_hot_1v50``
     - ff
     - bcs
     - bcs
     - 85
     - 1.50
   * - ``slow_cold_1v65``
     - ss
     - wcs
     - wcs
     - 0
     - 1.65
   * - ``mim_bcs_slow_cold``
     - ss
     - wcs
     - bcs
     - 0
     - 1.50
   * - ``mim_wcs_fast_hot_1v50``
     - ff
     - bcs
     - wcs
     - 85
     - 1.50
   * - ``mim_wcs_fast_hot_1v65``
     - ff
     - bcs
     - wcs
     - 85
     - 1.65
   * - ``slow_hot``
     - ss
     - wcs
     - wcs
     - 85
     - 1.50
   * - ``sf_typical``
     - sf
     - typical
     - typical
     - 27
     - 1.50
   * - ``fs_typical``
     - fs
     - typical
     - typical
     - 27
     - 1.50
   * - ``mos_ff_slow_cold``
     - ff
     - wcs
     - wcs
     - 0
     - 1.50
   * - ``mos_ss_fast_hot``
     - ss
     - bcs
     - bcs
     - 85
     - 1.65
   * - ``typical_cold``
     - tt
     - typical
     - typical
     - 0
     - 1.50
   * - ``typical_hot``
     - tt
     - typical
     - typical
     - 85
     - 1.50

``signoff validate signoff/crossings.toml`` accepts every corner, sf and fs included, and the run
loads ``mos_sf`` and ``mos_fs`` from the kit's MOS corner libraries.

Running
-------

We run the six benches behind the binding rows (op, kick, ac, tune, thd and supply) on the
netlist that signoff extracts from the layout, with wire capacitance and resistance, and leave out
the mismatch samples::

    make
    signoff sim signoff/crossings.toml op kick ac tune thd supply \
        --corner fast_hot_1v50,slow_cold_1v65,mim_bcs_slow_cold,mim_wcs_fast_hot_1v50,mim_wcs_fast_hot_1v65,slow_hot,sf_typical,fs_typical,mos_ff_slow_cold,mos_ss_fast_hot,typical_cold,typical_hot \
        --samples 0 --out build/signoff/crossings -j 6

It prints every figure of every bench at each corner, then one line for each row with its worst
value and corner, and ends with "Not a sign-off". ``build/signoff/crossings/spec/`` then holds
``table.md`` (each row's worst, least and greatest value) and ``values.csv`` (every value with its
corner), with each run's deck and log beside them. The area
row does not change with the corner, and the noise and gd benches feed stretch rows only, so none of
them is run here.

Results
-------

The figures below come from that command on the sources of commit 97962d0, the section with the
sink replica of four units, C1 20 and C2 8 units of 6.75 um and I_TUNE at 8.6 uA (design note,
Corners and mismatch together), in 3 min 26 s on seven cores. Every binding row is met at every
crossing.

.. list-table:: Binding rows after extraction at the crossings
   :header-rows: 1

   * - corner
     - fc (MHz)
     - tuning
     - q
     - q_low
     - q_high
     - thd (dBc)
     - supply (mA)
     - settling (%)
     - dc_gain (dB)
     - offset (% of I_B)
   * - ``fast_hot_1v50``
     - 21.52
     - 6.22
     - 1.123
     - 1.131
     - 1.120
     - -49.9
     - 0.184
     - 0.0137
     - -0.002
     - 0.27
   * - ``slow_cold_1v65``
     - 18.90
     - 6.23
     - 1.094
     - 1.098
     - 1.091
     - -50.1
     - 0.139
     - 0.0062
     - 0.019
     - 0.26
   * - ``mim_bcs_slow_cold``
     - 19.61
     - 5.93
     - 1.130
     - 1.151
     - 1.131
     - -48.9
     - 0.135
     - 0.0082
     - 0.159
     - 0.25
   * - ``mim_wcs_fast_hot_1v50``
     - 19.95
     - 6.22
     - 1.069
     - 1.078
     - 1.066
     - -50.8
     - 0.184
     - 0.0146
     - -0.002
     - 0.27
   * - ``mim_wcs_fast_hot_1v65``
     - 20.06
     - 6.22
     - 1.069
     - 1.079
     - 1.065
     - -50.9
     - 0.185
     - 0.0068
     - -0.004
     - 0.27
   * - ``slow_hot``
     - 18.55
     - 6.21
     - 1.064
     - 1.066
     - 1.063
     - -50.2
     - 0.183
     - 0.0071
     - 0.080
     - 0.26
   * - ``sf_typical``
     - 20.04
     - 6.19
     - 1.113
     - 1.119
     - 1.111
     - -49.9
     - 0.153
     - 0.0070
     - 0.030
     - 0.26
   * - ``fs_typical``
     - 20.03
     - 6.20
     - 1.104
     - 1.114
     - 1.099
     - -49.9
     - 0.153
     - 0.0018
     - -0.025
     - 0.26
   * - ``mos_ff_slow_cold``
     - 18.52
     - 6.03
     - 1.029
     - 1.081
     - 0.9995
     - -50.1
     - 0.136
     - 0.0093
     - -0.137
     - 0.24
   * - ``mos_ss_fast_hot``
     - 21.51
     - 6.22
     - 1.135
     - 1.143
     - 1.132
     - -49.8
     - 0.185
     - 0.0080
     - 0.046
     - 0.27
   * - ``typical_cold``
     - 19.85
     - 6.09
     - 1.088
     - 1.120
     - 1.072
     - -49.8
     - 0.137
     - 0.0069
     - -0.036
     - 0.25
   * - ``typical_hot``
     - 19.97
     - 6.22
     - 1.101
     - 1.106
     - 1.098
     - -50.0
     - 0.184
     - 0.0072
     - 0.035
     - 0.27

.. list-table:: Tightest figure of each row
   :header-rows: 1

   * - row
     - limit
     - tightest
     - corner
   * - fc (MHz)
     - 17 to 23
     - 21.52
     - ``fast_hot_1v50``
   * - tuning
     - at least 5
     - 5.931
     - ``mim_bcs_slow_cold``
   * - q, q_low, q_high
     - 0.999 to 1.221
     - 0.9995 (q_high)
     - ``mos_ff_slow_cold``
   * - thd (dBc)
     - at most -40
     - -48.92
     - ``mim_bcs_slow_cold``
   * - supply (mA)
     - at most 1.0
     - 0.185
     - ``mim_wcs_fast_hot_1v65``
   * - settling (%)
     - at most 1
     - 0.0146
     - ``mim_wcs_fast_hot_1v50``
   * - dc_gain (dB)
     - -1 to +1
     - 0.159
     - ``mim_bcs_slow_cold``
   * - offset (% of I_B)
     - at most 5
     - 0.27
     - ``mim_wcs_fast_hot_1v65``

ff MOS against the slow HBT and passives at 0 C is the one crossing with little room, q_high 0.9995
against 0.999. The sink replica's base node sits one NMOS V_GS and one V_BE above ground, and the
sources' base nodes two V_BE, so fast MOS lowers the replica against the sources, and the sinks run
high again at the top of the tuning range. The layout of e591f96 missed the row there (q_high 0.967, from
``signoff sim signoff/crossings.toml ac tune`` at these four corners on the sources of e591f96), so the replica of four units narrows
this crossing as well but does not close it with margin. The crossings that the layout of e591f96
was run at are milder now in Q. q_high at ``mim_bcs_slow_cold`` went from 1.051 to 1.131 and at
``slow_hot`` from 1.058 to 1.063, and fc at ``fast_hot_1v50`` from 22.77 to 21.52 MHz.

Mismatch at the extreme corners
-------------------------------

The specification draws its mismatch samples at tt. A chip that lands at slow_cold or fast_hot
carries its own mismatch as well, so the section is also held to a draw at each extreme corner.
``signoff/corner_draws.toml`` includes the section's configuration and adds two rows that hold
q_low and q_high under mismatch at those corners, beside the specification's own fc_mismatch and
q_mismatch. It gates nothing and runs outside CI::

    make
    signoff sim signoff/corner_draws.toml ac tune --corner slow_cold,fast_hot \
        --samples 30 --seed 2613 --out build/signoff/corner_draws -j 6

A sample outside a row becomes a review row ``log_lowpass-review:ROW:SEED`` in ``signoff/pending``,
and it is removed only when the same draw at that seed holds.

.. list-table:: Seed 2613, 30 samples at each corner (the layout of e591f96 with
   ``signoff sim signoff/log_lowpass.toml ac tune``, q_low and q_high from the tune bench of the same
   run; the present layout with ``signoff/corner_draws.toml`` on the sources of 97962d0)
   :header-rows: 1

   * - layout, corner
     - fc (MHz)
     - q
     - q_low
     - q_high
   * - e591f96, slow_cold
     - 18.38 to 19.87
     - 0.9936 to 1.1256, 2 outside
     - 1.0475 to 1.2073
     - 0.9666 to 1.0878, 11 outside
   * - e591f96, fast_hot
     - 22.01 to 23.78, 18 outside
     - 1.0759 to 1.2352, 1 outside
     - 1.0872 to 1.2559, 1 outside
     - 1.0713 to 1.2285, 1 outside
   * - 97962d0, slow_cold
     - 17.79 to 18.78
     - 1.0197 to 1.1357
     - 1.0319 to 1.1680
     - 1.0159 to 1.1360
   * - 97962d0, fast_hot
     - 21.17 to 22.31
     - 1.0677 to 1.1862
     - 1.0734 to 1.2008
     - 1.0647 to 1.1823

The present layout holds every sample of seed 2613 inside the fc and Q rows, so its review rows are
gone. A draw at a seed of our own, 2701, does not (``signoff sim signoff/corner_draws.toml ac tune
--corner slow_cold,fast_hot --samples 30 --seed 2701`` on the sources of 97962d0, 4 min 27 s on
seven cores). One sample (27010024) falls below the Q rows at slow_cold in q, q_low and q_high, and
three lie above 1.221 in q_low at fast_hot, one of them (27010007) in q as well. They stand as
review rows ``log_lowpass-review:ROW:2701`` in ``signoff/pending``. The spread of Q at this seed is
wider than at 2613 (sd 0.044 to 0.052 against 0.035 to 0.041), and no sample leaves the fc row.

.. list-table:: Seed 2701, 30 samples at each corner, on the sources of 97962d0
   :header-rows: 1

   * - corner
     - fc (MHz)
     - q
     - q_low
     - q_high
   * - slow_cold
     - 17.17 to 19.03
     - 0.9845 to 1.1687, 1 outside
     - 0.9906 to 1.1987, 1 outside
     - 0.9895 to 1.1710, 1 outside
   * - fast_hot
     - 20.39 to 22.69
     - 1.0206 to 1.2215, 1 outside
     - 1.0231 to 1.2373, 3 outside
     - 1.0185 to 1.2165
