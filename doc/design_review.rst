Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second reading of the plan added S1 to S3, and simulation of the first cut added C1 to C3. A review of the first cut and of the revised plan added R11 to R32. Each case is kept here with its severity, the fix or the reason for none, and the test or run that covers it.

Figures in R1 to C3 are on the schematic from the sign-off run of the first cut (commit c04a12f), and some were superseded by the redesign that R11 to R32 record. Figures in R11 to R32 are on the schematic from ``signoff run signoff/pha.toml`` of this revision, and on the extracted core from ``signoff run signoff/pha_hgcore.toml``, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, and figure
   * - R1
     - With two rhigh-tracking poles the 2.90 us design peaks at 4.42 us at slow_cold and 1.80 us at fast_hot. No Rf x Cf brings the spread under 2.45 to 1, against a 2.33 to 1 window.
     - fatal to peaking
     - Rf x Cf is 1.40 us in both charge amplifiers and an rppd pole of 0.70 us sits in both pha_hold cells. The pole also follows cmim (C_H), so it moves 1.20x and 0.82x rather than the 1.09x and 0.91x of rppd alone.
     - peaking bench at the three corners: 2.89, 4.12 and 1.97 us. The extracted core is not drawn yet (pending ``layout_pha_hgcore``).
   * - R2
     - Input resistance with 12 mS is 90 ohm at tt once C_L is counted, and 134 ohm at slow_cold with a constant-gm bias.
     - serious
     - Complementary current-reuse input (gm_n + gm_p from one 640 uA tail), a threshold-referenced bias that holds weak-inversion gm within -4 % and +8 % over the corners, 67 pF of cmim at vgh, and 67 pF at vcm so that the input pair's source swing cannot move vcm.
     - impedance bench at the three corners, row zin_hg: 83.7, 89.7 and 75.3 ohm. slow_cold misses 86 ohm and is pending.
   * - R3
     - Clamp at ff, 85 C, 3.0 V and 1000 MIP needs outh at +0.8 V or more and vgh leaves its window.
     - serious
     - Shunt PMOS from vdd into vgh, driven by a degenerated pair that compares 17/21 of outh with vcm, so the onset is set by a resistor ratio. Static outh stays near +0.35 V up to 350 uA.
     - clamp bench at the three corners: settled vgh within 0.16 mV at 1000 MIP. The 3.0 V case at fast_hot was run once outside CI on the core alone (17.7 mV mean, 0.18 mV settled). The peak deviation in the first 100 ns is 180 to 250 mV, which misses the specification's 10 mV (row vgh_clamp_peak, pending).
   * - R4
     - At 50 MIP each mV of vgh sag reads as 0.65 MIP in low gain.
     - serious
     - Mean vgh excursion over 3 us under 1 mV at 50 MIP and under 10 mV at 900 MIP.
     - chain bench prints both at every corner: 50 MIP 0.17 to 0.22 mV, 900 MIP 8.1 to 14.3 mV. 900 MIP misses 10 mV at tt and slow_cold (row vgh_mean_900, pending), which is the main part of its +1.3 % reading.
   * - R5
     - The split changes by 1 to 1.5 % when the clamp turns on, so a ratio calibrated unclamped reads every low-gain pulse low.
     - serious
     - Range ratio from a clamped 100 MIP pulse in manual low gain (``make range-ratio``, benches/range_ratio.json), Rf x Cf of both charge amplifiers from the same units.
     - linearity bench prints the low-gain gain at 12 and 30 MIP: the step is -0.22 % at tt, +0.35 % at slow_cold and -0.77 % at fast_hot.
   * - R6
     - A 4 MHz clock and an asynchronous charge move the hold by up to 250 ns.
     - serious
     - 32 MHz clock, hold at count 86, trig through two flip-flops, and the chain bench puts its eight charges at eight phases of clk (steps of 3/8 of a period).
     - chain bench at every corner and sample (rows accuracy and range_select). The pha_lsup case at ss, -40 C, vdd 3.6 V and vdd_dig 1.08 V has no committed bench, so its figure is not quoted.
   * - R7
     - 1200 clock periods with 1 ns edges would cost 70 to 150 s before solves, against 150 s with eight runs at once.
     - serious
     - clk runs in bursts around each acquisition, the sequencer keeps its state while clk is stopped, the logic reads its pins directly, and xtrtol=5 keeps ngspice from dropping trtol to 1 for the XSPICE devices.
     - chain run time: nine runs at slow_cold, eight at once on 8 cores, took 118.6 s (nominal) and 136 to 158 s (samples) of analysis time each, with about 35,500 accepted time points and 98,500 iterations. One sample is over 150 s. The whole sign-off run took 9.5 minutes in CI.
   * - R8
     - Noise at fast_hot: the floor is 3.64 fC, and the gain stage and VCMG add about 1 fC, so 4.0 fC is not reached there.
     - minor
     - Budget redone at fast_hot, ENC referred to the peak.
     - noise bench at the three corners, with each device's share printed: 3.74, 3.26 and 4.23 fC. The stretch 4.0 fC is missed at fast_hot, where the hgcore tail bias mirror (xmb1, xmb2) adds 14 % of the noise power and the ten R_H units 61 %.
   * - R9
     - An ADC kick settled to 0.1 % lets the ADC read 2.3 mV off, more than the 1 mV droop limit.
     - minor
     - pha_buf settles the kick within the 1 us window. Its settling figure came from a unit bench that is not committed, so it is not quoted.
     - droop bench at 85 C at every corner (3.0 V at slow_cold, 3.6 V at fast_hot), reading aout at the end of two windows 20 us apart: at most 0.017 mV.
   * - R10
     - VCM from a vdd divider is 1.27 V at 3.0 V.
     - minor
     - VCM from the bias current through rhigh and a diode, filtered by 10 MOhm and 34 pF.
     - Every bench prints vcm before it measures (1.401, 1.420 and 1.416 V at the three corners) and stops outside 1.30 to 1.50 V. The supply dependence and the mismatch of vcm came from a unit bench that is not committed, and the DC sweep of pha_th at slow_cold over 8 samples was not run.
   * - S1
     - No recovery time between acquisitions: a 1 MIP pulse a few us after a 900 MIP one reads 0.4 to 0.8 MIP wrong with valid asserted.
     - serious
     - Not built. By hand the input needs 10.4 time constants after 900 MIP (30 us at tt, 44 us at slow_cold) before a 1 MIP reading is within 0.1 MIP. A recovery count in the sequencer needs clk to run through it, which the chain bench's clock bursts do not give.
     - pending ``recovery``. The chain bench spaces its charges by 26 us and puts 900 MIP last.
   * - S2
     - The input resistance is 1/gm + Rf/A0, not Rf/A0, and neither it nor the clamp's 10 mV has a bench.
     - serious
     - gm of at least 15 mS was designed for (14.8 mS at tt). Project rows zin_hg (10 Hz to 100 kHz), vgh_clamp_peak and vgh_clamp_settled (1000 MIP, full clamp current) at every corner.
     - impedance and clamp benches, as R2 and R3.
   * - S3
     - valid rises on the edge that switches the output mux, so an ADC converting on valid reads the old range.
     - serious
     - valid rises at count 127, 32 clocks (1 us) after sel, and the chain bench opens its ADC window on the rise of valid.
     - chain bench: every reading is taken 1 us after valid rises, with the ADC's 10 pF reset to 0 V before it.
   * - C1
     - The low-gain charge amplifier drove the 68 kOhm hold resistor directly. Its open-loop gain fell to about 40 dB in the signal band, its charge gain depended on the corner by 6 %, and 900 MIP read 6.4 % high at fast_hot.
     - serious
     - A pha_buf copy inside pha_csa_lg drives outl, outside the charge loop (88 uA more at tt).
     - chain bench at fast_hot: error_ratio 2.13 before, 0.44 after.
   * - C2
     - The vcm node moved with the input pair's sources through 23 pF of gate capacitance, and the input resistance rose from 74 ohm at 10 Hz to 97 ohm at 100 kHz.
     - serious
     - 67 pF of cmim on vcm inside pha_hgcore.
     - impedance bench, as R2 (97 ohm before at tt).
   * - C3
     - The operating point failed at slow_cold, and later at tt, because the comparator's latch tail floats while strobe is low. The run then started from a wrong state with no error.
     - serious for every bench
     - ``.options rshunt=1e13`` in the benches (10 Tohm from every node, 0.14 pA at 1.4 V).
     - every bench; a wrong start shows as a non-positive gain, which the post-processing rejects.
