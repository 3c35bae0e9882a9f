Recovery count
==============

After a large charge the pad recovers with the input time constant, and the clamp, the low-gain amplifier and the saturated gain stage recover with it, so a small pulse that follows too soon reads high. The sequencer therefore ignores trig, and never asserts valid, until ``RECOVERY`` clk periods have passed since the last trig edge. Every synchronised trig edge restarts the count, whether its trig is accepted or ignored, because an ignored trig may carry a large charge, and reset loads the whole count, so the first trig after reset is ignored until the count has run. clk must run through the count. It may stop once the count has run.

.. list-table:: Sequencer parameters
   :header-rows: 1

   * - parameter
     - value
     - meaning
   * - ``RECOVERY``
     - 1920
     - clk periods (60 us at 32 MHz) between the last trig edge and the next trig that is accepted
   * - bench build
     - 4
     - count of ``build/rtl/pha_seq_bench.vvp`` (``BENCH_RECOVERY`` in benches/stimulus.py), used by the chain, range_ratio and supply benches

An ignored trig may be short, so the count is set against the time from the large charge itself, not from the fall of its trig.

Measured recovery
-----------------

The 1 MIP reading was taken at several delays after a 1000 MIP charge at slow_cold, where the input time constant is longest. The run is

::

    make recovery-sweep RECOVERY_DELAYS=40,45,50,60

which runs ``signoff sim signoff/pha.toml recovery_sweep --corner slow_cold --at delay_us=40,45,50,60 -j 2`` on the schematic. The bench (benches/recovery_sweep.sp) uses the bench build of the sequencer, takes the baseline and the 1 MIP high-gain gain before the large charge, and scales the reading as the chain bench does. Each run took 91 to 94 s of analysis time. The delay is from charge to charge and is 0.02 us shorter than delay_us, because the 1 MIP charge sits at another clk phase.

.. list-table:: 1 MIP after 1000 MIP, slow_cold
   :header-rows: 1

   * - delay (us)
     - 1 MIP reads (MIP)
     - error (MIP)
   * - 40
     - 1.204
     - 0.204
   * - 45
     - 1.064
     - 0.064
   * - 50
     - 1.021
     - 0.021
   * - 60
     - 1.004
     - 0.004

The error falls under 0.1 MIP near 43 us. The count of 1920 periods (60 us) leaves 17 us of margin, where the error is 0.004 MIP. No shorter count after a high-gain event is used.

Recovery bench
--------------

benches/recovery.sp runs pha_top with the product's count and clk running from reset to the end. After the count that reset loads, it takes a 1 MIP calibration charge in manual high gain, then, one count later, 1000 MIP, then an early trig 3 us after the 1000 MIP trig fell, while the channel is still in overload, held for 1 us and carrying another 1000 MIP, which must be ignored, then 1 MIP eight periods after the count has run out from the early trig's fall. It prints the number of valid rises that the early trig caused (row recovery_ignored, at most 0) and the error of the 1 MIP reading (row recovery_error, at most 0.1 MIP), at every corner.

The high-gain baseline is not an acquisition of its own, which would cost another whole count of clk: the deck reads aout in track mode, with sel on high gain since reset, over the 280 ns before the calibration charge. That level lacks the hold pedestal, which then sits in the 1 MIP gain as a scale error of the pedestal over about 90 mV. At tt the track level read 1.4044 V, and the baseline acquisition of the earlier version of the bench 1.40447 V, so the scale error is about 0.1 % of a figure that is itself far under its limit.

Through this bench clk has edges of 14.6 ns with 1 ns flats rather than the 1 ns edges of the other benches, because ngspice restarts at a tenth of its step at every corner of a source and the run holds about 6,400 periods. With 1 ns edges a period cost about 33 time points, and with these edges about 23.

Run at tt with ``signoff sim signoff/pha.toml recovery --corner tt`` on this version: 156,150 time points and 722 s of analysis time, alone on the machine; the early trig raised valid no time and the 1 MIP read 1.49433 V, the same as the calibration to the readings' six digits (below 0.0001 MIP). In the clean-clone CI run of commit 59696e9, eight runs at once, the early trig raised valid no time at any corner, the 1 MIP read errors of 0.0000, 0.0028 and 0.0014 MIP at tt, slow_cold and fast_hot, and the runs took 702 to 714 s of analysis time. The earlier version, with a baseline acquisition and the early trig 20 us after the 1000 MIP one, took 207,000 time points (837 s) at tt and read an error of 0.0010 MIP.

Other clock waveforms were tried on the same deck cut to 20 us of idle clock at tt (run by hand with ngspice on a copy of the recovery run's deck, not committed): this clock cost 15,007 time points and 58.6 s; 1 ns edges 21,478 and 82.0 s; 7.8 and 3 ns edges with longer flats about 19,300 and 74 s; a triangle 20,220 and 107 s; a sine source 12,488 points but 60.7 s, and behavioural sine and triangle sources 12,766 to 15,672 points and 61 to 73 s, limited by the truncation error of the 30 fF on the clk pin; KLU, trapezoidal integration and xtrtol of 7 changed nothing. With clk stopped the same 20 us cost 1,026 points and 6.4 s, and with clk running but disconnected from the sequencer 48.6 s, so about a sixth of the clock's cost is the co-simulation's own work at each edge.

The chain, range_ratio and supply benches space their trigs by 7 to 26 us and stop clk between acquisitions, which the product's count would not allow, so they take the bench build of the sequencer. benches/stimulus.py checks that clk runs through that build's count before every trig. Their charges before the last are at most 50 MIP. The chain bench's clk has 14.6 ns edges, which brought its run at tt from 180 to 141 s of analysis time.
