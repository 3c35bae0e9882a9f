Real-number model
=================

model/pha_top_model.sv is a SystemVerilog real-number model of pha_top with the pins of pha_top. The pad current (i_pad, in A, drawn out of the pad), vth and aout are reals, and the logic pins are logic. The sequencer inside it is rtl/pha_seq.sv itself, with RECOVERY passed through, so every instant of the model's sequence is the product's. The model is integrated by forward Euler with a fixed step DT (1 ns) and builds on its own with defaults from the tt block runs below:

::

    iverilog -g2012 model/pha_top_model.sv rtl/pha_seq.sv

Equations
---------

Each state is a deviation from its quiescent level. The pad node vp sits on C_PAD and feeds the two virtual grounds through the split array. Each leg of the array is a tee, two halves with a capacitor at their middle (v_mh on C_MH for R_H, v_ml on C_ML for R_L), which delays the current into both amplifiers by about 72 ns:

.. list-table::
   :header-rows: 1

   * - block
     - equation
   * - HG leg
     - i_h = -v_mh / (R_H/2 + R_in,H), C_MH dv_mh/dt = i_h + (vp - v_mh) / (R_H/2)
   * - LG leg
     - i_l = -v_ml / (R_L/2 + RIN_L), C_ML dv_ml/dt = i_l + (vp - v_ml) / (R_L/2)
   * - pad
     - C_PAD dvp/dt = (v_mh - vp) / (R_H/2) + (v_ml - vp) / (R_L/2) - i_pad
   * - HG charge amplifier
     - CF_H dx_h/dt = i_h - x_h / RF_H, held at X_CLAMP once it gets there, and the rest of i_h is carried by the clamp into vgh
   * - clamp on the split
     - R_in,H is RIN_H with the clamp off and RIN_H_CLAMP while it carries
   * - LG charge amplifier
     - CF_L dx_l/dt = i_l - x_l / RF_L, then its output buffer as a TAU_L lag
   * - gain stage
     - TAU_GAIN dx_g/dt = min(GAIN x_h, XG_MAX) - x_g
   * - hold
     - TAU_HOLD dy/dt = x - y while hold is low, y frozen while it is high
   * - held outputs
     - VH0 + y_h and VL0 + y_l in track mode, plus PED_H and PED_L while hold is high
   * - comparator
     - cmp = held HG > vth + CMP_OFFSET, sampled on the rise of strobe
   * - mux
     - aout = held LG when sel is high, held HG otherwise

Model bench
-----------

The command bench ``model`` (model/bench.py) runs at each corner. Its parameters come from three block decks in model/blocks/, and it is then compared with three runs of the whole analog chain at charges that no block run uses. Every deck is written into the run folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the HG core and the LG amplifier are their merged extractions and the other blocks are their schematics, and every deck checks its operating point with benches/oppoint.inc or benches/oppoint_tran.inc and stops with exit 1 when vcm or the master bias is outside its window.

.. list-table:: Block decks
   :header-rows: 1

   * - deck
     - block and load
     - analyses
   * - csa.sp
     - benches/core.inc (pha_hgcore with its split array, pha_csa_lg on vgl, pha_gain on outh, pha_bias, pha_vref), with a pha_th in track mode on outl and on outg
     - operating point; DC with 0.5 uA drawn from the pad; DC with 20 and 20.5 uA drawn from vgh; AC with 1 A drawn from vgh, then from vgl
   * - gain.sp
     - pha_gain driven from vcm plus an offset, with a pha_th on outg
     - DC sweep of the offset from -50 to +600 mV; AC
   * - hold.sp
     - two pha_th at 0 and 100 mV above vcm, hold from a pha_lsup through 50 Ohm, 100 fF on each output
     - AC in track mode; transient with hold closing at 2 us

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - deck
     - measurement
   * - C_PAD
     -
     - the benches' external 680 pF pad capacitor (benches/analog.inc), not a block of the IP
   * - R_H, R_L
     - csa.sp, DC
     - drop across each leg (pad to vgh, pad to vgl) for 0.5 uA drawn from the pad, over the leg's current, which is the drop across its feedback resistor over RF_H or RF_L
   * - C_MH, C_ML
     - csa.sp, AC at 10 kHz
     - a cmim unit of each size beside the core (eight 75 um units at the middle of R_H, one 21 um unit at that of R_L)
   * - RF_H, CF_H, RIN_H
     - csa.sp, AC at 10 kHz, 1 A out of vgh
     - the amplifier's current i_amp is 1 A less the current that returns from the pad through R_H; 1/RF_H + j omega CF_H = i_amp / (v(outh) - v(vgh)), and RIN_H is the resistive part of -v(vgh) / i_amp, as the impedance bench takes it
   * - RF_L, CF_L, RIN_L
     - csa.sp, AC at 10 kHz, 1 A out of vgl
     - the same at vgl and the LG amplifier's output (core)
   * - TAU_L
     - csa.sp, AC at 1 MHz
     - phase of outl over the LG amplifier's output
   * - X_CLAMP, RIN_H_CLAMP
     - csa.sp, DC
     - outh above its quiescent level with 20 uA drawn from vgh, where the clamp carries nearly all of it, and the change of vgh for 0.5 uA more
   * - GAIN, TAU_GAIN
     - gain.sp, AC
     - outg over the input at 10 kHz, and the phase at 1 MHz
   * - XG_MAX
     - gain.sp, DC sweep
     - highest outg above its level at the input offset where csa.sp leaves outh
   * - TAU_HOLD
     - hold.sp, AC at 100 kHz
     - phase of the hold capacitor over the input in track mode
   * - PED_H, PED_L
     - hold.sp, transient
     - held output 1.2 us after hold closes (when the bench reads) less its level just before, at the two inputs, taken on the line through them at each channel's quiescent input
   * - VH0, VL0
     - all three
     - the gain stage's outg at outh's quiescent offset (HG) or the quiescent outl (LG) from csa.sp, plus the pha_th buffer's offset from hold.sp on the same line

The three chain runs are pha_analog with the sources of benches/analog.inc at 0, 1 and 100 MIP, with hold taken at the instant the model's sequencer takes it (count 86 after trig), and both held outputs read 10 ns after valid. The model is run at 1 MIP in manual high gain and at 100 MIP in manual low gain, and its aout is compared with the transistors' held output of that channel. The absolute levels are compared, so the quiescent levels and the pedestal count as well as the gain and the pulse shape. Each error is given in percent of the channel's full scale at the corner, ten times the transistors' 1 MIP signal (HG) or 100 MIP signal (LG) above their zero-charge level.

The bench's command takes 29 to 35 s a corner with at most two ngspice runs at once (csa.sp takes about 17 s at tt, a chain run up to 24 s), and ``signoff sim`` takes 70 to 80 s a corner in all on this machine beside other work.

.. list-table:: Model against transistors (extracted HG core and LG amplifier, other blocks schematic), the model bench of the clean-clone CI run of commit fdc8457, on the circuit with 25 um fingers in the nmos input pair
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - err_1mip_pct_fs (model_1mip)
     - -1 to +1 % FS
     - -0.029
     - +0.063
     - -0.089
   * - err_100mip_pct_fs (model_100mip)
     - -1 to +1 % FS
     - -0.036
     - +0.145
     - -0.150
   * - err_base_hg_mv / err_base_lg_mv (zero charge)
     -
     - +0.236 / +0.005
     - +0.344 / -0.001
     - +0.140 / -0.007
   * - HG / LG full scale, V
     -
     - 0.907 / 0.933
     - 0.783 / 0.803
     - 0.810 / 0.832
   * - R_H, kOhm / R_L, kOhm
     -
     - 4.173 / 417.3
     - 6.069 / 606.8
     - 2.735 / 273.5
   * - C_MH / C_ML, pF
     -
     - 67.6 / 0.665
     - 74.3 / 0.731
     - 60.9 / 0.599
   * - RIN_H / RIN_H_CLAMP, Ohm
     -
     - 51.8 / 0.81
     - 50.9 / 0.65
     - 54.4 / 1.04
   * - RIN_L, kOhm
     -
     - 3.31
     - 3.10
     - 3.24
   * - CF_H, pF / RF_H, kOhm
     -
     - 6.302 / 220.1
     - 6.886 / 320.2
     - 5.746 / 144.3
   * - CF_L, pF / RF_L, kOhm
     -
     - 1.569 / 881.4
     - 1.712 / 1282
     - 1.427 / 577.7
   * - TAU_L, ns
     -
     - 32.6
     - 36.7
     - 27.3
   * - X_CLAMP, V
     -
     - 0.373
     - 0.389
     - 0.358
   * - GAIN / TAU_GAIN, ns / XG_MAX, V
     -
     - 3.894 / 40.9 / 1.880
     - 3.896 / 57.8 / 1.560
     - 3.891 / 29.3 / 2.208
   * - TAU_HOLD, us
     -
     - 0.557
     - 0.667
     - 0.457
   * - PED_H / PED_L, mV
     -
     - 0.095 / 0.088
     - 0.142 / 0.139
     - 0.032 / 0.016
   * - VH0 / VL0, V
     -
     - 1.4066 / 1.3965
     - 1.4298 / 1.4229
     - 1.3664 / 1.3483

The leg currents of the split run add up to the pad current within 0.04 % at every corner (split_closure), which checks R_H and R_L against the feedback resistors.

Planted faults
~~~~~~~~~~~~~~

tests/faults/model_lg_rf.patch, the fault model_lg_rf of signoff/pha.toml, makes the model's LG charge amplifier discharge through RF_H instead of RF_L. Applied to a copy of the tree and run with ``signoff sim signoff/pha.toml model --corner tt``, it reads err_100mip_pct_fs = -7.17 % FS and misses model_100mip, while err_1mip_pct_fs stays at -0.046 %. The same copy read -6.08 % FS at slow_cold and -7.88 % FS at fast_hot (``--corner slow_cold``, ``--corner fast_hot``).

The circuit fault tests/faults/csa_lg_two_cf.patch (Cf_L doubled) does not move the model rows, because the model now measures CF_L on the faulty block itself. On a copy of the tree at tt it read cf_l_pf = 3.134 pF (1.583 pF without it), lg_fs_v = 0.652 V (0.928 V), err_100mip_pct_fs = +0.095 % FS and err_1mip_pct_fs = -0.046 % FS, so both rows still pass. Its fails entry names lg_ratio_error of the linearity bench, which was not rerun here.

Long records
------------

The records use the parameters of the model bench at tt, saved as build/model/params_tt.json by ``make model-params`` (``signoff sim signoff/pha.toml model --corner tt --out build/signoff/model``, which gave the tt column of the table above). Every record runs the product's recovery count, which model/records.py reads from rtl/pha_seq.sv (1920 clk periods), with 80 us between acquisitions. Each reading is made as the microcontroller makes it: the two baselines and a 1 MIP calibration in manual mode, then the reading (aout - baseline) / gain_1MIP in high gain and (aout - baseline) x ratio / gain_1MIP in low gain, with the range ratio of benches/range_ratio.json (97.237). Every figure in this section comes from the model. ``make model-transfer`` takes 20 s, ``make model-threshold`` 43 s and ``make model-rate`` 61 s.

Transfer
~~~~~~~~

``make model-transfer``, automatic range. Baselines 1.4067 V (HG) and 1.3966 V (LG), 1 MIP gain 90.22 mV. The last column is the error over the allowed 3 % or 0.1 MIP.

============  =====  ========  =============  =========  ==========
charge (MIP)  range  aout (V)  reading (MIP)  error (%)  of allowed
============  =====  ========  =============  =========  ==========
0.1           HG     1.4158    0.1            -0.00      0.00
0.2           HG     1.4248    0.2            -0.00      0.00
0.5           HG     1.4518    0.5            +0.00      0.00
1             HG     1.4970    1              +0.00      0.00
2             HG     1.5872    2              +0.00      0.00
5             HG     1.8578    5              +0.00      0.00
7             HG     2.0383    7              +0.00      0.00
8             LG     1.4041    8.047          +0.59      0.20
9             LG     1.4050    9.053          +0.59      0.20
10            LG     1.4059    10.06          +0.59      0.20
12            LG     1.4078    12.07          +0.59      0.20
20            LG     1.4152    20.08          +0.42      0.14
50            LG     1.4431    50.12          +0.24      0.08
100           LG     1.4895    100.2          +0.18      0.06
200           LG     1.5825    200.3          +0.16      0.05
500           LG     1.8612    500.7          +0.15      0.05
700           LG     2.0470    701            +0.14      0.05
900           LG     2.2328    901.3          +0.14      0.05
1000          LG     2.3257    1001           +0.14      0.05
============  =====  ========  =============  =========  ==========

The worst reading uses 0.20 of its allowance. Unclamped low-gain pulses (8 to 12 MIP) read 0.59 % high because the clamp lowers the HG input resistance from 51.9 to 0.8 Ohm, so the split of a clamped pulse, on which the range ratio is defined, gives the low-gain channel less charge than that of an unclamped one. The linearity bench on the transistors at tt showed the same shape in an earlier run (``signoff sim build/model/pha.toml linearity --corner tt``, hold 2.72 us after the charge), which was not repeated here:

.. list-table:: Low-gain reading errors, model and transistors, tt
   :header-rows: 1

   * - charge (MIP)
     - 12
     - 20
     - 50
     - 100
     - 1000
   * - model, %
     - +0.58
     - +0.38
     - +0.23
     - +0.19
     - +0.16
   * - transistors, earlier run (lg_error_*_pct), %
     - +0.51
     - +0.44
     - +0.28
     - +0.29
     - +0.14

Range threshold
~~~~~~~~~~~~~~~

``make model-threshold``: each charge is taken three times, in automatic range and in both manual ranges. The comparator switches to low gain between 7.75 and 8.0 MIP (vth 2.12 V), and both ranges read within 0.59 % on either side.

============  ===========  =====  ==========  ==========  ============  ============  ============
charge (MIP)  held HG (V)  range  HG reading  LG reading  HG error (%)  LG error (%)  auto reading
============  ===========  =====  ==========  ==========  ============  ============  ============
6.0           1.9480       HG     6           6.035       +0.00         +0.59         6
6.5           1.9931       HG     6.5         6.538       +0.00         +0.59         6.5
7.0           2.0383       HG     7           7.041       +0.00         +0.59         7
7.5           2.0834       HG     7.5         7.544       +0.00         +0.59         7.5
7.75          2.1059       HG     7.75        7.796       +0.00         +0.59         7.75
8.0           2.1285       LG     8           8.047       +0.00         +0.59         8.047
8.25          2.1510       LG     8.25        8.299       +0.00         +0.59         8.299
8.5           2.1736       LG     8.5         8.55        +0.00         +0.59         8.55
9.0           2.2187       LG     9           9.053       +0.00         +0.59         9.053
9.5           2.2638       LG     9.5         9.556       +0.00         +0.59         9.556
10.0          2.3089       LG     10          10.06       +0.00         +0.59         10.06
============  ===========  =====  ==========  ==========  ============  ============  ============

.. image:: model_threshold.png

Pulse rate
~~~~~~~~~~

``make model-rate``: 1000 MIP, then 1 MIP after the interval given (between the two charges). With the product's count the second trig is ignored until 1920 clk periods have passed since the first trig fell, which is 64.5 us after the first charge here. The second run builds the sequencer with a count of 16 to show the model's own recovery, which is the pad's tail alone.

=============  =========================  ===========  =======================  ===========
interval (us)  reading, count 1920 (MIP)  error (MIP)  reading, count 16 (MIP)  error (MIP)
=============  =========================  ===========  =======================  ===========
6              ignored                                 240.6334                 +239.6334
8              ignored                                 124.2347                 +123.2347
10             ignored                                 63.3995                  +62.3995
15             ignored                                 12.1716                  +11.1716
20             ignored                                 2.9614                   +1.9614
40             ignored                                 1.0021                   +0.0021
60             ignored                                 1.0000                   +0.0000
64             ignored                                 1.0000                   +0.0000
65             1.0000                     +0.0000      1.0000                   +0.0000
80             1.0000                     +0.0000      1.0000                   +0.0000
120            1.0000                     +0.0000      1.0000                   +0.0000
=============  =========================  ===========  =======================  ===========

The model holds no slow recovery of the clamp or of the saturated gain stage, so it shows how the count gates the readings but not how the transistors recover. The recovery at the count is a transistor figure of the recovery bench.
