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

benches/recovery.sp runs pha_top with the product's count and clk running from reset to the end. Its schedule is written by benches/stimulus.py (``RECOVERY_SCHEDULE``), which reads the count from rtl/pha_seq.sv, and is committed as benches/recovery_stim.inc and benches/recovery_schedule.json. Every accepted trig comes at least 1928 periods (the count and a margin of 8) after the last trig edge. The early trig comes 3 us after the 1000 MIP trig fell, while the channel is still in overload, and is held for 5 us, which is longer than the 4.03 us (129 periods) that a taken trig needs to raise valid. The 1 MIP trig that follows it comes at least 1928 periods after the 1000 MIP trig fell, so it is past the count from that fall but about 248 periods inside the count that the early trig's fall restarted. A sequencer whose count an ignored trig does not restart takes it, and a correct one ignores it. A second early trig with 1000 MIP follows it 3 us after its fall and is held for 5 us as well, so that the 1 MIP reading, at least 1928 periods after that trig fell, comes one count after a 1000 MIP charge, as the count is set for.

.. list-table:: Recovery schedule, times from the start of the run (reset is released at 0.5 us)
   :header-rows: 1

   * - acquisition
     - charge (MIP)
     - mode
     - trig rises (us)
     - trig falls (us)
     - expected
   * - cal_1
     - 1
     - manual, high gain
     - 60.762
     - 65.993
     - taken, 1 MIP calibration
   * - p1000
     - 1000
     - auto
     - 126.274
     - 131.505
     - taken, low gain
   * - early
     - 1000
     - auto
     - 134.535
     - 139.535
     - ignored, 3 us after the previous fall
   * - between
     - 1
     - auto
     - 191.778
     - 196.778
     - ignored, 60.27 us after p1000 fell and 52.24 us after early fell
   * - late
     - 1000
     - auto
     - 199.821
     - 204.821
     - ignored, 3.04 us after between fell
   * - p1
     - 1
     - auto
     - 265.078
     - 270.310
     - taken, 60.26 us after late fell

The run ends at 270.70 us, about 8,650 clk periods. Each charge sits 12 ns before its trig, at a clk phase of 0, 3/8, 6/8, 4/8, 7/8 and 1/8 of a period in turn, so that p1 keeps the phase that it had against cal_1 in the earlier version. The 1 MIP trig between the counts lengthens the run by one count and its 5 us, which is the least that the product's count allows, and the late trig by another 8 us. The early trig's time does not set the length, because the next trig is placed from the 1000 MIP trig's fall.

.. list-table:: Rows of the recovery bench, at every corner
   :header-rows: 1

   * - row
     - figure
     - limit
     - what it counts
   * - recovery_ignored
     - early_valid_rises
     - at most 0 rises
     - valid rises from the rise of each ignored trig (early, between, late) to the next charge, summed
   * - recovery_error
     - recovery_error_mip
     - at most 0.1 MIP
     - error of the p1 reading against the cal_1 gain, with the track-mode baseline

The deck counts the valid rises after each ignored trig and writes them to ignored.txt, with -1 where it could not read valid. benches/readings.py fails the run when a line is missing, doubled or -1, and prints each count (valid_rises_early, valid_rises_between, valid_rises_late) and their sum. The readings of the three taken acquisitions go to readings.txt in the chain bench's format.

The high-gain baseline is not an acquisition of its own, which would cost another whole count of clk: the deck reads aout in track mode, with sel on high gain since reset, over the 280 ns before the calibration charge. That level lacks the hold pedestal, which then sits in the 1 MIP gain as a scale error of the pedestal over about 90 mV. At tt the track level read 1.4044 V, and the baseline acquisition of an earlier version of the bench 1.40447 V, so the scale error is about 0.1 % of a figure that is itself far under its limit.

Through this bench clk has edges of 14.6 ns with 1 ns flats rather than the 1 ns edges of the other benches, because ngspice restarts at a tenth of its step at every corner of a source and the run holds about 8,650 periods. With 1 ns edges a period cost about 33 time points, and with these edges about 23.

Other clock waveforms were tried on the same deck cut to 20 us of idle clock at tt (run by hand with ngspice on a copy of the recovery run's deck, not committed): this clock cost 15,007 time points and 58.6 s; 1 ns edges 21,478 and 82.0 s; 7.8 and 3 ns edges with longer flats about 19,300 and 74 s; a triangle 20,220 and 107 s; a sine source 12,488 points but 60.7 s, and behavioural sine and triangle sources 12,766 to 15,672 points and 61 to 73 s, limited by the truncation error of the 30 fF on the clk pin; KLU, trapezoidal integration and xtrtol of 7 changed nothing. With clk stopped the same 20 us cost 1,026 points and 6.4 s, and with clk running but disconnected from the sequencer 48.6 s, so about a sixth of the clock's cost is the co-simulation's own work at each edge.

The chain, range_ratio and supply benches space their trigs by 7 to 26 us and stop clk between acquisitions, which the product's count would not allow, so they take the bench build of the sequencer. benches/stimulus.py checks that clk runs through that build's count before every trig. Their charges before the last are at most 50 MIP. The chain bench's clk has 14.6 ns edges, which brought its run at tt from 180 to 141 s of analysis time.

Recorded runs
-------------

The product RTL with this schedule was run at tt with ``signoff sim signoff/pha.toml recovery --corner tt --out build/sim/recovery_tt`` beside one other simulation: no valid rise after any of the three ignored trigs (recovery_ignored met, 0), a high-gain gain of 91.01 mV per MIP, p1 read 1.00033 MIP (recovery_error 0.00033 MIP, met), 211,375 time points and 1046 s of analysis time. Its runs at every corner are those of the clean-clone CI run named in the README.

The planted cases below, and the slow_cold and fast_hot runs after them, were run on the schedule before the late trig was added (commit d1b4031), in which p1 followed the trig between the counts by one count.

Each case was run at tt with

::

    signoff sim signoff/pha.toml recovery --corner tt --out build/sim/NAME

in the folder named below, two runs at once on a machine shared with other work, with the bench of commit d1b4031 (its deck, stimulus and post-processing). A planted case is a patch in tests/faults/ applied with ``patch -p1`` to a copy of the project (``cp -a``, then ``make rtl``), because the recovery bench is too long to rerun at every corner as a fault of signoff/pha.toml.

.. list-table:: Recovery bench at tt, schedule of commit d1b4031
   :header-rows: 1

   * - case
     - folder, NAME
     - valid rises (early, between)
     - recovery_ignored
     - p1 reads (MIP)
     - recovery_error (MIP)
     - time points
     - analysis time (s)
   * - product RTL
     - the project, recovery_tt
     - 0, 0
     - met, 0
     - 0.99989
     - 0.00011, met
     - 204,440
     - 1116
   * - seq_recovery_nogate.patch
     - copy, nogate
     - 1, 1
     - missed, 2
     - 0.99989
     - 0.00011, met
     - 205,488
     - 1159
   * - seq_recovery_restart.patch
     - copy, restart
     - 0, 1
     - missed, 1
     - 0.99989
     - 0.00011, met
     - 204,920
     - 1022

In the product run the high-gain gain read 91.01 mV per MIP, the track level 1.40521 V, and p1 1.49621 V against 1.49622 V for cal_1. seq_recovery_nogate.patch removes the recovery gating, so every rising trig in idle is taken. seq_recovery_restart.patch, the fault of the logic bench, restarts the count only on trig edges seen during an acquisition, so the ignored early trig leaves the count from the 1000 MIP trig's fall running and the 1 MIP trig between the counts is taken.

The product RTL was also run once at slow_cold with ``signoff sim signoff/pha.toml recovery --corner slow_cold --out build/sim/recovery_slow_cold``, beside the restart case: no valid rise after either ignored trig (recovery_ignored met, 0), a high-gain gain of 79.25 mV per MIP, p1 read 0.99975 MIP (recovery_error 0.00025 MIP, met), 204,209 time points and 1028 s of analysis time. At fast_hot, run afterwards as the only recovery run with ``--corner fast_hot --out build/sim/recovery_fast_hot``, there was again no valid rise after either ignored trig, the high-gain gain read 80.13 mV per MIP and p1 1.0016 MIP (recovery_error 0.0016 MIP, met), with 204,205 time points and 1008 s of analysis time.

The version before this schedule held the early trig for 1 us, less than the 4 us a taken trig needs to raise valid, so recovery_ignored could not fail: a sequencer with no recovery gating gave no valid rise. It had no trig between the counts, ran to 201.4 us, and took 156,150 time points and 722 s of analysis time at tt alone on the machine. In the clean-clone CI run of commit 59696e9 its runs took 702 to 714 s. The schedule of commit d1b4031 held 1.30 times the simulated time and 1.31 times the time points, and the present one, with the late trig, 1.34 times the simulated time and 1.35 times the time points of that version.

Logic bench
-----------

verif/pha_seq_tb.sv holds the product's count (``RECOVERY = 1920``) and places its scenarios with it. It counts a failure when the sequencer's own ``RECOVERY`` differs, and the scenarios around the count fail as well. The bench runs the RTL with its own default count, because model/pha_top_model.sv passes a count to pha_seq only when a bench asks for one (a ``RECOVERY`` above 0, as the model bench's 16). The fault seq_recovery_count (tests/faults/seq_recovery_count.patch, 400 periods) is listed in signoff/pha.toml against logic_bench.

Both recovery faults were applied to copies of the project and run with ``SIGNOFF_DIR=build/logic_run bash verif/logic.sh``. With seq_recovery_count the bench printed ``failures = 18``: the count check (400, not 1920), then hold, strobe, range and valid of the trig inside the count loaded by reset, of the trig ignored half way through the count, of the trig past the count from the acquisition, and of the trig one clk period inside the count. ``signoff sim signoff/pha.toml logic`` on that copy printed logic_bench missed with 18 checks. With seq_recovery_restart the bench printed ``failures = 4``, all in the scenario of the trig past the count from the acquisition and inside it from the ignored trig. The product RTL gave ``failures = 0`` and ``reset_unknowns = 0``.

Generated stimulus
------------------

tests/test_stimulus.py runs benches/stimulus.py into a temporary folder and compares every file it writes with the committed one, and fails on a committed stimulus file that the generator no longer writes. Because the generator reads the count from rtl/pha_seq.sv, a changed count leaves the recovery files stale and the test fails: on a copy with the count set to 400 it named recovery_schedule.json and recovery_stim.inc, and on a copy with the previous recovery_stim.inc it named that file.
