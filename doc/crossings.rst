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
section. ``signoff/crossings.toml`` includes the section's configuration and adds the eight corners
below. ``signoff run`` on it would judge every row at all eleven corners and plant the faults as
well, so the crossings are run with ``signoff sim`` and a list of corners instead.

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

``signoff validate signoff/crossings.toml`` accepts every corner, sf and fs included, and the run
loads ``mos_sf`` and ``mos_fs`` from the kit's MOS corner libraries.

Running
-------

We run the six benches behind the binding rows (op, kick, ac, tune, thd and supply) on the
netlist that signoff extracts from the layout, with wire capacitance and resistance, and leave out
the mismatch samples::

    make
    signoff sim signoff/crossings.toml op kick ac tune thd supply \
        --corner fast_hot_1v50,slow_cold_1v65,mim_bcs_slow_cold,mim_wcs_fast_hot_1v50,mim_wcs_fast_hot_1v65,slow_hot,sf_typical,fs_typical \
        --samples 0 --out build/signoff/crossings -j 3

It prints every figure of every bench at each corner, then one line for each row with its worst
value and corner, and ends with "Not a sign-off". ``build/signoff/crossings/spec/`` then holds
``table.md`` (each row's worst, least and greatest value) and ``values.csv`` (every value with its
corner), with each run's deck and log beside them. The area
row does not change with the corner, and the noise and gd benches feed stretch rows only, so none of
them is run here.

Results
-------

The figures below come from that command at commit e48ff10, the re-sized section (design note,
Layout), in 3 min 41 s on three cores. A figure outside its row would carry an asterisk, and this
run has none.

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
     - 22.77
     - 6.23
     - 1.123
     - 1.138
     - 1.118
     - -50.5
     - 0.214
     - 0.0075
     - -0.010
     - 0.30
   * - ``slow_cold_1v65``
     - 19.88
     - 6.24
     - 1.091
     - 1.102
     - 1.086
     - -50.8
     - 0.162
     - 0.0043
     - 0.008
     - 0.29
   * - ``mim_bcs_slow_cold``
     - 20.77
     - 5.90
     - 1.084
     - 1.150
     - 1.051
     - -49.6
     - 0.156
     - 0.0027
     - 0.013
     - 0.27
   * - ``mim_wcs_fast_hot_1v50``
     - 20.86
     - 6.23
     - 1.072
     - 1.087
     - 1.066
     - -51.5
     - 0.214
     - 0.0101
     - -0.010
     - 0.30
   * - ``mim_wcs_fast_hot_1v65``
     - 20.98
     - 6.24
     - 1.072
     - 1.088
     - 1.066
     - -51.6
     - 0.215
     - 0.0058
     - -0.010
     - 0.31
   * - ``slow_hot``
     - 19.52
     - 6.22
     - 1.062
     - 1.070
     - 1.058
     - -50.9
     - 0.213
     - 0.0081
     - 0.066
     - 0.30
   * - ``sf_typical``
     - 21.13
     - 6.20
     - 1.107
     - 1.123
     - 1.101
     - -50.6
     - 0.178
     - 0.0034
     - 0.004
     - 0.29
   * - ``fs_typical``
     - 21.11
     - 6.20
     - 1.100
     - 1.119
     - 1.092
     - -50.6
     - 0.177
     - 0.0053
     - -0.042
     - 0.29

.. list-table:: Tightest figure of each row
   :header-rows: 1

   * - row
     - limit
     - tightest
     - corner
   * - fc (MHz)
     - 17 to 23
     - 22.77
     - ``fast_hot_1v50``
   * - tuning
     - at least 5
     - 5.905
     - ``mim_bcs_slow_cold``
   * - q
     - 0.999 to 1.221
     - 1.0618
     - ``slow_hot``
   * - q_low
     - 0.999 to 1.221
     - 1.0702
     - ``slow_hot``
   * - q_high
     - 0.999 to 1.221
     - 1.0514
     - ``mim_bcs_slow_cold``
   * - thd (dBc)
     - at most -40
     - -49.61
     - ``mim_bcs_slow_cold``
   * - supply (mA)
     - at most 1.0
     - 0.215
     - ``mim_wcs_fast_hot_1v65``
   * - settling (%)
     - at most 1
     - 0.0101
     - ``mim_wcs_fast_hot_1v50``
   * - dc_gain (dB)
     - -1 to +1
     - 0.066
     - ``slow_hot``
   * - offset (% of I_B)
     - at most 5
     - 0.31
     - ``mim_wcs_fast_hot_1v65``

The crossings are milder than the specification's own corners for the two rows with the least room:
q_high is 1.051 at its lowest here against 1.006 at slow_cold, and fc 22.77 MHz against 22.90 MHz at
fast_hot, because slow_cold and fast_hot already move every device the same way. The first layout's
tightest crossing was Q_high 1.041 with MIM wcs against ff MOS and bcs HBT at 85 C (the run at
commit 6d706cb on the sources of 166a020); the re-sized section gives 1.066 there.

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

.. list-table:: Seed 2613, 30 samples at each corner, on the layout of e591f96
   (``signoff sim signoff/log_lowpass.toml ac tune --corner slow_cold,fast_hot --samples 30 --seed 2613``)
   :header-rows: 1

   * - corner
     - fc (MHz)
     - q
     - q_low
     - q_high
   * - slow_cold
     - 18.38 to 19.87
     - 0.9936 to 1.1256, 2 outside
     - 1.0475 to 1.2073
     - 0.9666 to 1.0878, 11 outside
   * - fast_hot
     - 22.01 to 23.78, 18 outside
     - 1.0759 to 1.2352, 1 outside
     - 1.0872 to 1.2559, 1 outside
     - 1.0713 to 1.2285, 1 outside
