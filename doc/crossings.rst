Crossings of corners
====================

Each block's short benches were run once, outside sign-off, at the crossings of transistor corner, passive corner, supply and temperature that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, and the run is

::

    make crossings JOBS=8

which ran ``signoff sim benches/crossings.toml impedance clamp stability startup peaking droop linearity --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot,ff_cold,ff_cold_low,ff_cold_typ,ss_hot --samples 0`` in 22.5 minutes with eight runs at once, on the extracted HG core (with the clamp driver's onset reference) and LG amplifier (with the eight-unit Rf_L), the other blocks as schematics. The noise and chain benches were not run at the crossings.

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
   * - ff_cold
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - ff_cold_low
     - ff
     - bcs
     - 3.0 V
     - -40 C
   * - ff_cold_typ
     - ff
     - typical
     - 3.6 V
     - -40 C
   * - ss_hot
     - ss
     - wcs
     - 3.0 V
     - 85 C

Results
-------

Every crossing ran every bench to a figure. vcm and the master bias are the operating-point check's reading in the peaking run, and droop is at 85 C.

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
     - ff_cold
     - ff_cold_low
     - ff_cold_typ
     - ss_hot
   * - vcm (V)
     - 1.25 to 1.55
     - 1.382
     - 1.352
     - 1.358
     - 1.357
     - 1.443
     - 1.355
     - 1.423
     - 1.274
     - 1.273
     - 1.290
     - 1.486
   * - master bias (uA)
     - 6 to 16
     - 14.16
     - 13.17
     - 7.37
     - 7.36
     - 15.22
     - 9.67
     - 10.56
     - 12.12
     - 12.12
     - 8.89
     - 9.01
   * - zin_max_ohm
     - 86
     - 66.7
     - 70.9
     - 84.8
     - 87.1
     - 68.6
     - 71.7
     - 78.2
     - 61.0
     - 63.9
     - 69.2
     - 88.9
   * - vgh_peak_mv_1000
     - 10
     - 6.5
     - 9.1
     - 5.8
     - 6.2
     - 8.3
     - 5.3
     - 7.6
     - 6.7
     - 6.1
     - 5.8
     - 7.2
   * - vgh_settled_mv_1000
     - 10
     - 0.037
     - 0.092
     - 0.038
     - 0.044
     - 0.068
     - 0.011
     - 0.063
     - 0.021
     - 0.029
     - 0.007
     - 0.054
   * - iclamp_9mip_na
     - 1
     - 2.1e-06
     - 0.592
     - 0.621
     - 0.588
     - 0.00078
     - 4.6e-06
     - 0.192
     - 1.9e-05
     - 1.7e-05
     - 1.9e-05
     - 0.063
   * - iclamp_10mip_na
     - 
     - 2.1e-06
     - 0.613
     - 0.645
     - 0.602
     - 0.00078
     - 4.6e-06
     - 0.192
     - 1.9e-05
     - 1.7e-05
     - 1.9e-05
     - 0.063
   * - outh_dc_10mip_v (outh held at the 10 MIP peak)
     - 
     - 0.256
     - 0.255
     - 0.236
     - 0.236
     - 0.251
     - 0.246
     - 0.245
     - 0.257
     - 0.256
     - 0.246
     - 0.236
   * - vgh_mean_mv_50
     - 0.23
     - 0.102
     - 0.144
     - 0.105
     - 0.113
     - 0.130
     - 0.076
     - 0.129
     - 0.070
     - 0.081
     - 0.065
     - 0.138
   * - vgh_mean_mv (900 MIP)
     - 3
     - 0.113
     - 0.185
     - 0.128
     - 0.147
     - 0.153
     - 0.081
     - 0.160
     - 0.073
     - 0.091
     - 0.064
     - 0.177
   * - pm_hg (deg)
     - 60
     - 111.2
     - 110.2
     - 112.2
     - 111.2
     - 110.4
     - 113.1
     - 110.5
     - 114.6
     - 113.1
     - 115.0
     - 109.7
   * - pm_hg_clamp (deg)
     - 45
     - 60.9
     - 66.8
     - 51.9
     - 56.9
     - 54.2
     - 52.7
     - 52.8
     - 66.7
     - 74.5
     - 54.7
     - 52.0
   * - pm_lg (deg)
     - 60
     - 86.4
     - 87.0
     - 87.6
     - 87.8
     - 86.7
     - 86.7
     - 87.4
     - 86.0
     - 86.2
     - 86.5
     - 87.8
   * - pm_gain (deg)
     - 60
     - 79.4
     - 73.8
     - 80.2
     - 80.1
     - 76.6
     - 82.9
     - 77.8
     - 78.4
     - 78.3
     - 82.4
     - 80.9
   * - pm_buf (deg)
     - 60
     - 81.7
     - 67.6
     - 70.0
     - 70.2
     - 74.9
     - 82.5
     - 69.9
     - 78.8
     - 78.9
     - 81.1
     - 73.2
   * - startup time_us
     - 100
     - 45.7
     - 37.2
     - 66.6
     - 61.9
     - 40.0
     - 67.4
     - 48.6
     - 54.8
     - 51.7
     - 73.3
     - 53.2
   * - peaking tp_us
     - 1.8 to 4.2
     - 2.28
     - 1.89
     - 3.28
     - 3.28
     - 2.06
     - 3.11
     - 2.56
     - 2.27
     - 2.28
     - 3.10
     - 3.28
   * - droop_mv, at 85 C
     - 1
     - 0.007
     - 0.011
     - 0.014
     - 0.008
     - 0.010
     - 0.010
     - 0.010
     - 0.018
     - 0.011
     - 0.015
     - 0.006
   * - inl_hg_pct_fs
     - 1
     - 0.015
     - 0.022
     - 0.020
     - 0.031
     - 0.011
     - 0.015
     - 0.020
     - 0.012
     - 0.022
     - 0.019
     - 0.029
   * - inl_lg_pct_fs
     - 1.5
     - 0.022
     - 0.015
     - 0.029
     - 0.036
     - 0.011
     - 0.024
     - 0.024
     - 0.013
     - 0.022
     - 0.026
     - 0.050
   * - lg_ratio_error_pct
     - 1.8
     - 0.98
     - 1.08
     - 0.78
     - 0.81
     - 1.07
     - 0.30
     - 0.73
     - 0.58
     - 0.72
     - 0.30
     - 0.44

The rows that carry a temperature of their own (inl_hg_fast_cold and clamp_leak_9mip_fast_cold at -40 C, droop at 85 C) ran the clamp, linearity and droop benches at each crossing's transistors, passives and supply at that temperature as well, which adds the crossings at -40 C below.

.. list-table:: The same crossings at -40 C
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
     - ff_cold
     - ff_cold_low
     - ff_cold_typ
     - ss_hot
   * - iclamp_10mip_na
     - 
     - 2.1e-06
     - 1.7e-05
     - 1.9e-05
     - 1.7e-05
     - 2.4e-06
     - 4.6e-06
     - 4.6e-06
     - 1.9e-05
     - 1.7e-05
     - 1.9e-05
     - 2e-06
   * - outh_dc_10mip_v
     - 
     - 0.256
     - 0.256
     - 0.237
     - 0.237
     - 0.256
     - 0.246
     - 0.246
     - 0.257
     - 0.256
     - 0.246
     - 0.237
   * - vgh_peak_mv_1000
     - 10
     - 6.5
     - 6.1
     - 5.3
     - 4.3
     - 6.5
     - 5.3
     - 5.3
     - 6.7
     - 6.1
     - 5.8
     - 5.0
   * - inl_hg_pct_fs
     - 1
     - 0.015
     - 0.022
     - 0.007
     - 0.015
     - 0.014
     - 0.015
     - 0.015
     - 0.012
     - 0.022
     - 0.019
     - 0.023
   * - lg_ratio_error_pct
     - 1.8
     - 0.98
     - 0.72
     - 0.60
     - 0.55
     - 0.85
     - 0.30
     - 0.30
     - 0.58
     - 0.72
     - 0.30
     - 0.33

With outh held at its 10 MIP peak, the clamp carries at most 0.65 nA, the shunt's leakage at 85 C, and under 1 pA at 27 C and below, so it carries no current within the high-gain range at any crossing. The HG INL is at most 0.031 % FS.

The input resistance misses its 86 ohm at ss_hot (ss transistors, wcs passives, 3.0 V, 85 C) with 88.9 ohm and at ff_hot_wcs_low with 87.1 ohm. The core before the onset reference read 88.9 and 87.1 ohm there as well (``signoff sim benches/crossings.toml impedance --corner ss_hot,ff_hot_wcs_low``), so both misses are the amplifier's own. They are listed in signoff/pending (zin_crossings).

pha_vref sets vcm from its own PTAT core on rppd and a diode with an rhigh divider, so the level does not follow the bias current and the threshold in the same direction. Over these crossings it spans 1.273 V (ff transistors at -40 C) to 1.486 V (ss transistors at 85 C), because a MOS-only reference scaled to 1.4 V carries about 60 mV of the threshold's process shift, and the level's slight PTAT slope partly cancels it at ss and -40 C and at ff and 85 C but adds to it at the other two. The operating-point window of every bench is 1.25 to 1.55 V, which holds every crossing and still stops a run left on a transient operating point.
