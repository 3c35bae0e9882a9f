Real-number model
=================

model/pha_top_model.sv is a SystemVerilog real-number model of pha_top with the pins of pha_top. The pad current (i_pad, in A, drawn out of the pad), vth and aout are reals, and the logic pins are logic. The sequencer inside it is rtl/pha_seq.sv itself, with RECOVERY passed through, so every instant of the model's sequence is the product's. The model is integrated by forward Euler with a fixed step DT (1 ns) and builds on its own with typical defaults:

::

    iverilog -g2012 model/pha_top_model.sv rtl/pha_seq.sv

Equations
---------

Each state is a deviation from its quiescent level. The pad node vp sits on C_PAD and feeds the two virtual grounds through the split array:

.. list-table::
   :header-rows: 1

   * - block
     - equation
   * - pad and split
     - i_h = -vp / (R_H + R_in,H), i_l = -vp / (R_L + RIN_L), C_PAD dvp/dt = i_h + i_l - i_pad
   * - HG charge amplifier
     - CF_H dx_h/dt = i_h - x_h / RF_H, held at X_CLAMP once it gets there, and the rest of i_h is carried by the clamp into vgh
   * - clamp on the split
     - R_in,H is RIN_H with the clamp off and RIN_H_CLAMP while it carries
   * - LG charge amplifier
     - CF_L dx_l/dt = i_l - x_l / RF_L, then its output buffer as a TAU_L lag
   * - gain stage
     - TAU_GAIN dx_g/dt = min(GAIN x_h, XG_MAX) - x_g
   * - hold
     - R_HOLD C_HOLD dy/dt = x - y while hold is low, y frozen while it is high; held outputs VH0 + y_h and VL0 + y_l
   * - comparator
     - cmp = held HG > vth + CMP_OFFSET, sampled on the rise of strobe
   * - mux
     - aout = held LG when sel is high, held HG otherwise

Model bench
-----------

The command bench ``model`` (model/bench.py) runs at each corner. It writes seven ngspice decks of pha_analog in its run folder, each on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each checking its operating point with benches/oppoint.inc, with the hold taken at the instant the model's sequencer takes it (count 86 after trig). The parameters are taken from those runs:

.. list-table::
   :header-rows: 1

   * - parameter
     - transistor run
   * - VH0, VL0
     - held outputs with no charge
   * - GAIN
     - outg over outh at the peak of a 5 MIP pulse, hold in track mode
   * - R_HOLD
     - first-order pole that maps outg onto the held HG node in the same run (grid of 10 ns)
   * - R_H, R_L, RF_H, RF_L
     - scaled together so that the model's peaking time at outg equals the transistors'
   * - CF_H, CF_L
     - scaled, with RF_H x CF_H and RF_L x CF_L kept, to the held outputs at 5 MIP (HG) and 300 MIP (LG)
   * - X_CLAMP, XG_MAX
     - largest excursion of outh and outg above their quiescent levels on a 30 MIP pulse

RIN_H (73 Ohm, the impedance bench's figure at tt), RIN_H_CLAMP (5 Ohm), RIN_L (100 Ohm), TAU_L and TAU_GAIN (28 ns) stay at their defaults. The model is then run at 1 MIP in manual high gain and at 100 MIP in manual low gain, and its aout after valid is compared with the transistors' held outputs, in percent of the channel's full scale (10 MIP and 1000 MIP from the fitted gains). The bench's own run takes 25 s a corner with two ngspice runs at once.

.. list-table:: Model against transistors (schematic), ``signoff sim build/model/pha.toml model --corner tt,slow_cold,fast_hot -j 1``
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow_cold
     - fast_hot
   * - err_1mip_pct_fs (model_1mip)
     - within 1 % FS
     - -0.0056
     - -0.0080
     - 0.0005
   * - err_100mip_pct_fs (model_100mip)
     - within 1 % FS
     - -0.0056
     - -0.0057
     - -0.0068
   * - GAIN
     -
     - 3.893
     - 3.895
     - 3.889
   * - CF_H, pF
     -
     - 5.96
     - 6.24
     - 5.82
   * - CF_L, pF
     -
     - 1.532
     - 1.597
     - 1.505
   * - rhigh scale of the time constants
     -
     - 1.016
     - 1.543
     - 0.639
   * - R_HOLD x C_HOLD, us
     -
     - 0.73
     - 0.87
     - 0.60
   * - X_CLAMP, V
     -
     - 0.311
     - 0.284
     - 0.331
   * - XG_MAX, V
     -
     - 1.146
     - 1.043
     - 1.211
   * - VH0 / VL0, V
     -
     - 1.4064 / 1.3971
     - 1.4300 / 1.4235
     - 1.3651 / 1.3490

Both checks read charges that the fit does not use, so they measure the model's linearity and pulse shape against the transistors' and not the fit itself.

Long records
------------

The records use the parameters of a model bench run at tt, saved as build/model/params_tt.json by ``make model-params`` (here from ``signoff sim build/model/pha.toml model --corner tt --out build/signoff/model``). Every record runs the product's recovery count of 2400 clk periods, with 80 us between acquisitions. Each reading is made as the microcontroller makes it: the two baselines and a 1 MIP calibration in manual mode, then the reading (aout - baseline) / gain_1MIP in high gain and (aout - baseline) x ratio / gain_1MIP in low gain, with the range ratio of benches/range_ratio.json (98.014). Every figure in this section comes from the model.

Transfer
~~~~~~~~

``make model-transfer``, automatic range. Baselines 1.4064 V (HG) and 1.3971 V (LG), 1 MIP gain 89.64 mV. The last column is the error over the allowed 3 % or 0.1 MIP.

============  =====  ========  =============  =========  ==========
charge (MIP)  range  aout (V)  reading (MIP)  error (%)  of allowed
============  =====  ========  =============  =========  ==========
0.1           HG     1.4154    0.1            -0.00      0.00
0.2           HG     1.4243    0.2            -0.00      0.00
0.5           HG     1.4512    0.5            -0.00      0.00
1             HG     1.4960    1              +0.00      0.00
2             HG     1.5857    2              +0.00      0.00
5             HG     1.8546    5              +0.00      0.00
7             HG     2.0339    7              +0.00      0.00
8             LG     1.4044    8.065          +0.82      0.27
9             LG     1.4054    9.073          +0.82      0.27
10            LG     1.4063    10.08          +0.82      0.27
12            LG     1.4081    12.1           +0.82      0.27
20            LG     1.4154    20.1           +0.49      0.16
50            LG     1.4429    50.16          +0.32      0.11
100           LG     1.4888    100.3          +0.27      0.09
200           LG     1.5804    200.5          +0.24      0.08
500           LG     1.8554    501.1          +0.23      0.08
700           LG     2.0387    701.6          +0.23      0.08
900           LG     2.2220    902            +0.22      0.07
1000          LG     2.3137    1002           +0.22      0.07
============  =====  ========  =============  =========  ==========

The worst reading uses 0.27 of its allowance. Unclamped low-gain pulses (8 to 12 MIP) read 0.82 % high because the clamp lowers the HG input resistance, so the split of a clamped pulse, on which the range ratio is defined, gives the low-gain channel less charge than that of an unclamped one. The linearity bench on the transistors at tt (``signoff sim build/model/pha.toml linearity --corner tt``, hold 2.72 us after the charge) shows the same shape:

.. list-table:: Low-gain reading errors, model and schematic, tt
   :header-rows: 1

   * - charge (MIP)
     - 12
     - 20
     - 50
     - 100
     - 1000
   * - model, %
     - +0.82
     - +0.49
     - +0.32
     - +0.27
     - +0.22
   * - transistors (lg_error_*_pct), %
     - +0.51
     - +0.44
     - +0.28
     - +0.29
     - +0.14

The default RIN_H_CLAMP therefore overstates the step of the split at the clamp onset by about 0.3 % of the reading.

Range threshold
~~~~~~~~~~~~~~~

``make model-threshold``: each charge is taken three times, in automatic range and in both manual ranges. The comparator switches to low gain between 7.75 and 8.0 MIP (vth 2.12 V), and both ranges read within 0.82 % on either side.

============  ===========  =====  ==========  ==========  ============  ============  ============
charge (MIP)  held HG (V)  range  HG reading  LG reading  HG error (%)  LG error (%)  auto reading
============  ===========  =====  ==========  ==========  ============  ============  ============
6.0           1.9442       HG     6           6.049       +0.00         +0.82         6
6.5           1.9891       HG     6.5         6.553       +0.00         +0.82         6.5
7.0           2.0339       HG     7           7.057       +0.00         +0.82         7
7.5           2.0787       HG     7.5         7.561       +0.00         +0.82         7.5
7.75          2.1011       HG     7.75        7.813       +0.00         +0.82         7.75
8.0           2.1235       LG     8           8.065       +0.00         +0.82         8.065
8.25          2.1459       LG     8.25        8.317       +0.00         +0.82         8.317
8.5           2.1683       LG     8.5         8.569       +0.00         +0.82         8.569
9.0           2.2132       LG     9           9.073       +0.00         +0.82         9.073
9.5           2.2580       LG     9.5         9.578       +0.00         +0.82         9.578
10.0          2.3028       LG     10          10.08       +0.00         +0.82         10.08
============  ===========  =====  ==========  ==========  ============  ============  ============

.. image:: model_threshold.png

Pulse rate
~~~~~~~~~~

``make model-rate``: 1000 MIP, then 1 MIP after the interval given (between the two charges). With the product's count the second trig is ignored until 2400 clk periods have passed since the first trig fell, which is 79.5 us after the first charge here. The second run builds the sequencer with a count of 16 to show the model's own recovery, which is the pad's tail alone.

=============  =========================  ===========  =======================  ===========
interval (us)  reading, count 2400 (MIP)  error (MIP)  reading, count 16 (MIP)  error (MIP)
=============  =========================  ===========  =======================  ===========
6              ignored                                 270.0338                 +269.0338
8              ignored                                 141.6709                 +140.6709
10             ignored                                 73.3774                  +72.3774
15             ignored                                 14.4301                  +13.4301
20             ignored                                 3.3543                   +2.3543
40             ignored                                 1.0030                   +0.0030
60             ignored                                 1.0000                   +0.0000
79             ignored                                 1.0000                   +0.0000
80             1.0000                     +0.0000      1.0000                   +0.0000
120            1.0000                     +0.0000      1.0000                   +0.0000
=============  =========================  ===========  =======================  ===========

The model holds no slow recovery of the clamp or of the saturated gain stage, so it shows how the count gates the readings but not how the transistors recover. The recovery at the count is a transistor figure of the recovery bench.
