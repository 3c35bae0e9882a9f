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
   A 0.95/1.5 um diode gave a VCM sigma of 8.9 mV. A 3.2/6 um diode gives 6.2 mV.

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

Amplifiers
----------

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

Benches
-------

Clock edges lost to rounding
   The stimulus wrote PWL times with six digits, which is 1 ns at 100 us, so the 1 ns clock edges collapsed and ngspice reported non-increasing time points. Times are now written with eleven digits.

Chain run time
   ngspice lowers trtol to 1 when XSPICE devices are present. With reltol of 1e-4 as well, three acquisitions took 177 s on one thread. xtrtol=7 and the default reltol give the same readings to five digits in 43 s. Reading the logic pins directly, instead of through standard-cell input buffers switching on every clock edge, halves that again.

Noise contributions
   The kit's compact models report a device line in the integrated noise that disagrees with the device's own mechanisms (an rhigh gate resistor showed 20 times the total). The mechanisms add up to onoise_total exactly, so each device's share is summed from them.

Operating point from a wrong state
   The operating point failed at slow_cold, and after later changes at tt, because the comparator's latch tail floats while strobe is low. ngspice then starts the transient from a wrong state (vcm at 0.68 V) without an error. ``.options rshunt=1e13`` in the benches removes the singular node; the post-processing rejects a run whose gain is not positive, which is how the failure was seen.

Time-step failures in mismatch samples
   One fast_hot sample stopped with 'timestep too small' at the hold edge and, after a first fix, one slow_cold sample at the strobe edge. xtrtol of 5 rather than 7 with abstol of 1e-13 passes both at about the same run time.

Ideal switches in the benches
   ngspice switch elements stopped the chain transient with 'timestep too small' when they closed on a capacitor. The ADC load now uses smooth voltage-controlled conductances.
