pha: dual-range pulse-height front end
======================================

pha takes the anode charge of a photomultiplier on one pad, from 0.1 to 1000 MIP (0.064 to 640 pC at 0.64 pC per MIP), and hands a microcontroller one held voltage per event together with the range it was taken in. It is built on IHP SG13G2 with sg13_hv MOS, rhigh, rppd and cap_cmim, runs from 3.3 V with a 1.2 V logic supply, and needs no trim: every offset is taken out by the microcontroller with the zero-charge baseline of each range.

The charge lands on an external 680 pF capacitor and is split by a matched array of 43 kOhm rhigh units into two virtual grounds, 100/101 into the high-gain (HG) charge amplifier and 1/101 into the low-gain (LG) one. Above the HG full scale of 10 MIP an overload clamp, driven from the HG amplifier's output, carries the overflow into the HG virtual ground, so the split holds for every pulse. Both channels shape to a peak near 2.9 us and are held on a count of the sequencer's clock. A latched comparator picks the range from the held HG voltage, and a mux puts the chosen channel on aout.

Block diagram
-------------

::

    pad ─┬─ R_H 4.3k ─ VGH ─ pha_hgcore (CSA, clamp, Cf/Rf) ─ pha_gain x3.9 ─ pha_th ─┐
   680p  └─ R_L 430k ─ VGL ─ pha_csa_lg (CSA, Cf/Rf, buffer) ─────────────── pha_th ─┤
                                                 held HG ─ pha_cmp ─ range ─ pha_mux ─ aout ─ ADC
    pha_bias ─ currents to every block        pha_vref ─ VCM (quiet), VCMG (buffered)
    pha_seq (1.2 V) ─ pha_lsup ─ hold, strobe, sel        pha_cmp ─ pha_lsdn ─ pha_seq

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - level
     - use
   * - pad
     - analog in
     - 1.40 V quiescent, down to 0.46 V at 1000 MIP
     - anode node, with the external 680 pF to ground
   * - aout
     - analog out
     - baseline near 1.40 V, up to about 2.3 V at full scale
     - held output of the selected range, for an ADC with a 10 pF sampling load through 1 kOhm
   * - vth
     - analog in
     - b_HG + 8 G_HG, 2.13 V at typical
     - range threshold, from the microcontroller: 80 % of the HG full scale above the HG baseline, from the baseline b_HG and the gain per MIP G_HG taken at the operating point (Calibration and arithmetic)
   * - clk
     - 1.2 V in
     - 32 MHz
     - sequencer clock
   * - rst_n
     - 1.2 V in
     - low active
     - sequencer reset, asynchronous
   * - trig
     - 1.2 V in
     - high during an acquisition
     - starts the count; its fall releases the hold
   * - manual, man_range
     - 1.2 V in
     -
     - manual range, for baselines and calibration
   * - range
     - 1.2 V out
     - 1 = low gain on aout
     - range of the reading
   * - valid
     - 1.2 V out
     -
     - aout is held and settled
   * - vdd, vdd_dig, vss
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V
     -

Operation
---------

The microcontroller raises trig within a few tens of nanoseconds of the charge. trig passes two synchronising flip-flops, and the count includes them. It is also sampled on the falling clk edge, and when that edge saw it first the hold is taken half a period early, so the hold instant spreads over half a clk period against an asynchronous charge.

.. list-table::
   :header-rows: 1

   * - clk count after trig
     - action
   * - 0
     - trig seen, both track-and-holds track
   * - 86
     - hold (2.69 us), or half a period earlier
   * - 94
     - strobe the comparator
   * - 95
     - latch the range (auto, or man_range in manual mode) and drive sel
   * - 127
     - assert valid, 1 us after sel, so that aout has settled into the ADC load
   * - trig low
     - clear valid, release the hold, start the recovery count

The microcontroller starts its conversion on the rise of valid and lowers trig once it has sampled aout.

Recovery and clock
~~~~~~~~~~~~~~~~~~

After a large charge the pad recovers with the input time constant (about 2.9 us at tt, longer at slow_cold), and the clamp and the saturated gain stage recover with it, so a small pulse that follows too soon reads high. The sequencer therefore ignores trig, and never asserts valid, until RECOVERY = 1920 clk periods (60 us at 32 MHz) have passed since the last trig edge. Every trig edge restarts the count, whether its trig was accepted or ignored, because an ignored trig may carry a large charge, and reset loads the whole count, so the first trig after reset is ignored until the count has run. The count was set at slow_cold, where 1 MIP read 0.1 MIP high about 43 us after 1000 MIP and 0.004 MIP high at 60 us (doc/recovery.rst).

clk must run at 32 MHz from the first trig until valid and through the recovery count after the last trig edge. It may stop in idle once the count has run. The microcontroller cannot tell an ignored trig from a lost one by the pins alone: valid simply does not rise, so an acquisition whose valid has not risen about 4.1 us after trig (127 clk periods and the synchroniser) is to be counted as lost.

Calibration and arithmetic
--------------------------

Every reading is a difference from the zero-charge baseline of its range. In manual mode (manual high) the sequencer takes the range from man_range, so an acquisition with no charge gives the HG baseline with man_range low and the LG baseline with man_range high. The baselines move with temperature and supply (1.364 to 1.424 V for HG over the three corners), so they are taken at the operating point, for example between spills or every few seconds. They are taken only once pha_vref's fast-start switch has opened, 3 to 4 ms after power-up: until then the switch joins vcm to its level ahead of the filter, vcm moves again when it opens, and 1 mV of LG baseline is about 1 MIP.

The HG gain per MIP, G_HG in V per MIP, is taken at the operating point from a known charge, in the field from the MIP peak of the tile's spectrum read in HG. The range ratio R is a design constant, the HG gain over the LG gain, measured at typical and committed in benches/range_ratio.json: R = 97.24. It holds within 0.29 % over the corners. With b_HG and b_LG the baselines, a reading v in range r gives

::

    charge in MIP = (v - b_HG) / G_HG             when range = 0
    charge in MIP = (v - b_LG) * R / G_HG         when range = 1

The range threshold comes from the same figures: the microcontroller sets vth to b_HG + 8 G_HG, 80 % of the HG full scale of 10 MIP above the HG baseline, from the baseline and gain taken at the operating point, and sets it again whenever it takes them. At typical that is 1.403 V + 8 x 90.80 mV = 2.13 V (range_ratio bench, clean-clone CI run of commit fdc8457). The benches hold vth at 2.12 V at every corner.

Within the specification's accuracy these two lines are all the arithmetic: the whole circuit's readings of 0.1, 1, 5, 50 and 900 MIP, scaled this way, lie within 0.30 of their allowed error (3 % or 0.1 MIP, whichever is larger) at every corner and mismatch sample in the clean-clone CI run of commit fdc8457.

Electrical characteristics
--------------------------

Min and max are the extremes over the three sign-off corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). Each figure names its bench in the clean-clone CI run of commit fdc8457 (signoff/pha.toml unless another configuration is named) and whether it comes from the model or the circuit. Extracted blocks means the merged extractions of the drawn HG core and LG amplifier, with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 16 8 8 8 8 22

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - bench, source
   * - supply voltage, vdd
     -
     - 3.0
     - 3.3
     - 3.6
     - V
     - design range
   * - logic supply, vdd_dig
     -
     - 1.08
     - 1.2
     - 1.32
     - V
     - design range
   * - supply current from vdd
     - over one 1 MIP acquisition
     -
     - 1.430
     - 1.5 (limit)
     - mA
     - supply, extracted blocks, tt only
   * - quiescent current of every block
     - each on its own meter
     -
     - 1424
     -
     - uA
     - supply_blocks, extracted blocks, tt only
   * - charge drawn from vdd by a 1000 MIP event
     -
     -
     - 1404
     -
     - pC
     - supply, extracted blocks, tt only
   * - HG gain at aout
     - 1 MIP, manual HG
     - 78.91
     - 90.80
     - 90.80
     - mV/MIP
     - range_ratio, extracted blocks
   * - LG gain at aout
     - 100 MIP, manual LG
     - 0.809
     - 0.934
     - 0.934
     - mV/MIP
     - range_ratio, extracted blocks
   * - range ratio against the typical 97.24
     -
     - 0.011
     - 0.011
     - 0.287
     - %
     - range_ratio, extracted blocks
   * - range ratio mismatch, sigma over mean
     - 8 samples at tt
     -
     - 0.230
     -
     - %
     - mismatch, extracted blocks
   * - HG baseline at aout
     - no charge
     - 1.364
     - 1.403
     - 1.424
     - V
     - range_ratio, extracted blocks
   * - LG baseline at aout
     - no charge
     - 1.318
     - 1.350
     - 1.354
     - V
     - range_ratio, extracted blocks
   * - HG INL
     - 0.1 to 10 MIP
     - 0.014
     - 0.014
     - 0.023
     - % FS
     - linearity, extracted blocks
   * - HG INL at ff, -40 C
     - 0.1 to 10 MIP, bcs passives, 3.6 V
     -
     -
     - 0.023
     - % FS
     - linearity (row inl_hg_fast_cold), extracted blocks
   * - LG INL
     - 10 to 1000 MIP
     - 0.019
     - 0.019
     - 0.064
     - % FS
     - linearity, extracted blocks
   * - worst LG reading against the typical ratio
     - 12 to 1000 MIP
     - 0.36
     - 0.54
     - 1.12
     - %
     - linearity, extracted blocks
   * - reading error of 0.1, 1, 5, 50 and 900 MIP
     - 8 mismatch samples, of max(3 %, 0.1 MIP)
     - 0.22
     - 0.22
     - 0.30
     - of allowed
     - chain, extracted blocks with the sequencer RTL
   * - HG input noise
     - .noise estimate, referred to the held value
     - 4.39
     - 4.48
     - 5.74
     - fC rms
     - noise, extracted blocks
   * - peaking time at the HG hold capacitor
     - 5 MIP
     - 1.89
     - 2.79
     - 4.02
     - us
     - peaking, extracted blocks (also pha_hgcore.toml)
   * - input resistance at vgh
     - 10 Hz to 100 kHz
     - 68.3
     - 74.6
     - 82.7
     - ohm
     - impedance, extracted blocks
   * - vgh peak on a 1000 MIP edge
     - limit 10 mV
     - 5.06
     - 6.62
     - 9.02
     - mV
     - clamp, extracted blocks
   * - vgh 3 us after a 1000 MIP charge
     -
     - 0.071
     - 0.098
     - 0.146
     - mV
     - clamp, extracted blocks
   * - clamp current at the 9 MIP peak
     -
     - 0.000002
     - 0.003
     - 0.66
     - nA
     - clamp, extracted blocks
   * - clamp current at the 9 MIP peak at ff, -40 C
     - bcs passives, 3.6 V
     -
     -
     - 0.00002
     - nA
     - clamp (row clamp_leak_9mip_fast_cold), extracted blocks
   * - hold droop over 20 us
     - 85 C, ADC load
     - 0.005
     - 0.010
     - 0.019
     - mV
     - droop, extracted blocks
   * - start-up, every bias and vcm within 5 %
     - supply ramps of 1 us and 1 ms
     - 39.9
     - 56.9
     - 81.8
     - us
     - startup, extracted blocks
   * - phase margin, least of every loop
     - clamp off / clamp from 1 % of the 1000 MIP pad current to its edge
     - 67.2 / 58.7
     - 75.3 / 61.7
     -
     - deg
     - stability, extracted blocks; HG loop 111.4 to 111.9, LG loop 86.8 to 87.2
   * - recovery count
     - RTL parameter RECOVERY
     -
     - 1920
     -
     - clk periods
     - rtl/pha_seq.sv, doc/recovery.rst
   * - 1 MIP after 1000 MIP at the end of the count
     - readings resolve 0.0001 MIP
     - 0.0003
     - 0.0003
     - 0.0019
     - MIP error
     - recovery (pha_recovery.toml), extracted blocks with the sequencer RTL
   * - model against transistors
     - 1 MIP (HG FS) / 100 MIP (LG FS), signed
     - -0.089 / -0.150
     - -0.029 / -0.036
     - 0.063 / 0.145
     - % FS
     - model, model against the extracted blocks
   * - sequencer slack at 32 MHz, 5 % derate
     - setup / hold, slow and fast corners
     - 8.51 / 0.134
     -
     -
     - ns
     - flow, routed layout (OpenROAD)


Plots
-----

Every plot names its run. The INL and noise plots are drawn by ``make datasheet-plots`` (doc/plot_datasheet.py) from the clean-clone CI run of commit fdc8457, the waveforms by ``make chain-plot`` (doc/plot_chain.py) from a chain run at tt on the circuit and chain bench of commit 79f07eb, and the threshold plot by ``make model-threshold`` from the model at tt.

.. figure:: chain_tt.png

   Chain bench at tt on the schematic with the sequencer RTL (``make chain-plot``, commit 79f07eb): pad, virtual ground, both channels, the held outputs and the ADC capacitor, and the logic pins, over two baselines, a 1 MIP calibration and pulses of 0.1, 1, 5, 50 and 900 MIP. The spikes on the held outputs at the rise of valid are the ADC's 10 pF, reset to 0 V, taking its charge from the buffers; the one on the held LG output near 3 us of the 50 MIP acquisition is the mux turning to low gain.

.. figure:: pulse_tt.png

   Pulse shape at the hold capacitors (inside pha_th, ahead of the buffers) for 5 MIP in high gain and 50 MIP in low gain, from the same run: the shaper output, the hold capacitor following it through the rppd pole, the hold at count 86 (2.69 us) near the capacitor's peak, and valid at count 127. The kicks of the ADC and the mux seen on the buffered outputs are not visible on the capacitors at this scale.

.. figure:: model_threshold.png

   Readings of both ranges across the range threshold, from the model at tt (doc/model.rst).

.. figure:: inl.png

   INL of both channels at the held outputs at the three corners, extracted HG core and LG amplifier, linearity bench.

.. figure:: noise.png

   HG noise by corner, .noise estimate referred to the held value, extracted HG core, noise bench.

.. figure:: pha_hgcore_layout.png

   The drawn high-gain core (``make layout-plot``), 2032.7 x 436.8 um.

.. figure:: pha_csa_lg_layout.png

   The drawn low-gain charge amplifier (``make layout-lg-plot``), 365.4 x 213.4 um.
