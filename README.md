# pha

pha is a dual-range pulse-height front end for IHP SG13G2 at 3.3 V. It takes the anode charge of a photomultiplier on one pad, from 0.1 to 1000 MIP (0.064 to 640 pC at 0.64 pC per MIP), and hands a mixed-signal microcontroller one held voltage per event together with the range it was taken in. The charge lands on an external 680 pF capacitor and is split by a matched array of 43 kOhm rhigh units into two virtual grounds: 100/101 into the high-gain (HG) charge amplifier and 1/101 into the low-gain (LG) one. Above the HG full scale of 10 MIP an overload clamp, driven from the HG amplifier's output, carries the overflow into the HG virtual ground, so the split holds for every pulse. Both channels shape to a peak near 2.85 us and are held by a sequencer clocked by the microcontroller. A latched comparator picks the range from the held HG voltage.

The design uses only sg13_hv MOS, rhigh, rppd and cap_cmim. Every block is a hand-written SPICE subcircuit in `spice/`, the sequencer is synthesisable SystemVerilog in `rtl/`, and the high-gain core and the low-gain amplifier are each drawn by one Magic script in `layout/`. Every figure below comes from ngspice on transistors, with the high-gain core as the netlist of its drawn layout's extraction and the sequencer RTL co-simulated in Icarus through d_cosim where the whole circuit runs.

## Block diagram

    pad ─┬─ R_H 4.3k ─ VGH ─ pha_hgcore (CSA, clamp, Cf/Rf) ─ pha_gain x3.9 ─ pha_th ─┐
   680p  └─ R_L 430k ─ VGL ─ pha_csa_lg (CSA, Cf/Rf, buffer) ─────────────── pha_th ─┤
                                                 held HG ─ pha_cmp ─ range ─ pha_mux ─ aout ─ ADC
    pha_bias ─ currents to every block        pha_vref ─ VCM (quiet), VCMG (buffered)
    pha_seq (1.2 V) ─ pha_lsup ─ hold, strobe, sel        pha_cmp ─ pha_lsdn ─ pha_seq

| cell | contents |
|---|---|
| pha_bias | constant-gm reference on rppd, with start-up, for the HG core (ib_hg, 10 uA); threshold-referenced reference on rhigh, with start-up, for the six other 10 uA outputs |
| pha_vref | VCM = 1.40 V from its own weak-inversion PTAT core on rppd and a diode with an rhigh divider, filtered by 2 MOhm and 26 pF, then 10 MOhm and 34 pF, with an NMOS switch across the filters for the first 3 to 4 ms; pha_buf copy as VCMG |
| pha_hgcore | split array of 50 units of 43 kOhm and two dummies (R_H as 20 pairs with their middles on 67 pF, R_L as 10 in series with its middle on 0.67 pF), complementary current-reuse folded-cascode CSA with a class-AB source on outh, its tail on a gate line of its own filtered by 1.5 MOhm and 17.8 pF, 342 pF of gate-capacitor C_in behind 46 ohm of rppd, Cf_H = 6.2 pF, Rf_H = 4 x 54 kOhm, rectifying clamp driver with a cascoded output, a 4 uA keep-alive in its rectifier and a replica as wide as the shunt, whose onset offset is a bias current and a Vsg over rppd, and PMOS shunt with a current limit referred to R_H units; drawn (layout/pha_hgcore.tcl) |
| pha_csa_lg | PMOS-input folded-cascode CSA, Cf_L = 1.55 pF, Rf_L = 8 units of 110 kOhm, 1.4 um wide, reference filtered from VCM by 10 MOhm (34 rhigh units) and 8.6 pF, pha_buf output stage; drawn (layout/pha_csa_lg.tcl) |
| pha_gain | two-stage Miller non-inverting stage, gain 3.9 from 12/18 um rhigh units, R1 returned to VCMG, 112 kOhm and 0.25 pF lag at its input to match the LG channel's delay |
| pha_buf | two-stage Miller unity buffer, NMOS input |
| pha_hold, pha_th | 54 kOhm rppd pole (0.55 us), transmission gate with dummies, 10.1 pF cmim; pha_th adds pha_buf |
| pha_cmp | preamplifier, StrongARM latch and ratioed set-reset latch |
| pha_mux | two transmission gates onto aout |
| pha_lsup, pha_lsdn | level shifters between 1.2 V logic and 3.3 V |
| pha_seq | sequencer (rtl/pha_seq.sv) |
| pha_analog, pha_top | parents: every analog block, and the whole IP with the sequencer |

Each feedback amplifier brings its feedback return out on a pin of its own (fb, or fbl for the LG output buffer), which the parent ties to the output, and the HG core's clamp driver reads one more (fbc). The stability bench breaks each loop there.

## Results

Figures are from the clean-clone CI run of commit fdc8457 (`bash .ci/run`, which runs `make layout-latchup` and `signoff run` on signoff/pha.toml, signoff/pha_recovery.toml, signoff/pha_hgcore.toml and signoff/pha_csa_lg.toml, each ending in SIGNOFF PASS), which the datasheet also quotes; the commit after it changes documents, the INL plot drawn from that run, the pending list, and comments in .ci/run, the Makefile and layout/latchup.py only. Corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). Every figure is on the merged extractions of the two drawn blocks (the HG core and the LG amplifier) with the other blocks as schematics, except the model rows, which compare the model with them. Mismatch rows are the worst of 8 samples. The two rows at ff transistors and -40 C run the fast_hot corner (bcs passives, 3.6 V) at -40 C and stand in its column. The limit column gives the specification's limit, or the architecture's budget for a row of the project's own.

| figure | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| whole-circuit error, five pulses, nominal (function_typ) | at most 1 of allowed | 0.12 | | | pha.toml, chain |
| worst error with mismatch, 8 samples (accuracy) | at most 1 | 0.22 | 0.25 | 0.30 | pha.toml, chain |
| pulses in the wrong range, 8 samples (range_select) | 0 | 0 | 0 | 0 | pha.toml, chain |
| HG INL, 0.1 to 10 MIP | at most 1 % FS | 0.014 | 0.015 | 0.023 | pha.toml, linearity |
| HG INL at ff, bcs passives, 3.6 V, -40 C (inl_hg_fast_cold) | at most 1 % FS | | | 0.023 | pha.toml, linearity |
| LG INL, 10 to 1000 MIP | at most 1.5 % FS | 0.019 | 0.064 | 0.024 | pha.toml, linearity |
| worst LG reading against the typical ratio (lg_ratio_error) | at most 1.8 % | 0.54 | 0.36 | 1.12 | pha.toml, linearity |
| range ratio against the typical constant (range_ratio_corners) | at most 0.5 % | 0.01 | 0.29 | 0.24 | pha.toml, range_ratio |
| range ratio mismatch, sigma over mean (range_ratio_sigma) | at most 0.35 % | 0.230 | | | pha.toml, mismatch |
| HG noise, .noise estimate referred to the held value | at most 6.4 fC (stretch 4.0) | 4.48 | 4.39 | 5.74 | pha.toml, noise; stretch missed |
| peaking time at the HG hold capacitor | 1.8 to 4.2 us | 2.79 | 4.02 | 1.89 | pha.toml and pha_hgcore.toml, peaking |
| hold droop over 20 us at 85 C, mV | at most 1 mV | 0.010 | 0.005 | 0.019 | pha.toml, droop |
| supply current over one 1 MIP acquisition | at most 1.5 mA | 1.430 | | | pha.toml, supply |
| quiescent current of every block (supply_budget) | at most 1440 uA | 1424 | | | pha.toml, supply_blocks |
| phase margin, HG loop, clamp off | at least 60 deg | 111.9 | 111.6 | 111.4 | pha.toml and pha_hgcore.toml, stability |
| phase margin, clamp loop at the 1000 MIP pad current and edge (pm_hg_clamp) | at least 45 deg | 68.6 | 63.2 | 70.4 | pha.toml, stability |
| phase margin, clamp loop at 1, 3, 10, 30 and 60 % of the 1000 MIP pad current, lowest (pm_hg_clamp_low) | at least 45 deg | 61.7 | 62.6 | 58.7 | pha.toml, stability |
| phase margin, LG loop | at least 60 deg | 87.1 | 87.2 | 86.8 | pha.toml and pha_csa_lg.toml, stability |
| phase margin, gain stage / worst buffer | at least 60 deg | 79.9 / 75.3 | 86.6 / 86.8 | 73.9 / 67.2 | pha.toml, stability |
| start-up, every bias and vcm within 5 % | at most 100 us | 56.9 | 81.8 | 39.9 | pha.toml, startup |
| input resistance at vgh, 10 Hz to 100 kHz | below 86 ohm | 74.6 | 82.7 | 68.3 | pha.toml, impedance |
| vgh peak on a 1000 MIP edge (vgh_clamp_peak) | within 10 mV | 6.62 | 5.06 | 9.02 | pha.toml, clamp |
| clamp current at the 9 MIP peak | under 1 nA | 0.003 | 0.000002 | 0.66 | pha.toml, clamp |
| clamp current at the 9 MIP peak, ff, bcs passives, 3.6 V, -40 C (clamp_leak_9mip_fast_cold) | under 1 nA | | | 0.00002 | pha.toml, clamp |
| mean vgh excursion over 3 us, 50 / 900 MIP, 8 samples | under 0.23 / 3 mV | 0.139 / 0.230 | 0.125 / 0.203 | 0.173 / 0.275 | pha.toml, chain |
| model against transistors, 1 MIP / 100 MIP, signed | -1 to +1 % FS | -0.029 / -0.036 | 0.063 / 0.145 | -0.089 / -0.150 | pha.toml, model |
| valid rises from ignored trigs (recovery_ignored) | 0 | 0 | 0 | 0 | pha_recovery.toml, recovery |
| 1 MIP one count after 1000 MIP (recovery_error) | at most 0.1 MIP | 0.0003 | 0.0003 | 0.0019 | pha_recovery.toml, recovery |
| sequencer bench failures / unknown outputs after reset | 0 | 0 / 0 | | | pha.toml, logic |
| sequencer slack at 32 MHz, setup / hold, slow and fast corners | at least 0 ns | 8.51 / 0.318, 9.01 / 0.134 ns | | | pha.toml, flow |
| typical range ratio (HG over LG gain) | | 97.24 | | | make range-ratio |

The range ratio is a design constant measured at tt from a clamped 100 MIP pulse in manual low gain against the 1 MIP high-gain gain, both at one clk phase, and committed in benches/range_ratio.json. A tt row compares it with a fresh run, so a stale constant fails CI. Every reading is scaled by its own corner's 1 MIP gain and by that constant. The rows that are unmet stand in signoff/pending with their analysis.

![chain bench at tt](doc/chain_tt.png)

The waveforms of the chain bench at tt on the schematic come from `make chain-plot` on the circuit of commit 79f07eb; doc/datasheet.rst also shows the pulse at the hold capacitors from the same run.

## Running it

Two commands, from the project's root:

    make chain      # the whole circuit at typical, with its five readings
    make test       # the tests of the measurement code

`make chain` runs the chain bench at tt without mismatch: pha_top with the sequencer RTL, two baselines, a 1 MIP calibration and pulses of 0.1, 1, 5, 50 and 900 MIP. It prints each reading in MIP (`read_p5_mip` and so on), `error_ratio` and `range_errors`, and exits 0 when its rows hold. CI runs `bash .ci/run`, which installs pytest, runs `make test`, `make layout` and `make layout-latchup`, then `signoff run` on every configuration in signoff/, and prints signoff/pending.

`signoff` is a required tool: it supplies the kit's corner headers and mismatch, runs every bench at the corners of the locked limits and judges each figure, and for the drawn blocks runs DRC, LVS and extraction. There are four configurations: signoff/pha.toml holds every locked row of the specification, signoff/pha_recovery.toml the recovery bench's rows on the same cells and netlists (so that its long runs start beside pha.toml's), and signoff/pha_hgcore.toml and signoff/pha_csa_lg.toml sign the two drawn blocks off on their own. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. While items stay in signoff/pending the verdict is `SIGNOFF OPEN`.

| target | what it does |
|---|---|
| `make layout` | draws pha_hgcore in Magic, adds the resistor layers in KLayout (build/layout/pha_hgcore.gds), extracts it with Magic and merges its fingers (build/layout/pha_hgcore_merged.spice), and does the same for pha_csa_lg; `make layout-hgcore` and `make layout-lg` build one each, and `make -j2 layout` both at once |
| `make layout-latchup` | the distance from every part of each diffusion of the two drawn blocks to its tie, against the kit's 20 um (LU.a, LU.b) |
| `make layout-rc` | the rc extraction of the drawn core and its wire resistances, recorded in doc/pha_hgcore_rc.rst |
| `make layout-plot` | doc/pha_hgcore_layout.png from the drawn layout |
| `make layout-lg-plot` | doc/pha_csa_lg_layout.png from the drawn layout |
| `make range-ratio` | measures the typical range ratio into benches/range_ratio.json |
| `make mismatch-table` | mismatch breakdown of both channels' gains, 8 samples (CORNER=tt) |
| `make crossings` | the short benches and the linearity bench at the crossings of benches/crossings.toml, recorded in doc/crossings.rst |
| `make stimulus` | regenerates benches/*_stim.inc and *_schedule.json (benches/stimulus.py) |
| `make recovery-sweep` | 1 MIP after 1000 MIP at several delays, slow_cold (RECOVERY_DELAYS), recorded in doc/recovery.rst |
| `make model-params`, `model-transfer`, `model-threshold`, `model-rate` | the model's parameters at tt and its long records, recorded in doc/model.rst |
| `make chain-plot`, `make datasheet-plots` | the datasheet's plots in doc/ |
| `make rtl` | compiles the sequencer for d_cosim |

## Pins

| pin | kind | level | use |
|---|---|---|---|
| pad | analog in | 1.40 V quiescent, down to 0.46 V at 1000 MIP | anode node with the external 680 pF |
| aout | analog out | 1.40 V baseline to 2.30 V at full scale | to the ADC, 10 pF sampling load |
| vth | analog in | b_HG + 8 G_HG, 2.13 V at typical | range threshold: 80 % of the HG full scale above the HG baseline, from the HG baseline b_HG and gain per MIP G_HG taken at the operating point (doc/datasheet.rst) |
| clk | 1.2 V in | 32 MHz | sequencer clock, may stop between acquisitions |
| rst_n | 1.2 V in | low active | sequencer reset |
| trig | 1.2 V in | high during an acquisition | starts the count, and its fall releases the hold |
| manual, man_range | 1.2 V in | | manual range for baselines and calibration |
| range | 1.2 V out | 1 = low gain on aout | latched range |
| valid | 1.2 V out | | aout is held and settled |
| vdd, vdd_dig, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V | |

## Sequence

trig passes two synchronising flip-flops, and the count includes them. trig is also sampled on the falling clk edge: when that edge saw it first, the hold is taken half a period early, so the hold instant spreads over half a clk period against an asynchronous charge. The microcontroller starts its ADC conversion on the rise of valid.

| clk count after trig | action |
|---|---|
| 0 | trig seen, both track-and-holds track |
| 86 | hold (2.69 us), or half a period earlier |
| 94 | strobe the comparator |
| 95 | latch range (auto, or man_range in manual mode) and drive sel |
| 127 | assert valid, 1 us after sel so that aout has settled into the ADC load |
| trig low | clear valid, release hold, return to idle |

After a large charge the pad and the clamp take tens of microseconds to recover, so the sequencer ignores trig, and never asserts valid, until RECOVERY = 1920 clk periods (60 us at 32 MHz) have passed since the last trig edge. Every trig edge restarts the count, whether its trig is accepted or ignored, and reset loads the whole count. clk must run through the count; it may stop once the count has run. The count and its measurement are in doc/recovery.rst.

## Benches

| bench | what it runs | figures |
|---|---|---|
| chain | pha_top with the sequencer, eight acquisitions in one transient, each charge at another clk phase | error_ratio, range_errors, read_*_mip, vgh_mean_50_mv, vgh_mean_900_mv |
| range_ratio | baselines, 1 MIP in manual HG and 100 MIP in manual LG, both at one clk phase | range_ratio, range_ratio_change_pct against the committed constant |
| linearity | pha_analog, 19 charges from 0 to 1000 MIP, held outputs | inl_hg_pct_fs, inl_lg_pct_fs, lg_error_*_pct, lg_ratio_error_pct |
| noise | .noise at the HG hold capacitor in track mode, referred to the held value of a 1 MIP pulse at the hold instant | enc_fc, enc_peak_fc, with each device's share |
| peaking | 5 MIP into the HG channel, hold capacitor in track mode; peaking_core runs it with the extracted core | tp_us |
| droop | 9 MIP (HG) and 900 MIP (LG) held 20 us at 85 C, aout read by the ADC load at both ends | droop_mv |
| supply | pha_top over a 1 MIP and a 1000 MIP acquisition | idd_ma over the 1 MIP acquisition, idle_ma, charge_1000_pc |
| supply_blocks | operating point of every block on its own supply meter | idd_*_ua, idd_total_ua |
| stability | loop gain of every feedback loop by Tian's method at its break pin, with its real load; the HG loop again with the clamp at the corner's 1000 MIP pad current and at the largest current of a 1000 MIP edge that the clamp regulates | pm_*_deg, ugf_*_mhz |
| startup | supply ramps of 1 us and 1 ms from 0 V with no operating point, every bias output metered into its block | time_us |
| impedance | AC at vgh with the bias, reference, LG amplifier and gain stage, less the current in R_H | zin_*_ohm |
| clamp | 9, 50, 900 and 1000 MIP into the HG core, then outh held at the 9 and 10 MIP peaks by a dc current from vgh | vgh_peak_mv_1000, vgh_settled_mv_1000, vgh_mean_mv, iclamp_9mip_na, iclamp_10mip_na |
| mismatch | gain of each block of both channels at the hold instant | hg_*, lg_*, ratio |
| recovery | pha_top with the product's count: 1000 MIP, an early trig with 1000 MIP, a 1 MIP trig inside the count it restarted and a second early trig with 1000 MIP, all three to be ignored, then 1 MIP just after the count | early_valid_rises, recovery_error_mip |
| model | command (model/bench.py): block runs at the corner (split array and both charge amplifiers, gain stage, hold) give the real-number model its parameters; the model in Icarus is then compared with three runs of pha_analog at 0, 1 and 100 MIP | err_1mip_pct_fs, err_100mip_pct_fs and the model's parameters |
| logic | command (verif/logic.sh): the sequencer's reset test and its self-checking bench around the model, in Icarus | reset_unknowns, failures |
| flow | command (flow/run.sh): pha_seq through the kit's stock OpenROAD flow at 32 MHz, then OpenSTA at the slow and fast corners with a 5 % derate | route_violations, setup_*_ns, hold_*_ns |

Charge is fed as a current pulse of 5 ns rise into the 680 pF, the logic pins through 50 Ohm with 1 ns edges (clk 14.6 ns in the chain and recovery benches, where its edges set the run time), vth from 2.12 V through 5 kOhm at every corner. The ADC load is 10 pF reset to 0 V while valid is low and charged through 1 kOhm when it rises. Every bench checks vcm (1.25 to 1.55 V) and the master bias (6 to 16 uA) before it measures and stops otherwise (benches/oppoint.inc). The benches carry `.options rshunt` (100 Gohm to 10 Tohm) because the comparator's latch tail floats while strobe is low and leaves the operating point singular.

## Run time

R7 of the review asks for one chain run within 150 s on one thread while eight run at once. In the clean-clone CI run of commit fdc8457 each run wrote ngspice's own counts (`rusage`) to usage.txt in its run folder: the 25 chain runs took 280 to 577 s of analysis time, at nice 10 beside the recovery configuration's three runs (up to eleven simulations on 8 cores), and the recovery runs 1,458 to 1,467 s (209,448 to 209,482 time points, about as many as the 209,451 to 209,481 that took 1,183 to 1,210 s in the run of commit 4d2c602). The whole run on a clean clone took 53.7 minutes (3,222 s) on 8 cores: pha.toml's spec 2,118 s and its faults 826 s, against 43.7 minutes in the run of commit 4d2c602. In the run of commit e2603ac, a chain run at tt with one mismatch sample beside three other simulations took 291 s (37,787 time points), and a recovery run at tt beside three others did not end within 30 minutes, so its bench's time-out is 45 minutes. Both aims are missed and stay open in signoff/pending (chain_run_time, ci_run_time) with their attempts.

## Layout

pha_hgcore is drawn by layout/pha_hgcore.tcl from the kit's Magic device generators, and `make layout` writes build/layout/pha_hgcore.gds after a short KLayout step (layout/resistor_layers.py) adds the EXTBlock and nSD layers that Magic leaves off rhigh and rppd. The cell is 2032.7 x 436.8 um. A row of transistors sits under a channel of small nets, and the passives above it. vdd and vss run on 12 um TopMetal2 bands with their ports at the middle of the cell, and the currents of the input pairs (sp, sn, d1, d3, nb, fold) on TopMetal1 bands fed by metal3 and metal4 columns. vgh is a star at the middle of the split array's common end, with spokes to each input device, the clamp's drain, the feedback network and the C_in resistors beside it. The input pairs are interdigitated in common centroid (ABBA) with a dummy unit at each end, each in a ring of its own with gate bars of equal mean length, and both have 25 um fingers, so that no part of their diffusion lies over 20 um from the ring (LU.a, LU.b). The split array is 50 interleaved rhigh units between two dummies in one ring, Cf_H and Rf_H sit side by side in their own ring, and the clamp with its limit and driver sits next to the output, its small nets run short on metal5. C_in and the vcm capacitor are thick-oxide gate-capacitor arrays, because cmim arrays would pass the kit's recommended 174,800 um2 of MIM per chip.

`make layout` also extracts the GDS with Magic (capacitance only) and merges parallel fingers of equal length and nets into one device each (layout/merge_fingers.py), with a repeated schematic device kept as that many devices, because the kit's MOS model gives each instance its own gate resistance. The 1723 finger devices become 221. Every configuration that simulates the core names that netlist with signoff's extracted key, which checks it against the schematic and Magic's capacitance, so every row of signoff/pha.toml that simulates the core runs on its extraction. signoff/pha_hgcore.toml signs the drawn core off on its own: DRC, LVS, the HG loop's phase margin (pm_hg) and the peaking time (peaking_extracted), and a planted layout fault (tests/faults/layout_split_jumper.patch) that LVS must catch.

The kit's rules LU.a and LU.b ask that any part of a P+ diffusion in NWell, or of an N+ diffusion in PWell, lie within 20 um of its tie. The kit's main KLayout deck, which the sign-off's DRC runs, checks LU.b only per diffusion: it flags an N+ diffusion that no part of reaches within 20 um of a tie, so a wide device whose edge lies near its ring passes there however far its middle lies. Its extra rules, which the sign-off also runs, check LU.a part by part. `make layout-latchup` (layout/latchup.py), which CI runs after the layout and which fails CI on a miss, measures every part for both rules. On the layout that this revision draws it reads 13.23 um for the farthest P+ part in both blocks, and for the farthest N+ part 13.23 um in pha_hgcore and 10.73 um in pha_csa_lg. On the core of commit 379c6c0, whose nmos input pair had 50 um fingers, it read 25.73 um for a strip of 187.0 x 11.5 um along the middle of that pair, and failed, while the sign-off's DRC passed. tests/test_latchup.py draws small layouts that it must fail (50 um diffusions in a ring, nmos and pmos, and one with no tie) and pass (25 um).

The sign-off extracts capacitance only, so the wires are sized for their current and their resistance is measured once from an rc extraction (`make layout-rc`, doc/pha_hgcore_rc.rst): the split array's common end to the star 1.78 ohm, sp 1.95 ohm, supply drops of 0.72 mV on vdd and 1.28 mV on vss. The gate paths of the input pairs (6.46 and 6.45 ohm), cin (3.67 ohm) and sn (3.36 ohm) miss the 2 ohm bound of a signal path and are listed in signoff/pending.

![drawn pha_hgcore](doc/pha_hgcore_layout.png)

The picture is of the drawn layout (`make layout-plot`).

pha_csa_lg is drawn the same way by layout/pha_csa_lg.tcl, on a cell of 365.4 x 213.4 um (77,957 um2). Its row holds the input pair, interdigitated in common centroid (ABBA) with a dummy unit at each end and a substrate ring of its own, then the tail and folded cascode, the bias mirrors and the output buffer, each group in its ring. Above the channel sit C_in, Cf_L beside the eight Rf_L units, which share one ring, the reference filter (34 rhigh units of 99.32 um in one ring, which make the 10 MOhm that one 3380 um strip would, and its 8.6 pF gate capacitor), and the buffer's compensation. Every bias current in the block is under 100 uA, so its signals run on 0.4 um metal4 tracks and only vdd and vss have 8 um TopMetal2 bands, with their ports at the middle of the bands. The merged extraction (build/layout/pha_csa_lg_merged.spice) holds 75 devices, from 134 fingers. Its wiring puts 101 fF on vgl, 52 fF on core and 56 fF on outl (every wiring capacitor of the net summed), so the schematic's estimates of 50, 20 and 50 fF are dropped. The wire between the two cells from the split array to vgl is in neither extraction. 3.7 fF of the wiring lies between fb and vgl, across Cf_L, and adds 0.2 % to it. signoff/pha_csa_lg.toml signs the drawn amplifier off on its own: DRC, LVS and the LG loop's phase margin (pm_lg, benches/stability_lg.sp, with the low-gain track-and-hold as load), and a planted layout fault (tests/faults/layout_lg_pair_gate.patch) that LVS must catch. In `signoff run signoff/pha_csa_lg.toml` with the eight-unit Rf_L, on the extracted amplifier, pm_lg read 87.1 degrees at tt (unity gain at 4.12 MHz), 87.2 at slow_cold (3.83 MHz) and 86.8 at fast_hot (4.74 MHz).

![drawn pha_csa_lg](doc/pha_csa_lg_layout.png)

The picture is of the drawn layout (`make layout-lg-plot`).

## Datasheet

doc/datasheet.rst is the reference manual of the IP: pins, sequence, calibration arithmetic and the electrical characteristics at the three corners, with its plots.

## Status

The rows not met and the parts not built yet are listed in signoff/pending with their reasons; the review of the plan and of the design is in doc/design_review.rst, the design failures met on the way are in doc/failures.rst, and the crossings of corners run outside sign-off are in doc/crossings.rst.
