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
They are run by hand and kept out of CI, which already spends its time on the sign-off run of the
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
corner), with each run's deck and log beside them. The run took 4 min 3 s on three cores. The area
row does not change with the corner, and the noise and gd benches feed stretch rows only, so none of
them is run here.

Results
-------

The figures below come from that command at commit 6d706cb (the layout and schematic sources of
166a020). A figure outside its row would carry an asterisk, and this run has none.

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
     - 22.46
     - 6.23
     - 1.095
     - 1.106
     - 1.091
     - -42.9
     - 0.219
     - 0.0015
     - 0.016
     - 0.63
   * - ``slow_cold_1v65``
     - 19.77
     - 6.24
     - 1.076
     - 1.085
     - 1.073
     - -43.5
     - 0.166
     - 0.0018
     - 0.030
     - 0.61
   * - ``mim_bcs_slow_cold``
     - 20.52
     - 5.89
     - 1.106
     - 1.134
     - 1.097
     - -42.4
     - 0.162
     - 0.0027
     - 0.069
     - 0.58
   * - ``mim_wcs_fast_hot_1v50``
     - 20.90
     - 6.24
     - 1.046
     - 1.059
     - 1.042
     - -43.8
     - 0.219
     - 0.0032
     - 0.016
     - 0.63
   * - ``mim_wcs_fast_hot_1v65``
     - 20.98
     - 6.24
     - 1.046
     - 1.059
     - 1.041
     - -43.8
     - 0.219
     - 0.0037
     - 0.015
     - 0.63
   * - ``slow_hot``
     - 19.33
     - 6.23
     - 1.058
     - 1.065
     - 1.055
     - -43.6
     - 0.218
     - 0.0039
     - 0.070
     - 0.61
   * - ``sf_typical``
     - 21.02
     - 6.22
     - 1.088
     - 1.099
     - 1.085
     - -43.2
     - 0.182
     - 0.0010
     - 0.029
     - 0.62
   * - ``fs_typical``
     - 21.00
     - 6.22
     - 1.084
     - 1.096
     - 1.079
     - -43.2
     - 0.182
     - 0.0007
     - -0.003
     - 0.61

.. list-table:: Tightest figure of each row
   :header-rows: 1

   * - row
     - limit
     - tightest
     - corner
   * - fc (MHz)
     - 17 to 23
     - 22.46
     - ``fast_hot_1v50``
   * - tuning
     - at least 5
     - 5.893
     - ``mim_bcs_slow_cold``
   * - q
     - 0.999 to 1.221
     - 1.0459
     - ``mim_wcs_fast_hot_1v65``
   * - q_low
     - 0.999 to 1.221
     - 1.0591
     - ``mim_wcs_fast_hot_1v50``
   * - q_high
     - 0.999 to 1.221
     - 1.0412
     - ``mim_wcs_fast_hot_1v65``
   * - thd (dBc)
     - at most -40
     - -42.38
     - ``mim_bcs_slow_cold``
   * - supply (mA)
     - at most 1.0
     - 0.219
     - ``mim_wcs_fast_hot_1v65``
   * - settling (%)
     - at most 1
     - 0.0039
     - ``slow_hot``
   * - dc_gain (dB)
     - -1 to +1
     - 0.070
     - ``slow_hot``
   * - offset (% of I_B)
     - at most 5
     - 0.63
     - ``mim_wcs_fast_hot_1v65``

Every binding row is met at every crossing. The closest figures to a limit are Q_high 1.041 at
``mim_wcs_fast_hot_1v65``, 0.042 above the lower bound, and fc 22.46 MHz at ``fast_hot_1v50``, 0.54
MHz below the upper one. Q moves with the MIM corner against the HBT corner as expected. MIM wcs
against bcs HBT gives the lowest Q (q 1.046, q_high 1.041), and MIM bcs against wcs HBT gives the
highest (q_low 1.134) and the worst THD (-42.4 dBc), because a larger share of the capacitance is
then nonlinear junction capacitance.

The supply matters only at 0 C with ss MOS. There the tuning ratio is 6.24 at 1.65 V
(``slow_cold_1v65``) and 5.89 at 1.50 V (``mim_bcs_slow_cold``, and 5.90 at slow_cold in "Log-domain
low-pass section", Results), because the PMOS sources run short of headroom at the top of the tuning
range at 1.50 V. At 85 C with ff MOS, 1.50 V and 1.65 V give fc 20.90 and 20.98 MHz and the same Q
within 0.001.

The first layout of the section also held every row at these crossings, and its tightest figure
was Q_high 1.041 with MIM wcs against ff MOS and bcs HBT at 85 C. That figure comes from a run of an
earlier layout, not from the run above, although the two agree.
