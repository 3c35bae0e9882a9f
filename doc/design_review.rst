Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. A second reading of the plan added S1 to S3, and simulation of the first cut added C1 to C3. A review of the first cut and of the revised plan added R11 to R32, the work on the corners added R33 to R35, the run time of CI added R36, and a review of the built design, its layout and its extraction added T1 to T10, a review of the project's own checks and the second drawn block added T11 to T15, ff transistors at -40 C added T16, the clamp loop below its full current added T17, the range threshold away from typical added T18, and the reach of a diffusion to its tie added T19. Each case is kept here with its severity, the fix or the reason for none, and the test or run that covers it.

Figures in R1 to C3 are on the schematic from the sign-off run of the first cut (commit c04a12f), and some were superseded by the redesign that R11 to R32 record. Figures in R11 to R35 are on the schematic from ``signoff run signoff/pha.toml`` of this revision, and on the extracted core from ``signoff run signoff/pha_hgcore.toml``, unless another run is named. They are not rerun here: the figures of this revision's design are in the README, those in T1 to T10 are on the extracted core from the clean-clone CI run of commit 398a540, and those in T11 to T19 from the runs they name, unless another run is named.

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
     - noise bench at the three corners, with each device's share printed: 3.74, 3.26 and 4.23 fC. The stretch 4.0 fC is missed at fast_hot, where the hgcore tail bias mirror (xmb1, xmb2) adds 14 % of the noise power and the ten R_H units 61 %. These figures are referred to the peak, from the revision before R21; the held-value figures are under R21.
   * - R9
     - An ADC kick settled to 0.1 % lets the ADC read 2.3 mV off, more than the 1 mV droop limit.
     - minor
     - pha_buf settles the kick within the 1 us window. Its settling figure came from a unit bench that is not committed, so it is not quoted.
     - droop bench at 85 C at every corner (3.0 V at slow_cold, 3.6 V at fast_hot), reading aout at the end of two windows 20 us apart: at most 0.017 mV.
   * - R10
     - VCM from a vdd divider is 1.27 V at 3.0 V.
     - minor
     - VCM from the bias current through rhigh and a diode, filtered by 10 MOhm and 34 pF.
     - Every bench prints vcm before it measures (1.401, 1.420 and 1.416 V at the three corners) and stops outside 1.25 to 1.55 V. The supply dependence and the mismatch of vcm came from a unit bench that is not committed, and the DC sweep of pha_th at slow_cold over 8 samples was not run.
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
   * - R11
     - Input resistance 121 ohm with ff transistors, wcs passives, 85 C and 3.6 V, and 92.9 ohm at tt and 85 C, because the tail followed a threshold-over-rhigh reference. The bench also counted the R_H and pad path beside the amplifier.
     - serious
     - Every bias of the CSA from a constant-gm cell on rppd in pha_bias. The impedance bench subtracts the current in R_H, from the probed voltages and the corner's R_H, and reports the amplifier's own resistance.
     - impedance bench, row zin_hg: 73.5, 82.1 and 66.1 ohm at tt, slow_cold and fast_hot; 65.6 to 85.5 ohm at the crossings (doc/crossings.rst).
   * - R12
     - A 1000 MIP edge dipped vgh by 216 mV: the output branch sourced 65 uA against 211 uA, and the clamp gate travelled 0.7 V through a lag-lead.
     - serious
     - Class-AB source on outh (up to about 400 uA, 0.3 uA idle), a rectifying clamp driver with a derivative term, a shunt resting at vdd behind a 0.1 uA dead band, 342 pF of C_in behind 46 ohm of rppd.
     - clamp bench, row vgh_clamp_peak: 10.2, 7.7 and 16.9 mV against 10 mV, unmet after five recorded attempts (doc/failures.rst, signoff/pending). Settled vgh is within 0.08 mV and the mean over 3 us within 0.12 mV at 50 and 900 MIP.
   * - R13
     - At ff, 85 C, 3.0 V the output PMOS cascode left saturation at outh +0.36 V.
     - serious
     - The clamp now holds outh at +0.48 to +0.55 V at 300 uA, and the cascode bias devices were lengthened.
     - clamp current against outh from a DC sweep of the core alone (worker deck, not committed): 300 uA at +0.51, +0.55 and +0.48 V at the three corners and +0.508 V at ff, 85 C, 3.0 V, bcs. The clamp and stability benches at that crossing are in doc/crossings.rst.
   * - R14
     - The clamp leaked 30 nA at 10 MIP and 73 nA at +0.29 V at fast_hot.
     - moderate
     - The shunt gate rests at vdd until the driver pulls more than 0.1 uA. The plan's replica park at the 1 nA point leaked 29 nA at 9 MIP at 85 C through the mirror, so it was not kept.
     - clamp bench, row clamp_leak_9mip (1 nA): 0.003, 0.000002 and 0.63 nA.
   * - R15
     - The NMOS input had 19 mV of saturation margin at slow_cold.
     - moderate
     - Cascode gates set by moderate-inversion diodes above rhigh drops (46 and 27 kOhm), so the fold sits 0.45 V and d3 0.20 V above sn at every corner; the strongly inverted diodes before them left xmnc in triode at fast_hot.
     - operating-point deck of the core (not committed): at least 64 mV of vds - vdsat for xm3, xmc3 and xmnc at tt, slow_cold and fast_hot (xm3 at fast_hot the least). The ff, 85 C, 3.0 V crossing was not read for this revision.
   * - R16
     - HG 1 MIP gain sigma near 0.5 %: Rf_H one 1 um unit, the gain stage's 29/10 ratio, the R_H array.
     - serious
     - Rf_H from four 2.5 um units, split array units 3.5 um wide, gain-stage units 12/18 um with capacitors across the string in the resistor ratio.
     - mismatch bench and ``make mismatch-table`` (table below): core 0.106 %, gain stage 0.109 %, range ratio 0.136 %; accuracy row with 8 samples at every corner.
   * - R17
     - LG pulses read up to 2.3 % high at fast_hot at nominal.
     - serious
     - Rf_L from eight 1.4 um units, with under a third of the substrate capacitance of sixteen 2.5 um ones, the LG amplifier's reference filtered apart from vcm, and a lag at the gain stage's input that matches the two channels' delay; the linearity bench prints each LG reading's error against the typical ratio (row lg_ratio_error).
     - linearity bench, row lg_ratio_error (1.8 %): 0.54, 0.35 and 1.01 % (clean-clone CI run of commit 4d2c602).
   * - R18
     - The committed range ratio was stale and its two charges sat at different clk phases.
     - moderate
     - Both charges at one phase, constant regenerated by ``make range-ratio``, row range_ratio_fresh (0.05 %) at tt and range_ratio_corners (0.5 %) at every corner.
     - range_ratio bench: 0.0 % at tt; 0.24 % at slow_cold and 0.07 % at fast_hot. The terms were separated on a scratch deck (substrate capacitance of Rf_L and R_L, the LG buffer's lag, vcm under a large charge) and are recorded in doc/failures.rst.
   * - R19
     - At tt and -40 C the operating point failed, vcm sat at 0.38 V and the benches printed figures from that state.
     - serious for every bench
     - Every bench checks vcm (1.25 to 1.55 V) and the master bias (6 to 16 uA) before it measures and stops with exit 1 otherwise (benches/oppoint.inc).
     - tests/test_oppoint.py runs the check on a deck with a right and four wrong operating points. The check stopped the extracted core's stability run once (doc/failures.rst).
   * - R20
     - At 900 MIP the clamp returns the detector's charge from vdd and the average reads 1.556 mA.
     - minor
     - The row stays at 1 MIP; the supply bench prints the idle current and the charge of a 1000 MIP event.
     - supply bench at tt: 1.397 mA over the 1 MIP acquisition, idle and event charge printed beside it.
   * - R21
     - Noise was referred to the peak, not to the held value.
     - minor
     - The noise bench refers to the held value 2.71 us after the charge, as the sequencer holds, and prints the peak-referred figure beside it.
     - noise bench, row noise_hg: 4.51, 4.34 and 5.81 fC. The stretch of 4.0 fC is missed at every corner (printed, not gating).
   * - R22
     - The LG INL tests passed a doubled result and a halved full scale.
     - moderate
     - Known-answer tests with absolute windows.
     - tests/test_linearity.py (9 mV at 1000 MIP gives 0.4054 % FS, 4.5 mV at 500 MIP 0.4240 % FS).
   * - R23
     - A 1 MIP pulse about 40 us after 900 MIP read 1.25 MIP at slow_cold.
     - serious
     - Recovery count in the sequencer: RECOVERY = 1920 clk periods (60 us), loaded at reset and restarted by every trig edge, accepted or ignored; valid never rises inside it.
     - recovery sweep at slow_cold (doc/recovery.rst): 1 MIP reads 1.204, 1.064, 1.021 and 1.004 MIP at 40, 45, 50 and 60 us after 1000 MIP. Recovery bench, rows recovery_ignored and recovery_error, at every corner; logic bench (recovery scenarios).
   * - R24
     - The resistor models warned of over-voltage at ff, 85 C, 3.0 V and at tt, 85 C.
     - minor
     - The kit's rhigh model has a vmax of 9.9e9 V; the warnings come from the operating-point iterations.
     - no rating change; the crossing runs in doc/crossings.rst.
   * - R25
     - Measured supply 1445 uA against the plan's 1260: blocks sized for loads they do not drive.
     - serious
     - VCMG buffer and LG output buffer sized for their loads, bias line of the core within its 900 uA.
     - supply_blocks bench at tt, row supply_budget (1440 uA): pha_hgcore 858.6, pha_csa_lg 115.8, pha_vref 53.2, pha_gain 84.5, pha_th 80.3 and 80.3, pha_bias 99.8, pha_cmp 20.7 uA, total 1393.2 uA.
   * - R26
     - ``make chain`` ran nine simulations and ended in a make error.
     - minor
     - It runs tt without samples and prints the readings.
     - ``make chain``.
   * - R27
     - Figures in the docs that no committed run makes.
     - minor
     - Unit-bench figures of R6, R9 and R10 were removed; every other figure names its run.
     - this table and the README.
   * - R28
     - Only the tail moved to the new reference, so at ff, wcs, 85 C the folded branch starved.
     - fatal
     - Every CSA bias comes from the constant-gm reference (tail, folding sinks, output branch, class-AB, clamp driver).
     - impedance and clamp benches at the crossings (doc/crossings.rst).
   * - R29
     - A gate parked near threshold leaks at 85 C; one parked at 1 nA still travels 0.6 V.
     - serious
     - The gate rests at vdd and the driver carries a derivative term instead; see R12 and R14.
     - clamp rows at every corner.
   * - R30
     - With the clamp on, two integrators and one zero leave about 36 degrees.
     - serious
     - 46 ohm of rppd in series with C_in and a derivative capacitor in the driver.
     - stability bench, row pm_hg_clamp (45 degrees): 62.1, 63.7 and 54.2 degrees, with 300 uA drawn from vgh and the clamp loop broken at the driver's own return fbc. Broken at outh and fb the return ratio read about -3000 at dc, because fb, the shunt, vgh and Rf_H close a second loop there (R35).
   * - R31
     - The error budget did not close: the hold instant costs 0.67 to 0.77 % at the extreme corners.
     - serious
     - trig is also sampled on the falling clk edge, and the hold is taken half a period early when that edge saw it first, so the hold instant spreads over half a period instead of one. Budget below.
     - chain bench, rows accuracy and range_select at every corner and 8 samples: worst 0.21, 0.17 and 0.33 of allowed error, no pulse in the wrong range.
   * - R32
     - Clock through the recovery count costs the chain bench 14,640 periods.
     - serious
     - The chain and range_ratio benches use a bench build of the sequencer (RECOVERY = 4, build/rtl/pha_seq_bench.vvp) and run clk through that count before each trig; the recovery bench holds the product count. The chain's clk edges are 14.6 ns with 1 ns flats.
     - chain bench run time in the CI run (README); logic bench for the product count.
   * - R33
     - At the crossings ss/bcs and ff/wcs vcm left 1.30 to 1.50 V (1.213 to 1.620 V), because pha_vref's level followed the bias current and a threshold in the same direction, and every bench stopped at its operating-point check.
     - serious
     - pha_vref takes its level from its own weak-inversion PTAT core on rppd, an rppd resistor and a diode with an rhigh divider, rather than from pha_bias's current as the plan had it. An NMOS switch across the filters for the first 3 to 4 ms replaces the timed fast start.
     - crossing run in doc/crossings.rst: vcm 1.352 to 1.443 V at the sign-off corners and the other crossings; startup bench, row startup: 26.9, 41.4 and 27.1 us. ff at -40 C and ss at 85 C, inside the specified supply and temperature ranges, give 1.273 to 1.290 V and 1.486 V (doc/crossings.rst).
   * - R34
     - One slow_cold mismatch run stopped with 'timestep too small' 0.3 ns into the strobe's fall, so accuracy and range_select had no figure there.
     - serious for the rows it voids
     - The comparator's nor latch, whose series node floated above vdd, became a ratioed latch with every node driven, and the acquisition fixture runs with reltol of 5e-4. Tolerance changes alone only moved the stop between samples.
     - chain bench at every corner and 8 samples: every run reads (doc/failures.rst).
   * - R35
     - The class-AB sense returned outh to itself through the output cascode's drain conductance with a loop gain of 1.4 at tt and 1.6 at fast_hot, so the output resistance was negative, and the clamp loop could not be read at the outh and fb break.
     - serious
     - A replica near the cascode's density with its drain on outh makes the local loop degenerative (0.28 to 0.89); the clamp driver reads its own pin fbc, where the stability bench breaks the clamp loop.
     - stability bench, rows pm_hg and pm_hg_clamp; local loop read at the gate of xmbo on a scratch deck (not committed).
   * - R36
     - The clean-clone CI run took 32.6 minutes against 30: each recovery run took 815 to 836 s with clk through about 9,000 periods, started last, and the two sign-off configurations ran one after the other.
     - moderate
     - The recovery rows have a configuration of their own, signoff/pha_recovery.toml, which CI starts beside pha.toml (listed first in pha.toml, they still started after the locked rows' runs, doc/failures.rst); the early trig comes 3 us after the 1000 MIP trig fell instead of 20 us; the high-gain baseline is read in track mode instead of by an acquisition of its own, a whole count of clk (doc/recovery.rst); pha_hgcore.toml starts once the recovery runs have. Other clock waveforms did not cut the cost of a period (doc/recovery.rst).
     - recovery run at tt: 156,150 time points against 207,000; clean-clone CI run time in the README.
   * - T1
     - The high-gain tail's bias (xmb1, xmb2) was the largest noise share, 24.7 % at fast_hot (5.81 fC): the tail's gate noise moves the pair's sources and reaches vcm, behind 10 Mohm, through the gate capacitance of the vcm-side devices.
     - serious (margin 9 %)
     - The tail xmpt has a gate line of its own, vbpt, fed from vbp through 1.5 Mohm of rhigh and filtered by 17.8 pF of pmos gate capacitance to vdd. A pmos switch joins the line to vbp for some milliseconds after power-up, because the 27 us line alone held the tail off for 115 us at slow_cold. The start-up bench meters the core's supply, which is mostly the tail.
     - noise bench at every corner, on the extracted core: 4.47 / 4.38 / 5.73 fC (tt / slow_cold / fast_hot); the tail bias's share at fast_hot fell from 24.7 % to about 2 % (schematic runs of the noise bench before and after). startup bench: 57.2 / 76.5 / 40.0 us.
   * - T2
     - The 1000 MIP edge was two events: a dip before the clamp conducts and an overshoot of the shunt to 764 uA against 337 uA, 10.2 / 7.7 / 16.9 mV.
     - serious (row unmet)
     - R_H is 20 pairs of 43 kOhm units with their middles joined to 67 pF of cmim, and R_L has 0.67 pF at its middle, so both legs keep one delay and the current into vgh rises over about 72 ns. The shunt has a series limit (xml) referred to 1.15 V across eight R_H units, so it follows R_H. The fold cascodes are halved and the driver's derivative capacitor is 4.8 pF, and the layout runs the fold and the driver's small nets short (fold 644 to 301 fF). Attempts are listed in doc/failures.rst.
     - clamp bench at every corner on the extracted core, row vgh_clamp_peak: 5.94 / 4.27 / 8.57 mV; range ratio, peaking and accuracy rows at every corner.
   * - T3
     - The edge drives the clamp well past the 300 uA at which pm_hg_clamp was measured.
     - moderate
     - The stability bench runs the 1000 MIP edge and reads the clamped loop at two points: the corner's 1000 MIP pad current (0.94 V over R_H) and the edge's largest shunt current. Where the edge's current lies past what the limited clamp can regulate, the amplifier's output rails and the loop has no gain, so the second point steps down by 5 % at a time, at most six times, to the largest current the clamp regulates. A fixed 300 uA lies above the limited clamp's reach at tt and slow_cold.
     - stability bench at every corner on the extracted core, row pm_hg_clamp: 52.5 / 49.6 / 61.9 deg at the pad current (223, 154 and 340 uA), 112.3 / 115.3 / 109.7 deg at 266, 196 and 377 uA against edge peaks of 283, 198 and 424 uA. At tt and fast_hot the first edge point could not be read. A clamp current of 61 uA at slow_cold, below both points, read 11 degrees in one trial run; T17 covers such currents.
   * - T4
     - Peaking of 4.09 us at slow_cold left 2.6 % of margin to 4.2 us.
     - moderate
     - The hold pole is 0.55 us (54 kOhm of rppd), which takes back the T network's delay and centres tt near 2.79 us. The corner spread allows about 4.5 % at each end at best.
     - peaking rows on the extracted core: 2.79 / 4.02 / 1.89 us, 4.8 % above 1.8 us and 4.2 % below 4.2 us at the extremes.
   * - T5
     - Every net of the drawn core, supplies included, ran as a 0.4 um Metal4 track: 258 ohm along vss and 133 mV on the sp track.
     - serious
     - vdd and vss run on 12 um TopMetal2 bands with their ports at the middle, and the pair currents on TopMetal1 bands fed by metal3 and metal4 columns.
     - rc record (doc/pha_hgcore_rc.rst, ``make layout-rc``): vdd drop 0.68 mV, vss drop 1.22 mV, sp 1.95 ohm, sn 3.40 ohm (over the 2 ohm bound, pending).
   * - T6
     - vgh was a 1.1 mm wire, 60 ohm between R_H and the input gates, and C_in sat behind 124 to 283 ohm of wiring.
     - serious
     - vgh is a star at the middle of the split array's common end, with spokes to each input device, the clamp, the feedback network and the C_in resistors beside it, and cin is wide.
     - rc record: common end 1.78 ohm; gate paths of xm1 and xm3 6.46 and 5.09 ohm and cin 3.67 ohm, over the 2 ohm bound (pending core_wire_paths); range ratio on the extracted core 97.92.
   * - T7
     - Extraction is capacitance only, so T5 and T6 were in no simulated netlist.
     - serious
     - One rc extraction of the core (layout/pha_hgcore_rc.toml with ``parasitics = "rc"``), whose figures and command are recorded; the configurations keep capacitance only.
     - doc/pha_hgcore_rc.rst, made by ``make layout-rc``.
   * - T8
     - The system configuration simulated the core's schematic, and Magic's netlist of 1382 finger devices made a chain run 1058 s long.
     - serious
     - ``make layout`` extracts the core with Magic and merges its fingers (layout/merge_fingers.py), and both configurations name that netlist with signoff's extracted key. The merge shares a repeated schematic device's fingers out over as many devices, because the kit's MOS model gives each instance its own gate resistance: one merged device for the 40 input capacitor units put 35 ohm in series with C_in and read 14.7 mV on the 1000 MIP edge at fast_hot.
     - every row of pha.toml on the extracted core; chain runs of 174 to 238 s of analysis time; range ratio measured again on the extracted core (97.92 against 97.77 on the schematic).
   * - T9
     - rshunt at every node of about 400 finger devices on vcm drew 5.6 nA and pulled vcm 70 mV low.
     - moderate
     - The merged netlist has about four devices on vcm, so rshunt moves vcm by 3 mV (1.3962 against 1.3994 V at tt without rshunt; Magic's netlist gave 1.3257 V). The operating-point check reads vcm on the extracted core.
     - scratch decks of the old core at tt (not committed); vcm in every bench's operating-point line.
   * - T10
     - The input pairs had no substrate ring of their own, and the B gates ran one metal lower than the A gates.
     - minor
     - Each input pair has its own ring, and both gates use metal2 drops to metal3 bars of equal mean length, with both taps side by side on metal5.
     - layout picture (doc/pha_hgcore_layout.png); LVS in pha_hgcore.toml.
   * - T11
     - The model rows could not fail for most model errors. The signed figure was listed as printed, so -1.75 % FS passed a 1 % row; the gain was fitted at 5 and 300 MIP to the held outputs it was compared with, which fixed the 1 MIP comparison; model time constants 40 times too slow left both figures unchanged, and the planted Cf_L fault read -0.004 % FS.
     - serious
     - The model's parameters come from block runs at the corner (model/blocks: split array and both charge amplifiers, gain stage, hold), and it is compared with pha_analog at 0, 1 and 100 MIP, charges that no block run uses. The figures are signed and judged on -1 to +1 % FS. The Cf_L circuit fault now moves the model's own Cf_L (1.58 to 3.13 pF at tt), so the model follows it and lg_ratio_error catches it; the model rows catch errors of the model itself.
     - model rows at every corner; fault model_lg_rf (tests/faults/model_lg_rf.patch, LG amplifier discharging through RF_H), which read -7.17, -6.08 and -7.88 % FS at tt, slow_cold and fast_hot on a copy (doc/model.rst); the Cf_L fault csa_lg_two_cf on lg_ratio_error.
   * - T12
     - recovery_ignored could not fail. The early trig lasted 1 us, but valid needs about 4 us of trig, so a sequencer with no recovery gating gave no valid rise.
     - serious
     - The early trig is held for 5 us. A 1 MIP trig follows the count from the 1000 MIP trig's fall but lies inside the count that the early trig restarted, and a second early trig with 1000 MIP follows it, so the 1 MIP reading still comes one count after 1000 MIP. The row sums the valid rises after the three ignored trigs.
     - recovery bench at every corner; recorded runs at tt on copies of the project (doc/recovery.rst): with the gating removed (tests/faults/seq_recovery_nogate.patch) the row read 2 rises, and with the count restarted only during acquisitions (seq_recovery_restart.patch) 1 rise, both on the schedule before the second early trig was added.
   * - T13
     - The logic bench read RECOVERY from the design under test, and a count of 400 passed with no failure. The model passed its own count of 1920 into the sequencer, and the recovery stimulus was never regenerated against the RTL.
     - serious
     - verif/pha_seq_tb.sv holds the product's count of 1920, places its scenarios with it and fails when the sequencer's count differs. The model passes a count to pha_seq only when a bench asks for one. tests/test_stimulus.py regenerates every stimulus file into a temporary folder and compares it with the committed one.
     - fault seq_recovery_count (tests/faults/seq_recovery_count.patch, 400 periods) on logic_bench, which printed 18 failures on a copy; tests/test_stimulus.py, which named the stale recovery files on a copy with the count at 400.
   * - T14
     - The model's records used a product count of 2400, while the RTL has 1920.
     - moderate
     - model/records.py reads the count from rtl/pha_seq.sv, and the transfer, threshold and rate records were run again with 1920.
     - make model-transfer, model-threshold and model-rate (doc/model.rst).
   * - T15
     - The datasheet and the error budget quoted accuracy 0.33 of allowed where the named run gave 0.35.
     - minor
     - Both quote the worst accuracy of the run that they name.
     - read against the values of the clean-clone CI run of commit 2b373ec (build/signoff/pha/spec/values.csv): worst 0.388 of allowed, fast_hot sample 8, as the datasheet and the budget below now quote.
   * - T16
     - ff, bcs, -40 C: onset 0.24 V, inside the 10 MIP swing.
     - serious
     - Half the offset is Vsg over rppd, falling with heat.
     - inl_hg_fast_cold: 2.62 % FS before the fix; a clamp-bench check stopped a failed DC point (commit 1146d73).
   * - T17
     - Clamp loop at 1 to 60 % of the pad current: -37 to 24 degrees, rings at 6 to 23 MHz.
     - serious
     - Shunt-sized replica, rectifier keep-alive, 150 kOhm at e, driver cascode.
     - pm_hg_clamp_low: -36.8 at tt before the fix (70613d2).
   * - T18
     - vth held at 2.12 V latches 50 MIP in HG at ff, 3.6 V, -40 C.
     - serious
     - vth = b_HG + 8 G_HG, taken at the operating point.
     - None in CI; benches hold 2.12 V. Run outside the project.
   * - T19
     - 50 um nmos input fingers: a strip 25.73 um from the substrate ring (LU.b, 20 um). Sign-off DRC passed.
     - serious
     - 25 um fingers; the script refuses over 30 um.
     - make layout-latchup in CI: 13.23 um, and 25.73 um failed on 379c6c0; tests/test_latchup.py.

Error budget of the worst low-gain reading
------------------------------------------

Each term is from the clean-clone CI run of commit fdc8457, on the extracted HG core and LG amplifier, except the mismatch term, which is from ``make mismatch-table`` on the core before the clamp loop was compensated and was not rerun; that CI run's 8 samples read 0.230 %. The specification allows 3 %.

.. list-table::
   :header-rows: 1

   * - term
     - budget
     - measured
     - run
   * - range ratio over the corners, nominal
     - 0.5 %
     - 0.29 % (slow_cold), 0.24 % (fast_hot)
     - range_ratio bench, row range_ratio_corners
   * - mean vgh excursion, 50 and 900 MIP
     - 0.3 %
     - 0.116 to 0.275 mV, under 0.23 %
     - chain bench, rows vgh_mean_50 and vgh_mean_900
   * - mismatch of the range ratio, 3.5 sigma
     - 1.2 %
     - sigma/mean 0.233 % at tt over 24 samples, 0.82 % at 3.5 sigma
     - mismatch bench, row range_ratio_sigma
   * - unclamped split just above the range threshold
     - not budgeted
     - every LG reading from 12 to 1000 MIP within 1.12 % of the typical ratio, corner terms included
     - linearity bench, row lg_ratio_error
   * - whole reading, five pulses
     - 3 % or 0.1 MIP
     - worst 0.30 of allowed (fast_hot sample 5)
     - chain bench, row accuracy

Mismatch breakdown
------------------

Spread of each block's gain over 24 mismatch samples at tt, on the extracted HG core before the clamp loop was compensated (not rerun since) and the LG amplifier, from ``make mismatch-table`` (the mismatch bench, read by benches/mismatch_table.py). The range ratio's sigma row is judged on 8 samples, whose figure moves with each draw (0.17 to 0.28 % over the three groups of 8 here). The low-gain step is the largest term, Rf_L most of it (doc/failures.rst), and at 0.170 % it is over the 0.15 % that R16 asks of each term. The gain stage's term rose when its input lag was added; the lag's narrow rhigh and small cmim are the likely source, which was not separated.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - sigma over mean
   * - pha_hgcore, HG charge gain at 1 MIP (split, Cf_H, Rf_H)
     - hg_core_v_per_mip
     - 0.091 %
   * - pha_gain
     - hg_gain_ratio
     - 0.073 %
   * - pha_th, high gain
     - hg_th_ratio
     - 0.029 %
   * - high-gain channel at 1 MIP
     - hg_total_v_per_mip
     - 0.130 %
   * - split and pha_csa_lg at 100 MIP
     - lg_csa_v_per_mip
     - 0.170 %
   * - pha_th, low gain
     - lg_th_ratio
     - 0.032 %
   * - low-gain channel at 100 MIP
     - lg_total_v_per_mip
     - 0.161 %
   * - range ratio
     - ratio
     - 0.233 %
