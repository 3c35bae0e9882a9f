Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Figures are from the schematic benches named beside them.

Bias and reference
------------------

pha_bias latched with the start-up on
   A 2/1 um start-up device pulled the PMOS gate line to 0.5 V, which left the loop's follower with no drain-source voltage. The start-up device is now weak (1/20 um).

pha_bias start-up never released
   After the gate-source device was widened, a 10 um detector could no longer turn the start-up leg off. It injected 6 uA and the outputs rose to 15 uA and followed vdd. The detector is now an exact copy of the gate-source device.

pha_bias tracked rhigh too closely
   With a 10/4 um gate-source device in strong inversion the current went to 0.78x at slow_cold and 1.34x at fast_hot. A 120/4 um device in weak inversion gives 0.80x and 1.29x, which holds a weak-inversion gm within -4 % and +8 % over the corners.

pha_vref moved with vdd
   An extra PMOS mirror that fed the level moved VCM by 15 mV from 3.0 to 3.6 V. The bias current now carries the level itself, and the change is under 1 mV.

pha_vref mismatch
   A 0.95/1.5 um diode gave a VCM sigma of 8.9 mV. A 3.2/6 um diode gives 6.2 mV. In the PTAT version a 0.5 um divider gave 6.5 mV, and 2 um units give 3.7 mV over 16 seeds at tt.

vcm left its window at the crossings
   pha_vref set vcm from the threshold-referenced bias current through rhigh and a diode. With ss transistors and bcs rhigh both terms rose, and with ff and wcs both fell, so vcm spanned 1.213 to 1.620 V at the crossings (startup bench, crossings.toml). pha_vref now has its own weak-inversion PTAT core on rppd, copied into an rppd resistor and a diode with an rhigh divider. The divider takes a third of the output current, so the diode current hardly moves with the resistor corner, and vcm spans 1.352 to 1.443 V at the sign-off corners and at the crossings of that run (ff at -40 C and ss at 85 C, run later, give 1.273 to 1.290 V and 1.486 V, doc/crossings.rst). Attempts, with vcm at the worst crossings: a moderate-inversion core on rhigh with the divider on the diode gave 1.335 to 1.521 V, because both the core's difference and the diode followed 1/R; a core at 0.02 uA per square left the start-up leg on at tt and -40 C; the core and rb on rppd with the rhigh divider gave 1.335 to 1.437 V but moved 14 mV from 3.0 to 3.6 V at ff and 85 C until a stacked copy device held the core's drains equal; a 6 uA output took 55 us to settle, and 10 uA takes 26 us.

Noise of the new vcm core
   The PTAT core raised noise_hg to 4.579 fC at tt. A 2 MOhm and 26 pF pole ahead of the main filter and larger mirror devices bring it to 4.501 fC.

Fast-start switch and the operating point
   A PMOS fast-start switch with its well on the level made the operating point fail at fast_hot and at slow_cold. The switch is now an NMOS whose gate is coupled to vdd and pulled down by about 1 nA, so it opens 3 to 4 ms after power-up.

Start-up failure at tt and -40 C
   The 1 us ramp run stopped with 'timestep too small' at 12.7 us while the LG output slewed as vcm came up, and the bench judged the stopped run's last point, where vcm was 1.096 V. The bench now stops with exit 1 when a transient ends early or the full-supply operating point fails, and limits the step to 50 ns on the 1 us ramp and 1 us on the 1 ms ramp.

Charge amplifiers
-----------------

Input resistance of 154 ohm
   The 0.5 um NMOS input of pha_hgcore had an Early voltage of about 2 V, so the output resistance was about Rf and the loop gain at the input collapsed. The NMOS inputs are now 1 um long, both input drains are cascoded, and the output NMOS cascode is 1 um long.

Phase margin of 37 to 44 degrees after cascoding
   The cascode gates were fed from 5 uA diodes (about 20 kOhm) and carried a large gate capacitance, which put poles at a few MHz. A 2.4 pF cmim from each cascode gate to its source rail fixed it.

Output compensation raised the input resistance
   A capacitor at outh raised the input resistance at 100 kHz to 92 ohm, because R_in is (1 + C_L/Cf)/gm above the open-loop pole. The loop is now compensated by 67 pF of cmim at vgh and carries no output capacitor.

Output cascode in triode at fast_hot
   The fold node followed the cascode bias down to 1.26 V. A wider bias device holds the fold near 1.0 V.

Clamp divider drawn in parallel
   The onset divider's units were in parallel, which gave a 4/21 ratio and a 114 kOhm load on outh, and the input resistance rose to 218 ohm. They are now two series chains.

Clamp oscillation and slow clamp
   With 4 pF at the driver output outh stayed at the supply for about 300 ns; with 1 pF and no degeneration the clamp oscillated at about 6 MHz. A 40 kOhm degeneration of the driver pair and a 60 kOhm plus 2 pF lag-lead give 50 degrees in the clamp loop at tt, at the cost of a 200 mV vgh spike on the charge edge (still open).

Low-gain charge gain moved with the corner
   pha_csa_lg drove the 68 kOhm pole resistor of pha_th directly, so its open-loop gain in the signal band was about 40 dB and its charge gain, with 8.4 pF at vgl, was about 6 % short and moved with the corner. 900 MIP read 6.4 % high at fast_hot. A pha_buf copy now drives outl, outside the charge loop, and the chain error at fast_hot fell from 2.13 to 0.44.

vcm carried the input signal
   The input pair's common sources swing with the signal and reach vcm through about 23 pF of gate capacitance, while vcm is a 10 MOhm, 34 pF filter node. The input resistance rose from 74 ohm at 10 Hz to 97 ohm at 100 kHz at tt. 67 pF of cmim on vcm inside pha_hgcore brings 100 kHz to 84 ohm.

Input resistance at the crossings
   The first core's tail followed a threshold-over-rhigh reference and its gm/Id fell with heat, so R_in rose to 121 ohm with ff transistors, wcs passives, 85 C and 3.6 V. Every bias of the CSA now comes from a constant-gm cell on rppd in pha_bias, and R_in is 52.8 to 80.1 ohm over the corners and 62.9 to 74.6 ohm at the crossings.

Noise of the constant-gm reference
   Unfiltered, the new reference and the core's bias mirrors set about half of the output noise through the tail, fold and output branch: 5.78 fC at tt and 7.75 fC at fast_hot. Filtering every bias line gave 3.94 fC, but a filter on the PMOS line raised R_in to 86.4 ohm at slow_cold. The ib_hg gate line and the NMOS line are filtered (500 kOhm each), which gives 4.49 fC at tt and 5.78 fC at fast_hot.

Negative output resistance from the class-AB sense
   With the fold sense idling at 2.5 uA, outh fed back through the output cascode onto the fold and the input impedance read 348 ohm with inverted phase at fast_hot. A replica at a quarter of the cascode's density sets the idle near 0.2 uA.

Positive loop through the class-AB sense
   With that replica held still, outh still reached the fold through the drain conductance of xmnc, and xmf with its mirrors returned it to outh. Broken at the gate of xmbo, the local loop was regenerative with a gain of 1.36 at tt and 1.64 at fast_hot at rest, and up to 2.3 in class A, so the output resistance was -21 MOhm. The replica xmrf now runs near the density of xmnc with its drain on outh, so the replica node moves with outh as the fold does, and the loop is degenerative (0.28 to 0.89) at rest and with the clamp on. Attempts, each rejected: a 13 times smaller idle (loop 0.2, but the vgh peak rose to 18.8 mV), a 5/1 um NMOS from vdd to the fold (R_in 81 ohm), xmnc of 400/2 um (loop 1.2), the class-AB mirrors at 1 um (2.5 at 100 uA), and replicas of 32/1, 2/1 and 4/1 um on outh (replica in triode at fast_hot, R_in up to 190 ohm, or a regenerative loop at fast_hot). One state is still regenerative at fast_hot (gain 1.4 to 2.9): outh held within 30 mV of the fold while sourcing 200 to 400 uA into a dc sink. Through a 1000 MIP edge outh stays at least 0.119 V above the fold, so the core does not reach it.

Cascode bias diodes in strong inversion
   The diodes that set the NMOS cascode gates ran at 0.58 to 0.87 V of overdrive and rose with heat, which left xmnc with 82 mV across it against 163 mV of saturation voltage at fast_hot. Moderate-inversion diodes above rhigh drops of 46 and 27 kOhm hold the fold 0.45 V and d3 0.20 V above sn at every corner.

Clamped loop unreadable at the feedback break
   With 300 uA drawn from vgh, Tian's return ratio at the outh and fb break read about -3000 at dc, with or without the class-AB fix. fb feeds the clamp driver, so fb, the shunt, vgh and Rf_H close a second loop that the break does not cut, and with the amplifier's output broken it is regenerative. The closed loop is stable, but its margin cannot be read there. The driver now reads its own pin, fbc, which the parent ties to outh like fb, and the stability bench breaks the clamp loop there with the fb loop closed.

Clamp loop oscillation
   C_in and the amplifier output make the clamp-on loop two integrators. A 2 pF derivative capacitor across 90 kOhm of driver degeneration went into relaxation oscillation after the edge. A 0.6 pF capacitor across 14 kOhm and 46 ohm of rppd in series with C_in give a clamp-on step that settles with 9 to 12 % overshoot.

Clamp leakage at 85 C
   The driver's output device leaked through the 8 to 1 shunt mirror, 29 nA at 9 MIP at fast_hot. A 0.1 uA pull-up holds the shunt gate at vdd until the driver pulls more, and the leakage is 0.63 nA.

Clamp edge dip
   Five designs of the clamp driver gave a 1000 MIP edge dip of 29, 16.5, 9.3 (rejected, R_in went negative at fast_hot), 11.9 and 14.4 mV at tt, against 10 mV. The dip is set before the clamp conducts: outh needs 1.8 pC on Cf_H to reach the onset, and the 5 ns pad edge is faster than the loop's R_in x C_in of about 23 ns, so the charge lands on C_in first. The clamp then overshoots to about 800 uA. The row stays open (signoff/pending). Later attempts, on the schematic unless named (tt / slow_cold / fast_hot): the T network on the split array, 6.70 / 4.98 / 9.19 mV with the shunt at 488 uA at fast_hot; a shunt limit referred to R_H units, 6.71 / 4.98 / 9.20 mV with the overshoot at fast_hot down from +7.6 to +4.5 mV, the 9.2 mV being the dip at 51 ns; ten middle capacitor units, 8.72 mV at fast_hot, not kept for its cost in peaking. On the extracted core the same circuit read 10.2 and 14.7 mV at tt and fast_hot, most of it from the merged input capacitor's gate resistance (below) and about 2 mV from the wiring on the fold and the driver's nets. A larger derivative capacitor in the driver (4.8 pF) with halved fold cascodes, the merge that keeps the capacitor units apart, and the fold and driver nets run short in the layout give 5.94 / 4.27 / 8.57 mV on the extracted core, and the row is met. A faster or stronger driver only raised the overshoot, because the dip is set by the fold's pole.

Clamp onset inside the high-gain range at ff and -40 C
   The driver's offset was a bias current (21 uA from ibf) on 14 kOhm of degeneration, half rppd and half rhigh. That current rises with absolute temperature, and the pair's overdrive with it, so the onset rose by about 65 mV from -40 to 85 C and fell to 0.237 V with ff transistors, bcs passives, 3.0 V and -40 C, against a 10 MIP swing of outh of up to 0.256 V. There the clamp took 3.1 to 3.4 % of a 10 MIP charge, and 1.8 % with ss transistors, bcs passives, 3.0 V and -40 C (transients of the schematic core alone, outside the project). The linearity bench at ff, bcs, 3.6 V, -40 C read an HG INL of 2.62 % FS on the extracted core of commit 119ef5f (``signoff sim signoff/pha.toml linearity --corner fast_hot --at temp=-40``, with the operating-point window of benches/oppoint.inc widened to 1.25 to 1.55 V, because vcm is 1.274 V there). The sign-off corners hold no ff at -40 C, so the rows inl_hg_fast_cold and clamp_leak_9mip_fast_cold now run fast_hot's devices and supply at -40 C. Half of the offset is now the Vsg of a PMOS in deep weak inversion over rppd, which falls with heat, and the degeneration is all rppd, so that every term of the onset is a ratio of rppd. The same run then read 0.012 % FS. Attempts, from DC sweeps of the onset on the schematic core alone over tt, ss and ff, 3.0 and 3.6 V, -40, 27 and 85 C and the three passive corners (a deck outside the project, not kept): the whole offset as a Vsg over rhigh held the onset within 15 mV over temperature at tt but spread it from 0.258 to 0.337 V over the passive corners; the whole offset over rppd turned the slope over (0.305 V at -40 C, 0.254 V at 85 C at tt, 0.222 V with ff at 85 C); a generator in strong inversion (20/4 um) gave half the temperature slope for the same process spread. A Vsg carries the threshold's process shift, so the onset now spreads about 25 mV each way with the transistor corner instead of with temperature: 0.274 V (ff, wcs, 3.6 V, 85 C) to 0.349 V (ss, bcs, 3.0 V, -40 C) in that sweep, at least 37 mV above the 10 MIP swing at each crossing, and highest with ss transistors, where the 1000 MIP edge dip is smallest. The new branch draws about 4.4 uA.

Clamp leakage read from a failed operating point
   With the new driver extracted, the clamp bench's fresh operating point at tight tolerances failed at fast_hot through gmin and source stepping and fell back to a transient one with outh at vss, and the bench printed 0.898 nA at 9 MIP. The leakage points are now reached by a DC sweep from the working operating point, and the run stops when outh at the 9 MIP point lies more than 10 mV from the transient's 9 MIP peak. On the failed point that check stopped the run (outh -1.448 V against 0.229 V, the same run's deck with the check added). The bench now reads 0.628 nA there, as the schematic does.

Clamp loop ringing below its full current
   The clamp loop's margin was set and read at the 1000 MIP pad current, where the shunt's current limit and the steered driver pair lower the loop's gain. Below that current the rectifier diode xdr1 and the replica xpr carried 1/16 and 1/8 of the shunt current, so the poles at r and e fell to 3 to 14 MHz at 1 to 3 % of the pad current while the loop's gain stayed at 16 times the pair's, and the crossover lay at 6 to 28 MHz. The new row pm_hg_clamp_low read -26.9, -36.8, -29.9, -0.2 and 24.4 degrees at 1, 3, 10, 30 and 60 % of the pad current on the extracted core at tt (``signoff sim signoff/pha.toml stability --corner tt``, commit 70613d2), and transients rang at 6 to 23 MHz. Attempts, on the schematic core at tt with Tian's two injections at fbc as the bench takes them (a deck outside the project): 50 to 100 kOhm from r to vss or from e to vdd, at best 20 degrees at 10 %; no derivative capacitor, 7 degrees at 10 %; a doubled shunt resistor; 92 ohm in series with C_in; replicas of a quarter and a half of the shunt over 4.2 to 16.8 kOhm, each under 25 degrees at some point. The fix has five parts. xpr is as wide as the shunt over its 2.1 kOhm, so the chain's gain is lowest at small currents and grows towards the pad current. xdn is three times xdr1 and the pair's tails carry 36 uA, because with 28 uA outh railed at the slow_cold pad current. xka keeps 4 uA in xdr1 from just below the onset and xke returns 1.25 times its copy to e, so r stays fast. 150 kOhm from e to vdd (xre) is a floor under the conductance of e just above the onset, where e carries tens of nA: without it the loop read 33.7 to 43.8 degrees with 0.15 to 0.5 uA in the shunt at tt to fast_hot, although 52 degrees at 1 %. The derivative capacitor is 2.4 pF. The keep-alive moved r's step of about 0.45 V to the top of the high-gain range, and through the drain of xdp2 the step reached vcm, which the amplifier carries to outh about 56 times: the 10 MIP point read 4.2 mV high and the HG INL 0.236 % FS at tt (``signoff sim signoff/pha.toml linearity --corner tt``). The cascode xdpc now holds that drain, and the same run reads 0.014 % FS. xre's share of the onset falls with heat and lowered the onset by up to 9 mV at 85 C, so xof is now 2.4 times xod and xdof carries 14.2 uA. DC sweeps of the onset on the schematic core alone over tt, ss and ff, 3.0 and 3.6 V, -40, 27 and 85 C and the three passive corners (the deck outside the project) read 0.277 to 0.344 V, against 0.274 to 0.349 V before. On the extracted core that deck reads at least 58 degrees from 0.65 to 100 % of the pad current at tt, slow_cold and fast_hot, and the stability bench reads 61.1 degrees for pm_hg_clamp_low at tt. The core draws about 21 uA more, and supply_budget reads 1424 of 1440 uA. While the clamp conducts, the replica carries about as much current as the shunt, so a 1000 MIP event draws 1404 pC from vdd at tt against 921 pC before (supply bench), and the 1000 MIP edge peak at fast_hot rose from 8.57 to 9.01 mV (clean-clone CI run of commit 4d2c602).

Tail gate line too slow at start-up
   The tail's new gate line (1.5 Mohm and 17.8 pF, 27 us) held the tail current more than 5 % off for 115 us after a 1 us ramp at slow_cold. A pmos switch joins vbpt to vbp until about 1 nA into 2.4 pF lifts its gate, some milliseconds after power-up, so the filter is kept whole. A smaller resistor was rejected because its noise and the bias's both rise.

Shunt limit above the clamp's source resistor
   The first current limit sat between vdd and xrs, which falsified the clamp bench's current reading across xrs. The limiting device now sits between xrs and the shunt.

Shunt limit too tight
   With a limit ratio of 160 the clamp carried only 332 of the 365 uA that the 1000 MIP edge needs at fast_hot, and the clamped loop had no unity-gain crossing. A ratio of 213 carries 381 of 387 uA.

Clamped loop point above the limit
   The stability bench drew a fixed 300 uA from vgh, which lies above what the limited shunt can carry at tt and slow_cold (280 of 300 uA carried, no crossing). The loop is now measured at the corner's 1000 MIP pad current and at the largest current of the edge.

Hold pole too short for the noise
   A hold pole of 0.54 us took the noise at fast_hot from 5.15 to 5.66 fC, so the pole is 0.55 us.

Saturation margin of the NMOS input
   The NMOS input pair had 14 mV of saturation margin at slow_cold. Longer cascode-bias diodes give at least 74 mV for every signal-path device at slow_cold and at ff, 85 C, 3.0 V.

MIM area of the core
   337 pF of cmim C_in, 67 pF at vcm and the bias filter took 291,472 um2, and the kit's DRC deck flagged its recommended 174,800 um2 of MIM per chip (MIM.gR). C_in, the vcm capacitor and the bias filter are now thick-oxide gate capacitors in strong inversion (4.3 fF/um2), and the figures of the core moved by under 1 %.

Low-gain ratio over the corners
   Rf_H was widened to 2.5 um units for matching while Rf_L kept 1 um units, so the two Rf x Cf moved apart over the corners and LG readings at 100 MIP moved from +1.4 % (fast_hot) to -1.4 % (slow_cold) against the typical ratio. Rf_L is now sixteen of the Rf_H units in series, and the spread at 100 MIP is -0.9 to 0 %.

Substrate capacitance of the sixteen-unit Rf_L
   Sixteen 2.5 um units put about 0.44 pF of substrate capacitance along Rf_L, 0.3 of Cf_L, and it acted as a frequency-dependent negative capacitance across Cf_L. It cost 1.75 % of the range ratio at tt and moved it by -0.66 % at slow_cold and +1.40 % at fast_hot. Rf_L became four 0.7 um units of 220 kOhm, with about 0.03 of Cf_L, which followed 4 Rf_H within 0.05 % over the corners, and later eight 1.4 um units (next note).

Range ratio mismatch from the narrow Rf_L
   range_ratio_sigma read 0.184 % over its 8 samples before the clamp driver's onset reference and 0.353 % after it, against 0.35 %. The new devices move every later device's draw, and over 24 samples (``signoff sim signoff/pha.toml mismatch --corner tt --samples 24``) the two cores read 0.318 and 0.306 %, so the 8-sample figure had passed on its draw. Sample decks rerun with the mismatch of one group switched off (the kit's mm_ok = 0, outside the project) put the low-gain step's spread at 0.294 % with every device, 0.091 % without the four 0.7 um Rf_L units and 0.316 % without the split array. The kit gives rhigh five times the sheet mismatch of rppd per area, and a 0.7 um unit of 220 kOhm 0.68 % (300 instances, one deck). Rf_L is now eight 1.4 um units of 110 kOhm, with four times the area and twice the substrate capacitance of the four narrow ones: the range ratio's sigma over the same 24 samples is 0.233 % (LG step 0.170 %), the typical range ratio fell from 97.83 to 97.34, and the ratio at slow_cold and fast_hot lies 0.25 and 0.24 % above it.

Low-gain amplifier referred to vcm
   A large charge swings the HG pair's sources and moves vcm by 46 to 62 uV for several microseconds, which the LG amplifier read about 6.5 times over, so 12 MIP read 2.1 to 2.4 % high against 100 MIP. The LG amplifier now takes its reference through its own 10 MOhm and 8.6 pF filter. A first 2.1 MOhm filter pushed its noise current into vcm and raised the HG noise from 4.49 to 4.65 fC.

Unequal channel delay
   The LG pulse reached its hold capacitor about 60 ns after the HG one (R_L's substrate capacitance and the LG buffer), so the hold sat off the peak differently in each channel and moved the range ratio by +0.8 % at slow_cold and -0.6 % at fast_hot. An rhigh and cmim lag at the gain stage's input delays the HG channel by about 30 ns and grows with rhigh as the R_L term does. A first 7.5 kOhm and 4 pF lag loaded outh and slowed the HG core by 22 ns, and 28 kOhm with 1 pF still took the input resistance at 100 kHz to 86.7 ohm at slow_cold once the class-AB fix had raised it, because above the core's open-loop pole R_in is (1 + C_L/Cf_H)/gm. The lag is now 112 kOhm and 0.25 pF, with the same time constant, and 100 kHz reads 79.2 ohm there.

Range ratio over the corners, attempts
   Each attempt with its range ratio change at slow_cold and fast_hot (range_ratio bench, nominal devices): a vcm filter alone, +0.70 and +0.93 %; Rf_L of four 1 um units without a lag, +1.13 and -0.17 %; with a 7.5 kOhm and 4 pF lag, -0.28 and +0.96 %; the LG input pair doubled to 60 uA with a 24 kOhm lag, +0.12 and +0.59 %; 1 um Rf_L with a 24 kOhm and 1 pF lag, +0.29 and +0.41 %; the present design (0.7 um Rf_L, 28 kOhm and 1 pF, the 10 MOhm reference filter), 0.32 and 0.03 %.

Amplifiers
----------

Wide gain-stage units cost phase margin
   12/18 um units for the 29/10 ratio (0.10 % sigma, against 0.34 % for 4/6 um) gave a gain-stage margin of 40.7 degrees at tt, because of about 0.7 pF of string capacitance. Capacitors of 0.5 pF across R2 and 1.45 pF across R1, in the ratio of the resistors, restore 76 to 89 degrees.

vcm took milliseconds to start
   The 10 MOhm filter left vcm at 0.80 V 1 ms after power-up. A PMOS switch now joins vcm to its level until a timer (3 nA into 6.3 pF) has run past a 1 ms supply ramp. With its well at vdd the switch was too weak, an inverter-driven gate broke the operating point of every bench, and a 40 us timer opened during the slow ramp; the switch now has its well on the level and is driven straight from the timer node.

Loop gain with vgl floating
   Without the low-gain amplifier in the stability deck, vgh had no dc path once the loop was broken, and the high-gain loop gain read -3e5 at dc. Every stability deck now holds vgl with pha_csa_lg.

pha_buf stuck at vdd
   The feedback went to the mirror's output side, which is positive feedback through the PMOS second stage. The feedback now goes to the diode side of the mirror.

pha_gain resistor units
   1/3 um rhigh units gave a gain sigma of 0.7 %. 4/12 um units gave 0.18 % but their distributed capacitance cut the phase margin to 57 degrees at slow_cold. 4/6 um units give 0.25 % and 77 to 81 degrees.

Track-and-hold, comparator and level shifters
---------------------------------------------

pha_cmp repeated its last decision
   A NAND set-reset latch hung directly on the StrongARM outputs. Its gate capacitance depends on the stored state, so the comparator showed more than 20 mV of hysteresis. Identical inverters now buffer both latch outputs ahead of a NOR latch.

pha_cmp kickback
   The preamplifier's diode-loaded outputs are about 30 kOhm nodes, and the latch kicked them by 6.8 mV at inp and 2.4 mV at inn. A 1.4 pF cmim on each preamplifier output and a 6 um latch input pair bring this to 0.30 mV and 0.11 mV.

pha_hold pedestal varied with level
   Without dummies the pedestal moved 4.5 mV from 1.4 to 2.3 V. Half-size dummies still left 1.9 mV, because the 68 kOhm pole resistor sends about 85 % of the channel charge into the hold capacitor. The dummies are now 0.8 of the switch size.

pha_hold pedestal depended on the gate edge
   Driven by pha_lsup (0.1 ns edges) the pedestal was 0.2 to 1.5 mV and changed with level, because the charge split depends on the edge rate. An rhigh resistor in each gate line sets the edge inside pha_hold, and the pedestal is now 0.13 to 0.44 mV at every corner.

pha_lsup skew
   y and yb came from opposite sides of the latch, so one edge was set by the weak latch PMOS: 4 to 5 ns of skew and 7.2 ns worst delay. Both outputs now come from one side through a small inverter, with a matching load on the other, and the latch PMOS is 2 um long instead of 4 um. Skew is under 0.1 ns and the worst delay 5.2 ns.

Layout
------

Generated devices not named
   After a generator drew in a new cell, getcell and identify failed because the box stayed in the generated cell. Each device is drawn between cellname create, pushstack and popstack, and the box is set again before getcell.

cmim clamped to 30 um
   cap_cmim_check limits w and l to its default of 30 um. The script passes wmax and lmax of 75.

Latch-up spacing
   50 um PMOS fingers left diffusion over 20 um from the well tie (LU.a). PMOS fingers are at most 30 um, and the input pair uses 25 um fingers.

Substrate reach of the nmos input pair
   The nmos input pair had 50 um fingers, so a strip along its middle lay 25.73 um from its substrate ring, over the 20 um of LU.b. The sign-off's DRC passed it: the kit's deck flags only a diffusion that no part of reaches a tie, and the pair's edges lie 0.73 um from the ring. Both input pairs now have 25 um fingers (160 in each nmos device), the script refuses fingers over 30 um in either kind, and the clamp group starts 6.6 um further along the row, so that its columns clear the stubs of cb1 and cb2 that the longer pair moved it under. layout/latchup.py measures every part of each diffusion, and CI runs it (review row T19).

Metal2 notches and open gates
   A 0.4 um via pad between the generator's gate-bar vias left 0.1 um notches (M2.b), and on two-finger devices the gate riser fell beyond the last finger. The gate bar now runs past the ring and the gate rises there.

Metal3 on narrow rhigh heads
   A head jog of half a pitch (0.49 um) on 0.5 um rhigh hit the next head (M3.b). A lone unit jogs 0.8 um, and arrays with a pitch under 1.4 um are refused by the script.

Shorts from the wider wiring
   Once the upper row grew, a lower capacitor's stub and an upper stub shared a column (sp to vdd), wide via pads ran past their 12 um band and upper vss stubs crossed lower vdd stacks (vdd to vss), a 1.2 um metal5 pad of a TopVia1 stack sat 0.8 um from the next stub (pe to vdd, ibf to vss), and the ml stub ran beside a B head whose stack carries metal5 (ml to vgh). The script now refuses colliding stubs, the pads are held to the band, the upper supply bands are separate, the head jog is 1.4 um, and ml rises beside an A unit.

Floating input gate finger
   One middle A finger of each input pair had a floating gate, because its gate bar stopped at the tap. The bar now runs to the device's middle.

Spacing of the top-metal bands
   Adjacent TopMetal2 bands need 5 um (TM2.bR) and TopMetal1 bands 1.64 um (TM1.b). The gaps between zones are set by layer.

Single-cut columns
   Each via1 to via4 cut is about 9 ohm, so single-cut columns came to about 30 ohm each and sp and sn read 8.2 and 19.9 ohm. Tall via arrays, metal4 beside each metal3 column and wide stubs from the C_in resistors brought them to 1.96 and 4.95 ohm.

Floating resistor bodies in the extraction
   Magic's netlist holds 37 nets made of capacitors alone (the resistor bodies), which ngspice cannot solve without rshunt. The merge step folds each into its exact series equivalent.

Inner net names of the extraction
   Magic names unlabelled nets after the generator instances, so a bench probe such as xhg.cls found nothing. The merge step takes each net's name from the schematic device of the same instance name.

Gate resistance of merged capacitor arrays
   The merge step first joined the 400 fingers of the 40 input gate capacitors into one device. The kit's MOS model gives each instance its own gate resistance (about 35 ohm), so the one device put 35 ohm in series with C_in where the 40 put 0.9, and the 1000 MIP edge read 14.7 mV at fast_hot against 9.9 with the units apart. The merge now shares the fingers out over as many devices as the schematic repeats.

Open end strip of an odd finger count
   The LG tail (three fingers) and the reference filter's gate capacitor (two units of five fingers) each came out of Magic with a source strip of its own, because the source bar stops one pitch short of the last strip, which an odd count makes a source. LVS counted one PMOS and two NMOS devices more than the schematic. Both are drawn with even counts, the tail as four 15 um fingers and the capacitor as one unit of ten.

Notches at the rising heads of narrow rhigh units
   The 0.3 um metal3 jog from a rising head to its metal5 stub left 0.05 um notches between the 0.4 um via pads at its ends (M3.b), on the 0.7 um Rf_L units and the 0.5 um reference filter units, whose half pitch puts the pads 0.19 and 0.09 um apart. The jog is now as tall as the pads. Units under a 1.4 um pitch may still share a ring, as long as no two neighbouring heads rise.

Model and logic benches
-----------------------

Model runs that never held
   pha_seq loads the whole recovery count at reset and ignores trig until it has run out, so the first model runs never held. The model bench builds the sequencer with a count of 16 and triggers after it, and the long records start 80 us after reset with 80 us between pulses.

Model deck logs overwritten
   Three of the model bench's seven ngspice logs were overwritten by Icarus logs of the same name, which hid their operating-point lines. The model runs' files now carry a model\_ prefix.

Model that could not fail
   The model's gains were fitted to the held outputs of the same transistor chain at 5 and 300 MIP, so a model that is linear matched it at 1 and 100 MIP by construction. Time constants 40 times too slow left both figures unchanged, a doubled Cf_L read -0.004 % FS, and the signed figures were judged on their max only. The parameters now come from runs of each block with its next stage's load (model/blocks), the comparison uses charges that no block run uses, and the rows take both bounds.

Input resistance of the low-gain amplifier
   The first model took RIN_L as 100 Ohm. The LG block run measures 3.8 kOhm at tt (3.5 to 3.8 kOhm over the corners), about 0.9 % of R_L, and the model now takes it from that run.

Block deck without an operating point at slow_cold
   With a pha_th in track mode on outl and on outg, gmin and source stepping failed at slow_cold and ngspice went on from a transient operating point. vcm_op was never set, so the deck's check did not stop the run, every later analysis stepped gmin again, and the deck took 146 s before the bench failed on a missing file. The deck now uses the chain decks' rshunt of 10 Tohm, which gives the operating point in 3 s, and each block deck sets vcm_op and ib_op to failing values before op.

Transimpedance read against ground
   The first extraction took the charge amplifier's transimpedance as v(out) over its current, which counts the input resistance as part of the feedback (0.02 % of RF_H and 0.4 % of RF_L). The synthetic test of the extraction caught it. The feedback network's voltage, v(out) - v(in), is used now.

Model record with a stale count
   model/records.py held a recovery count of 2400 while rtl/pha_seq.sv has 1920. It now reads the count from the RTL, and the rate record's intervals bracket the resulting gate.

Clock edges set the run time of acquisition benches
   An idle clk burst with 1 ns edges took about 31 time points a period (0.127 s at tt), because ngspice cuts its step at every corner of a PWL source. The chain's bursts took about 150 of its 180 s. Edges of 14.6 ns with 1 ns flats bring a chain run to 141 s at tt. The recovery bench still needs about 9,000 clocked periods and takes 776 s at tt.

Recovery count measured from the trig
   An ignored trig may be short, so the count cannot lean on an accepted trig's 5.2 us length. It is set from the large charge itself. The recovery bench's early trig was then held only 1 us, which left its row unable to fail (below).

A failed measure voided a passing recovery run
   The early trig has by design no valid rise, so the rise measure failed and voided the run. Those measures are listed in the bench's may_fail, and the deck falls back to the largest valid voltage in the window.

Recovery row that could not fail
   The early trig lasted 1 us, but a taken trig raises valid only 129 periods (4.03 us) after it rises, so a sequencer with no recovery gating gave no valid rise and recovery_ignored passed. The early trig is now held for 5 us, and a 1 MIP trig placed past the count from the 1000 MIP trig's fall but inside the count from the early trig's fall catches a count that an ignored trig does not restart. With the gating removed the bench now counts 2 rises at tt, and with seq_recovery_restart 1 (doc/recovery.rst). That left the 1 MIP reading two counts after the last 1000 MIP charge, so a second early trig with 1000 MIP now follows the one between the counts, and the reading again comes one count after 1000 MIP.

Logic bench took its count from the design
   The self-checking bench read RECOVERY from the sequencer it tested, and the model passed its own default of 1920 into pha_seq, so a count of 400 passed with no failure and a wrong default in the RTL would not have reached the bench. The bench now holds 1920, counts a different design count as a failure, and places its scenarios with its own count. The model passes a count only when a bench asks for one. A count of 400 now gives 18 failures.

Logic bench one edge late
   A wait on the clk edge read the bench's edge counter in the same time step as the process that increments it, whose order is not defined, so every trig landed one period late (hold seen at 87). The bench reads the counter 1 ns after the edge.

Logic bench charge a billion times too small
   The pad current was computed with the pulse width in ns, so every pulse took the high-gain range. The width is now in seconds.

Benches
-------

Recovery stimulus never regenerated
   The recovery stimulus follows the count in rtl/pha_seq.sv, but it was committed and nothing compared it with the generator, so a changed count would have left the bench running the old schedule. tests/test_stimulus.py regenerates every stimulus file and fails on a difference.

Clock edges lost to rounding
   The stimulus wrote PWL times with six digits, which is 1 ns at 100 us, so the 1 ns clock edges collapsed and ngspice reported non-increasing time points. Times are now written with eleven digits.

Chain run time
   ngspice lowers trtol to 1 when XSPICE devices are present. With reltol of 1e-4 as well, three acquisitions took 177 s on one thread. xtrtol=7 and the default reltol give the same readings to five digits in 43 s. Reading the logic pins directly, instead of through standard-cell input buffers switching on every clock edge, halves that again.

Clock made inside the co-simulation
   A build of rtl/pha_seq_cosim.sv that made clk itself, at the instants where the pin's clock crosses half of vdd_dig, with the clk pin held low, cut 10 us of idle clock from 7,353 time points and 36 s to 540 points and 6.6 s at tt (decks run by hand with ngspice, not committed), and valid rose exactly on the clock edge. A chain run at tt then printed 'time reversal in Icarus Shim VPI' seven times around the 50 MIP pulse, where ngspice rejected steps after Icarus had already run its own clock past them, and signoff voids a run on an ngspice error. The build was dropped, and the chain and recovery benches keep clk on the pin.

Noise contributions
   The kit's compact models report a device line in the integrated noise that disagrees with the device's own mechanisms (an rhigh gate resistor showed 20 times the total). The mechanisms add up to onoise_total exactly, so each device's share is summed from them.

Operating point from a wrong state
   The operating point failed at slow_cold, and after later changes at tt, because the comparator's latch tail floats while strobe is low. ngspice then starts the transient from a wrong state (vcm at 0.68 V) without an error. ``.options rshunt=1e13`` in the benches removes the singular node; the post-processing rejects a run whose gain is not positive, which is how the failure was seen.

Time-step failures in mismatch samples
   One fast_hot sample stopped with 'timestep too small' at the hold edge and, after a first fix, one slow_cold sample at the strobe edge. xtrtol of 5 rather than 7 with abstol of 1e-13 passes both at about the same run time.

Ideal switches in the benches
   ngspice switch elements stopped the chain transient with 'timestep too small' when they closed on a capacitor. The ADC load now uses smooth voltage-controlled conductances.

Operating point of the extracted core
   With the extracted core, the stability bench's operating point failed gmin and source stepping at tt and fell back to a transient one with vcm at 0.98 V, which the operating-point check stopped. A nodeset of 1.4 V on vcm in the stability fixture gives a converged operating point.

Time-step failures after the redesign
   With the new core, three chain mismatch samples stopped with 'timestep too small' 40 to 300 ns after the strobe, and the start-up ramp at slow_cold stopped on the threshold reference's compensation node. A looser abstol passed one sample and not another. rshunt of 1 Tohm passed the start-up case, and in the chain fixture 100 Gohm passed the first three samples but not a fourth. The chain bench now also limits its time step to 20 ns, which passed that sample too.

Extracted core too slow for the system benches
   Magic's netlist of the drawn core lists every finger as a device (1383 in all). With it in every bench, a range_ratio run had not finished after 9.5 minutes against about one minute on the schematic. The system configuration kept the schematic until ``make layout`` merged the parallel fingers (1531 devices into 205), with which a chain run takes about as long as on the schematic.

Floating node in the comparator's set-reset latch
   The last of those stops (slow_cold, mismatch sample 3, 71.006 us) came at the strobe's fall with a step of exactly an eighth of the minimum step, so Newton's method did not converge even there. Saving every node showed the series pmos node of the nor latch 0.34 V above vdd with both devices off, where the gates of rst and qb had kicked it, and rst about to fall. A 1 Gohm resistor on that node alone passed the run, while rshunt, abstol, gear order, trap, minbreak and itl4 of 100 had only moved or kept the stop. The latch is now ratioed (keepers of 1/2 um, set and reset pull-downs of 2/0.45 um), so every node is driven, and the run reads with an error_ratio of 0.42.

Waveform plot lost the deck's own vectors
   ``make chain-plot`` reruns the chain deck with the plot's nodes saved, and exited with status 1. Its save line replaced the deck's, so the operating-point measures that read vcm, the bias reference and the reference resistor's current found no vectors, and ngspice ended with an error. The plot's nodes are now saved beside the deck's own.

CI over its 30 minutes
   The clean-clone CI run of commit 0ddbdeb took 32.6 minutes. Each recovery run took 815 to 836 s with clk through about 9,000 periods. Those runs started last, about 760 s in, and pha_hgcore.toml ran only after pha.toml. The recovery rows now come first in pha.toml. The recovery bench reads its high-gain baseline in track mode instead of spending a count of clk on a baseline acquisition, and its early trig comes 3 us after the 1000 MIP one. The core's configuration starts once the recovery runs have. The run of commit 59696e9 took 27.6 minutes (review R36, doc/recovery.rst).

Recovery runs still started last
   In the clean-clone CI run of commit 398a540 the recovery runs started 804 to 836 s in and ended the spec phase at 1,704 s, while the other runs had ended at 1,142 s. Listing the recovery rows in a file that pha.toml included ahead of the locked limits did not move them: a test configuration without a lock had started an included file's rows in the order of its includes, but a CI run of pha.toml started the linearity, noise, peaking and chain runs first, in the order of the locked rows, as before. The recovery rows now have a configuration of their own, signoff/pha_recovery.toml, with the same cells and netlists, which CI starts beside pha.toml. tests/test_configs.py compares its corners with the locked ones and its cells with pha.toml's.

Excursion rows held at tt only
   vgh_mean_50 and vgh_mean_900 were given 8 mismatch samples so that the chain needs no nominal run at the extreme corners. A row with samples and no corners runs at the typical corner alone, so the clean-clone CI run of commit 74cb0ed judged them at tt only. They now list the three corners, as the accuracy row does.

Buffer fault voided by the drawn low-gain amplifier
   The planted fault buf_miller_cap shrinks the Miller capacitor in spice/pha_buf.spice. Once pha_csa_lg was simulated from its extraction, which holds its own copy of the buffer, signoff found the extraction no longer matching the patched schematic and every stability run of the fault gave no value, so the clean-clone CI run of commit 74cb0ed failed on it. The patch now draws the same capacitor in layout/pha_csa_lg.tcl and the fault rebuilds that block; at tt on a patched copy pm_buf read 45.3 deg.

Recovery runs past their time-out
   The clean-clone CI run of commit f48afbd failed: all three recovery runs were still running at the bench's 30-minute time-out. Their time points had not changed (a chain run at tt, one sample: 37,787 time points against 37,823 on the netlists before the onset reference), each point took about 6 % longer with the added devices (291 against 274 s), and the machine took about 1.6 times as long a point as in the run that doc/recovery.rst records: the recovery run of the earlier netlists took 1,712 s at tt beside three other simulations, against 1,046 s there, and the present one had not ended within 30 minutes. The bench's time-out is now 45 minutes, and .ci/run runs pha.toml at nice 10 so that the three recovery runs keep a core each. In the clean-clone CI run of commit e2603ac they took 1,308 to 1,345 s of analysis time.

Range threshold held at one voltage
   The pin tables gave vth as 2.12 V, about 7.9 MIP at typical, and did not say how the microcontroller sets it when the HG baseline and gain move with the corner (1.364 to 1.424 V and 78.90 to 90.80 mV per MIP over the sign-off corners, range_ratio bench, clean-clone CI run of commit 4d2c602). With vth held at 2.12 V, a 50 MIP pulse was latched in the HG range at ff transistors, 3.6 V and -40 C in the whole circuit with the sequencer, and with vth at 80 % of that corner's HG full scale it landed in the LG range. That run is not one of the project's benches and was not repeated for this note. The pin tables and the calibration text now set vth to b_HG + 8 G_HG from the baseline and gain taken at the operating point, 2.13 V at typical. The benches still hold vth at 2.12 V at every corner, and the sign-off corners hold no ff at -40 C, so no CI run covers the case (review row T18).
