Crossings of corners
====================

Each block's short benches were run once, outside sign-off, at the crossings of transistor corner, passive corner, supply and temperature that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, and the run is

::

    make crossings JOBS=3

which ran ``signoff sim benches/crossings.toml impedance clamp stability startup peaking droop --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot --samples 0`` on the schematic in 5.0 minutes. The linearity, noise and chain benches were not run at the crossings.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - transistors
     - passives
     - vdd
     - temperature
   * - ss_cold_bcs
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - 3.0 V
     - 85 C
   * - ff_hot_wcs
     - ff
     - wcs
     - 3.6 V
     - 85 C
   * - ff_hot_wcs_low
     - ff
     - wcs
     - 3.0 V
     - 85 C
   * - ss_bcs
     - ss
     - bcs
     - 3.3 V
     - 27 C
   * - tt_cold
     - tt
     - typical
     - 3.3 V
     - -40 C
   * - tt_hot
     - tt
     - typical
     - 3.3 V
     - 85 C

Results
-------

Three crossings ran every bench to a figure. Figures are from the run above; droop is at 85 C.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_low
     - tt_cold
     - tt_hot
   * - zin_max_ohm
     - 86
     - 59.5
     - 65.5
     - 68.1
   * - vgh_peak_mv_1000
     - 10
     - 17.3
     - 10.7
     - 15.9
   * - vgh_settled_mv_1000
     - 10
     - 0.078
     - 0.001
     - 0.056
   * - iclamp_9mip_na
     - 1
     - 0.59
     - 0.000005
     - 0.19
   * - vgh_mean_mv_50 / vgh_mean_mv (900 MIP)
     - 0.23 / 3
     - 0.121 / 0.137
     - 0.043 / 0.028
     - 0.112 / 0.103
   * - pm_hg / pm_lg / pm_gain / pm_buf (deg)
     - 60
     - 111.3 / 90.8 / 76.1 / 67.7
     - 112.9 / 90.0 / 86.0 / 82.6
     - 110.7 / 90.9 / 80.0 / 69.9
   * - startup time_us
     - 100
     - 23.6
     - no figure
     - 28.5
   * - peaking tp_us
     - 1.8 to 4.2
     - 1.94
     - 3.14
     - 2.60
   * - droop_mv
     - 1
     - 0.009
     - 0.010
     - 0.010

pm_hg_clamp printed no figure at any crossing, as at the sign-off corners (signoff/pending). vgh_clamp_peak misses its 10 mV at every crossing that ran, as at the sign-off corners.

Misses
------

Where transistors and passives cross, vcm leaves the 1.30 to 1.50 V window of the operating-point check, and every bench stops before it measures:

.. list-table::
   :header-rows: 1

   * - crossing
     - vcm
     - master bias
   * - ss_cold_bcs
     - 1.581 V
     - 14.16 uA
   * - ss_bcs
     - 1.620 V
     - 15.22 uA
   * - ff_hot_wcs
     - 1.213 V
     - 7.37 uA
   * - ff_hot_wcs_low
     - 1.213 V
     - 7.36 uA

pha_vref sets vcm from the threshold-referenced bias current through rhigh and a diode. With ss transistors and bcs rhigh the current rises and the diode's threshold rises too, so both terms add instead of cancelling; with ff transistors and wcs rhigh both fall. The level is independent of the supply. The block is not mended yet, and the case is listed in signoff/pending (crossing_vcm).

At tt_cold the start-up bench ended with vcm at 1.096 V 400 us after the 1 us ramp: the fast-start switch of pha_vref opened before vcm reached its level, and the 10 MOhm filter then takes milliseconds. The case is listed in signoff/pending (crossing_startup_cold).
