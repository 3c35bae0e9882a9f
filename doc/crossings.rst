Crossings of corners
====================

Each block's short benches were run once, outside sign-off, at the crossings of transistor corner, passive corner, supply and temperature that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, and the run is

::

    make crossings JOBS=8

which ran ``signoff sim benches/crossings.toml impedance clamp stability startup peaking droop linearity --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs,ff_hot_wcs_low,ss_bcs,tt_cold,tt_hot,ff_cold,ff_cold_low,ff_cold_typ,ss_hot --samples 0`` (``make crossings JOBS=7``) in 50.4 minutes with seven runs at once, on the extracted HG core with the compensated clamp driver and the LG amplifier with the eight-unit Rf_L, the other blocks as schematics. Two of its runs stopped at their 30-minute time-out (below). The noise and chain benches were not run at the crossings.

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

Every crossing ran every bench to a figure except two. The clamp bench at ss_cold_bcs ran past its 30-minute time-out in both of its runs, in the DC sweep of its leakage points after the operating points of its 900 and 1000 MIP runs had fallen back to transient ones, and the stability bench there could not read the clamp loop at the pad current of bcs R_H, where the driver pair runs out of current; at 60 % of that current and at the edge's largest readable current (225 uA) the loop read 57.3 and 62.6 degrees. Both stand in signoff/pending (clamp_ss_cold_bcs). vcm and the master bias are the operating-point check's reading in the peaking run, and droop is at 85 C.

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
     - 84.9
     - 87.2
     - 68.6
     - 71.7
     - 78.2
     - 61.1
     - 64.0
     - 69.2
     - 90.2
   * - vgh_peak_mv_1000
     - 10
     - no value
     - 9.5
     - 6.1
     - 6.6
     - 8.2
     - 5.3
     - 8.0
     - 5.8
     - 6.0
     - 4.8
     - 7.5
   * - vgh_settled_mv_1000
     - 10
     - no value
     - 0.162
     - 0.091
     - 0.103
     - 0.144
     - 0.069
     - 0.131
     - 0.079
     - 0.090
     - 0.060
     - 0.129
   * - iclamp_9mip_na
     - 1
     - no value
     - 0.603
     - 0.626
     - 0.584
     - 0.00078
     - 4.6e-06
     - 0.191
     - 1.9e-05
     - 1.7e-05
     - 1.9e-05
     - 0.0628
   * - iclamp_10mip_na
     - 
     - no value
     - 1.01
     - 1.04
     - 0.855
     - 0.00078
     - 4.6e-06
     - 0.203
     - 5.7e-05
     - 4e-05
     - 4.5e-05
     - 0.0628
   * - outh_dc_10mip_v (outh held at the 10 MIP peak)
     - 
     - no value
     - 0.254
     - 0.236
     - 0.236
     - 0.255
     - 0.241
     - 0.240
     - 0.256
     - 0.256
     - 0.246
     - 0.231
   * - vgh_mean_mv_50
     - 0.23
     - no value
     - 0.183
     - 0.137
     - 0.149
     - 0.172
     - 0.109
     - 0.167
     - 0.103
     - 0.115
     - 0.092
     - 0.178
   * - vgh_mean_mv (900 MIP)
     - 3
     - no value
     - 0.322
     - 0.221
     - 0.264
     - 0.280
     - 0.178
     - 0.288
     - 0.169
     - 0.191
     - 0.153
     - 0.295
   * - pm_hg (deg)
     - 60
     - 111.4
     - 110.5
     - 112.4
     - 111.4
     - 110.7
     - 113.3
     - 110.8
     - 114.9
     - 113.4
     - 115.1
     - 109.9
   * - pm_hg_clamp (deg)
     - 45
     - no value
     - 60.5
     - 68.5
     - 69.4
     - 64.3
     - 68.5
     - 67.4
     - 75.2
     - 76.8
     - 69.8
     - 54.5
   * - pm_hg_clamp_low (deg)
     - 45
     - 57.3
     - 58.7
     - 60.6
     - 63.2
     - 58.4
     - 60.3
     - 60.9
     - 56.3
     - 60.0
     - 57.8
     - 55.1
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
     - 45.8
     - 37.2
     - 66.6
     - 61.9
     - 40.1
     - 67.5
     - 48.7
     - 54.9
     - 51.7
     - 73.4
     - 53.3
   * - peaking tp_us
     - 1.8 to 4.2
     - 2.28
     - 1.89
     - 3.28
     - 3.29
     - 2.06
     - 3.11
     - 2.55
     - 2.28
     - 2.28
     - 3.10
     - 3.28
   * - droop_mv, at 85 C
     - 1
     - 0.007
     - 0.010
     - 0.015
     - 0.008
     - 0.010
     - 0.010
     - 0.010
     - 0.018
     - 0.010
     - 0.015
     - 0.006
   * - inl_hg_pct_fs
     - 1
     - 0.010
     - 0.015
     - 0.018
     - 0.012
     - 0.013
     - 0.018
     - 0.010
     - 0.023
     - 0.011
     - 0.017
     - 0.017
   * - inl_lg_pct_fs
     - 1.5
     - 0.021
     - 0.013
     - 0.028
     - 0.036
     - 0.010
     - 0.023
     - 0.023
     - 0.014
     - 0.021
     - 0.024
     - 0.049
   * - lg_ratio_error_pct
     - 1.8
     - 0.94
     - 1.24
     - 0.78
     - 0.79
     - 1.11
     - 0.35
     - 0.70
     - 0.63
     - 0.76
     - 0.28
     - 0.43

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
     - no value
     - 4e-05
     - 3.7e-05
     - 2.7e-05
     - 2.4e-06
     - 4.6e-06
     - 4.6e-06
     - 5.7e-05
     - 4e-05
     - 4.5e-05
     - 2e-06
   * - outh_dc_10mip_v
     - 
     - no value
     - 0.256
     - 0.237
     - 0.237
     - 0.256
     - 0.241
     - 0.241
     - 0.256
     - 0.256
     - 0.246
     - 0.232
   * - vgh_peak_mv_1000
     - 10
     - no value
     - 6.0
     - 4.1
     - 4.5
     - 6.4
     - 5.3
     - 5.3
     - 5.8
     - 6.0
     - 4.8
     - 5.1
   * - inl_hg_pct_fs
     - 1
     - 0.010
     - 0.011
     - 0.016
     - 0.012
     - 0.018
     - 0.018
     - 0.018
     - 0.023
     - 0.011
     - 0.017
     - 0.014
   * - lg_ratio_error_pct
     - 1.8
     - 0.94
     - 0.76
     - 0.59
     - 0.55
     - 0.81
     - 0.35
     - 0.35
     - 0.63
     - 0.76
     - 0.28
     - 0.35

With outh held at its 9 MIP peak, the clamp carries at most 0.63 nA, the shunt's leakage at 85 C, and at its 10 MIP peak at most 1.04 nA (ff_hot_wcs), against 0.65 nA before the clamp loop was compensated; below 85 C it carries under 0.001 nA at 10 MIP. The HG INL is at most 0.023 % FS. The clamp loop reads at least 55.1 degrees from 1 to 60 % of each crossing's pad current (pm_hg_clamp_low).

The input resistance misses its 86 ohm at ss_hot (ss transistors, wcs passives, 3.0 V, 85 C) with 90.2 ohm and at ff_hot_wcs_low with 87.2 ohm. The core before the onset reference read 88.9 and 87.1 ohm there (``signoff sim benches/crossings.toml impedance --corner ss_hot,ff_hot_wcs_low``), so both misses are the amplifier's own; the 1.3 ohm added at ss_hot by the compensated clamp driver was not traced. They are listed in signoff/pending (zin_crossings).

pha_vref sets vcm from its own PTAT core on rppd and a diode with an rhigh divider, so the level does not follow the bias current and the threshold in the same direction. Over these crossings it spans 1.273 V (ff transistors at -40 C) to 1.486 V (ss transistors at 85 C), because a MOS-only reference scaled to 1.4 V carries about 60 mV of the threshold's process shift, and the level's slight PTAT slope partly cancels it at ss and -40 C and at ff and 85 C but adds to it at the other two. The operating-point window of every bench is 1.25 to 1.55 V, which holds every crossing and still stops a run left on a transient operating point.
