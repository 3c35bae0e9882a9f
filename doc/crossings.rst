Crossings of corners
====================

Each block's short benches were run once, outside sign-off, at the crossings of transistor corner, passive corner, supply and temperature that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, and the run is

::

    make crossings JOBS=8

which ran ``signoff sim benches/crossings.toml impedance clamp stability startup peaking droop --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot --samples 0`` on the schematic in 2.4 minutes with eight runs at once. The linearity, noise and chain benches were not run at the crossings.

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

Every crossing ran every bench to a figure. Figures are from the run above; droop is at 85 C. vcm and the master bias are the operating-point check's reading in the peaking run.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - ff_hot_wcs_low
     - ss_bcs
     - tt_cold
     - tt_hot
   * - vcm (V)
     - 1.30 to 1.50
     - 1.382
     - 1.352
     - 1.358
     - 1.357
     - 1.443
     - 1.355
     - 1.423
   * - master bias (uA)
     - 6 to 16
     - 14.16
     - 13.17
     - 7.37
     - 7.36
     - 15.22
     - 9.67
     - 10.56
   * - zin_max_ohm
     - 86
     - 65.6
     - 68.6
     - 83.2
     - 85.5
     - 66.7
     - 71.0
     - 76.3
   * - vgh_peak_mv_1000
     - 10
     - 10.7
     - 14.1
     - 10.4
     - 10.6
     - 12.6
     - 9.8
     - 12.2
   * - vgh_settled_mv_1000
     - 10
     - 0.013
     - 0.085
     - 0.042
     - 0.048
     - 0.046
     - 0.001
     - 0.060
   * - iclamp_9mip_na
     - 1
     - 2.1e-06
     - 0.59
     - 0.62
     - 0.59
     - 0.00078
     - 4.7e-06
     - 0.19
   * - vgh_mean_mv_50
     - 0.23
     - 0.051
     - 0.129
     - 0.112
     - 0.120
     - 0.089
     - 0.046
     - 0.120
   * - vgh_mean_mv (900 MIP)
     - 3
     - 0.038
     - 0.119
     - 0.098
     - 0.109
     - 0.074
     - 0.031
     - 0.106
   * - pm_hg (deg)
     - 60
     - 112.5
     - 112.0
     - 113.6
     - 112.5
     - 111.8
     - 114.5
     - 111.9
   * - pm_hg_clamp (deg)
     - 45
     - 58.6
     - 54.7
     - 63.8
     - 62.8
     - 56.3
     - 65.1
     - 58.9
   * - pm_lg (deg)
     - 60
     - 85.6
     - 86.3
     - 87.2
     - 87.3
     - 85.9
     - 86.0
     - 86.8
   * - pm_gain (deg)
     - 60
     - 79.3
     - 73.7
     - 80.1
     - 80.0
     - 76.5
     - 82.9
     - 77.7
   * - pm_buf (deg)
     - 60
     - 81.7
     - 67.6
     - 70.1
     - 70.2
     - 74.9
     - 82.5
     - 69.9
   * - startup time_us
     - 100
     - 28.6
     - 25.7
     - 35.1
     - 31.4
     - 24.6
     - 30.0
     - 28.0
   * - peaking tp_us
     - 1.8 to 4.2
     - 2.35
     - 1.96
     - 3.37
     - 3.38
     - 2.13
     - 3.18
     - 2.64
   * - droop_mv
     - 1
     - 0.007
     - 0.011
     - 0.015
     - 0.009
     - 0.010
     - 0.010
     - 0.010

vgh_clamp_peak misses its 10 mV at six of the seven crossings, as at the sign-off corners (signoff/pending). The input resistance at ff_hot_wcs_low, 85.5 ohm, is the closest to its limit of every corner and crossing.

pha_vref now sets vcm from its own PTAT core on rppd and a diode with an rhigh divider, so the level no longer follows the bias current and the threshold in the same direction. The first cut's level, from the threshold-referenced bias current through rhigh and a diode, gave 1.581 V at ss_cold_bcs, 1.620 V at ss_bcs and 1.213 V at ff_hot_wcs and ff_hot_wcs_low, where every bench stopped at its operating-point check. At tt_cold the start-up bench had stopped with 'timestep too small' and judged the stopped run's last point; with its step limits it now reaches the end of both ramps.

Corners outside the list
------------------------

Two corners that the specification does not list were read in the design of pha_vref (startup bench, not part of the run above): ff transistors at -40 C give vcm of 1.274 to 1.294 V, below the operating-point window, and ss transistors at 85 C give 1.472 to 1.486 V. A MOS-only reference scaled to 1.4 V carries about 60 mV of the threshold's process shift; the level's slight PTAT slope is chosen so that ss at -40 C and ff at 85 C partly cancel, which moves these two corners the other way.
